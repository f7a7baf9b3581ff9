* stability.sp      Loop margins of the conveyor and the DDS

* ==============================================================================
* stability.sp      Loop margins of the conveyor and the DDS
* ==============================================================================

* The conveyor loop is broken in its sense line, which carries no current: an
* inductor closes it at DC, a capacitor injects, and T = -v(cv_xsm)/v(cv_xsc).
* The DDS loops stay closed at DC and are opened for AC by Tian's method, a
* 0 V source in series and a current source into its load side, one run each:
* T = (iy2 - vx1)/(vx1 + 1 - iy2). Every margin is the worst over its sweep.

Vdd  vdd  0 {vdd}
Vddh vddh 0 {vddh}

* ------------------------------------------------------------------------------
* Conveyor loop with the row mux, the loaded row bus and a pixel
* ------------------------------------------------------------------------------
Vcv_cx   cv_cxsrc 0 0.4
Rcv_cx   cv_cxsrc cv_y 1k
Vcv_cs   cv_vcs   0 0.4
Icv_bias vdd cv_ibias 3u
Xcv_dut  cv_x cv_xsc cv_y cv_z cv_ibias vdd 0 safrix_conveyor
Vcv_z    cv_z 0 0.4

* mux on the conveyor, its sense line broken
Rcv_on   vdd cv_on 1k
Rcv_off  0 cv_off 1k
Xcv_mux  cv_rowm cv_xm cv_xsm cv_vcs cv_vcs cv_off cv_off cv_on cv_off vdd 0 safrix_rowmux
Vcv_xm   cv_x cv_xm 0
Lcv_brk  cv_xsm cv_xsc 1G
Ccv_inj  cv_inj cv_xsc 1
Vcv_inj  cv_inj 0 dc 0 ac 1

* row bus and the read pixel's M5, its source through the column path
Xcv_bus  cv_rowp cv_rowm cv_vcs 0 safrix_rowload
Vcv_fd   cv_fd 0 0.7
XMcv_m5  cv_rowp cv_fd cv_m5s 0 sky130_fd_pr__nfet_05v0_nvt w=0.8 l=4 ad=0.23 as=0.23 pd=2.18 ps=2.18 m=2
Rcv_m5s  cv_m5s 0 8

* rest of the input current, so the sweep spans 2 to 24 uA at every corner,
* past the top of the swing with two M5 fingers (about 21 uA at ss_cold)
Icv_rest cv_rowp 0 0

* ------------------------------------------------------------------------------
* Replica loop, opened between G and the replica gate
* ------------------------------------------------------------------------------
VRPCX  rp_vcx   0       0.4
IRPB   rp_irep  0       4u
IRP    0        rp_in   dc 2u
CRPZ   rp_in    0       0.2p
XRP    rp_in rp_vcx rp_vcx rp_g rp_gr rp_irep vdd vddh 0 safrix_replica
VRPI   rp_gr    rp_g    dc 0 ac 0
IRPI   0        rp_gr   dc 0 ac 0

* sampling capacitor through copies of the input resistor and switch, to a
* virtual ground
XRPSR  rp_g  rp_gs  0   sky130_fd_pr__res_high_po  w=0.35 l=2
XRPSN  rp_gs vddh   rp_cl  0     sky130_fd_pr__nfet_g5v0d10v5  w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRPSP  rp_gs 0      rp_cl  vddh  sky130_fd_pr__pfet_g5v0d10v5  w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRPC1  rp_cl rp_vx  sky130_fd_pr__cap_mim_m3_1  w=16 l=16
XRPC2  rp_cl rp_vx  sky130_fd_pr__cap_mim_m3_1  w=16 l=16
XRPC3  rp_cl rp_vx  sky130_fd_pr__cap_mim_m3_1  w=16 l=16
XRPC4  rp_cl rp_vx  sky130_fd_pr__cap_mim_m3_1  w=16 l=16
VRPVX  rp_vx    0       0.9

* same loop without the sampling capacitor
IRQB   rp_qirep  0       4u
IRQ    0        rp_qin   dc 2u
CRQZ   rp_qin    0       0.2p
XRQ    rp_qin rp_vcx rp_vcx rp_qg rp_qgr rp_qirep vdd vddh 0 safrix_replica
VRQI   rp_qgr    rp_qg    dc 0 ac 0
IRQI   0        rp_qgr   dc 0 ac 0

* ------------------------------------------------------------------------------
* DDS differential loop, transfer phase, opened at the OTA inputs
* ------------------------------------------------------------------------------
* CS from an AC-grounded left plate, CF to the outputs, 0.5 pF next-stage load.
* RDDP and RDDN hold the floating inputs DDSH below the outputs at DC, as in
* the transfer phase, and a DC servo sets the common mode that the SC CMFB
* holds only by charge.
IDDB   vdd      dd_ibias 10u
XDD    dd_xp dd_xn dd_outp dd_outn dd_vcm 0 dd_cmc dd_cmc dd_ibias vdd vdd 0 safrix_ota
VDDCM  dd_vcm   0       0.9
VDDLP  dd_lp    0       1.2
XDDS1  dd_lp  dd_fp  sky130_fd_pr__cap_mim_m3_1  w=16 l=16
XDDS2  dd_lp  dd_fp  sky130_fd_pr__cap_mim_m3_1  w=16 l=16
XDDS3  dd_lp  dd_fp  sky130_fd_pr__cap_mim_m3_1  w=16 l=16
XDDS4  dd_lp  dd_fp  sky130_fd_pr__cap_mim_m3_1  w=16 l=16
XDDS5  0      dd_fn  sky130_fd_pr__cap_mim_m3_1  w=16 l=16
XDDS6  0      dd_fn  sky130_fd_pr__cap_mim_m3_1  w=16 l=16
XDDS7  0      dd_fn  sky130_fd_pr__cap_mim_m3_1  w=16 l=16
XDDS8  0      dd_fn  sky130_fd_pr__cap_mim_m3_1  w=16 l=16
XDDF1  dd_outp dd_fp sky130_fd_pr__cap_mim_m3_1  w=16 l=16
XDDF2  dd_outp dd_fp sky130_fd_pr__cap_mim_m3_1  w=16 l=16
XDDF3  dd_outp dd_fp sky130_fd_pr__cap_mim_m3_1  w=16 l=16
XDDF4  dd_outp dd_fp sky130_fd_pr__cap_mim_m3_1  w=16 l=16
XDDF5  dd_outn dd_fn sky130_fd_pr__cap_mim_m3_1  w=16 l=16
XDDF6  dd_outn dd_fn sky130_fd_pr__cap_mim_m3_1  w=16 l=16
XDDF7  dd_outn dd_fn sky130_fd_pr__cap_mim_m3_1  w=16 l=16
XDDF8  dd_outn dd_fn sky130_fd_pr__cap_mim_m3_1  w=16 l=16
CDDLP  dd_outp  0       0.5p
CDDLN  dd_outn  0       0.5p
EDDP   dd_ep    0       dd_outp 0 1
EDDN   dd_en    0       dd_outn 0 1
VDDSP  dd_ep    dd_shp  0.25
VDDSN  dd_en    dd_shn  0.25
RDDP   dd_shp   dd_fp   1g
RDDN   dd_shn   dd_fn   1g
VDDIP  dd_xp    dd_fp   dc 0 ac 0
VDDIN  dd_xn    dd_fn   dc 0 ac 0 180
IDDIP  0        dd_xp   dc 0 ac 0
IDDIN  0        dd_xn   dc 0 ac 0 180
BDDS   dd_srv   0       v = 0.7 + 20*(0.5*(v(dd_outp)+v(dd_outn)) - 0.9)
RDDS   dd_srv   dd_cmc  1g

* ------------------------------------------------------------------------------
* Common-mode loop, opened between the CMFB capacitors and the sink gates
* ------------------------------------------------------------------------------
* CMAZ at 2 kohm ties the outputs to the inputs (PAZ high); at 1 Tohm the
* stage is in its transfer phase (PAZ low).
ICMB   vdd      cm_ibias 10u
XCM    cm_xp cm_xn cm_outp cm_outn cm_vcm cm_paz cm_cmc cm_cmg cm_ibias vdd vdd 0 safrix_ota
VCMCM  cm_vcm   0       0.9
VCMPZ  cm_paz   0       0
VCMLP  cm_lp    0       1.2
XCMS1  cm_lp  cm_xp  sky130_fd_pr__cap_mim_m3_1  w=16 l=16
XCMS2  cm_lp  cm_xp  sky130_fd_pr__cap_mim_m3_1  w=16 l=16
XCMS3  cm_lp  cm_xp  sky130_fd_pr__cap_mim_m3_1  w=16 l=16
XCMS4  cm_lp  cm_xp  sky130_fd_pr__cap_mim_m3_1  w=16 l=16
XCMS5  0      cm_xn  sky130_fd_pr__cap_mim_m3_1  w=16 l=16
XCMS6  0      cm_xn  sky130_fd_pr__cap_mim_m3_1  w=16 l=16
XCMS7  0      cm_xn  sky130_fd_pr__cap_mim_m3_1  w=16 l=16
XCMS8  0      cm_xn  sky130_fd_pr__cap_mim_m3_1  w=16 l=16
XCMF1  cm_outp cm_xp sky130_fd_pr__cap_mim_m3_1  w=16 l=16
XCMF2  cm_outp cm_xp sky130_fd_pr__cap_mim_m3_1  w=16 l=16
XCMF3  cm_outp cm_xp sky130_fd_pr__cap_mim_m3_1  w=16 l=16
XCMF4  cm_outp cm_xp sky130_fd_pr__cap_mim_m3_1  w=16 l=16
XCMF5  cm_outn cm_xn sky130_fd_pr__cap_mim_m3_1  w=16 l=16
XCMF6  cm_outn cm_xn sky130_fd_pr__cap_mim_m3_1  w=16 l=16
XCMF7  cm_outn cm_xn sky130_fd_pr__cap_mim_m3_1  w=16 l=16
XCMF8  cm_outn cm_xn sky130_fd_pr__cap_mim_m3_1  w=16 l=16
CCMLP  cm_outp  0       0.5p
CCMLN  cm_outn  0       0.5p
ECMP   cm_ep    0       cm_outp 0 1
ECMN   cm_en    0       cm_outn 0 1
VCMSP  cm_ep    cm_shp  0.25
VCMSN  cm_en    cm_shn  0.25
RCMP   cm_shp   cm_xp   1g
RCMN   cm_shn   cm_xn   1g
RCMAZP cm_outp  cm_xp   1e12
RCMAZN cm_outn  cm_xn   1e12
BCMS   cm_srv   0       v = 0.7 + 20*(0.5*(v(cm_outp)+v(cm_outn)) - 0.9)
RCMS   cm_srv   cm_cmg  1g
VCMI   cm_cmg   cm_cmc  dc 0 ac 0
ICMI   0        cm_cmg  dc 0 ac 0

.control
set units=degrees
let rp_worst = 1000
let dd_worst = 1000
let cm_worst = 1000
let cv_worst = 1000
op
let vlow = v(vdd)
set vls = "$&vlow"

* ------------------------------------------------------------------------------
* Conveyor loop over its input current
* ------------------------------------------------------------------------------
let cv_pixel = i(Vcv_xm)
set pixel = "$&cv_pixel"
foreach target 2e-6 4e-6 8e-6 12e-6 16e-6 20e-6 24e-6
  let rest = $target - $pixel
  alter Icv_rest dc = $&rest
  ac dec 40 1e3 1e9
  let t = -v(cv_xsm)/v(cv_xsc)
  let tmag = abs(t)
  let tph = cph(t)
  meas ac fu when tmag=1 fall=1
  meas ac phu find tph at=$&fu
  let pm = 180 + phu - 360*floor((tph[0] + 180)/360)
  echo "cv_case i=$target pm=$&pm fu=$&fu"
  if pm < cv_worst
    let cv_worst = pm
  end
end
alter Icv_rest dc = 0

* saturated pixel on the read row
* FD at ground turns M5 off, so the conveyor carries only its standing current
alter Vcv_fd dc = 0
ac dec 40 1e3 1e9
let t = -v(cv_xsm)/v(cv_xsc)
let tmag = abs(t)
let tph = cph(t)
meas ac fu when tmag=1 fall=1
meas ac phu find tph at=$&fu
let pm = 180 + phu - 360*floor((tph[0] + 180)/360)
echo "cv_case saturated pm=$&pm fu=$&fu"
if pm < cv_worst
  let cv_worst = pm
end
alter Vcv_fd dc = 0.7


* ------------------------------------------------------------------------------
* Replica loop over current, with and without CS
* ------------------------------------------------------------------------------
foreach cs 1 0
  foreach cur 2u 4u 8u 12u 16u 20u 24u
    alter IRP dc = $cur
    alter IRQ dc = $cur
    if $cs = 1
      alter @VRPI[acmag] = 1
      ac dec 40 10k 1g
      let vx1 = v(rp_gr)
      set p1 = $curplot
      alter @VRPI[acmag] = 0
      alter @IRPI[acmag] = 1
      ac dec 40 10k 1g
      let iy2 = i(VRPI)
      alter @IRPI[acmag] = 0
    else
      alter @VRQI[acmag] = 1
      ac dec 40 10k 1g
      let vx1 = v(rp_qgr)
      set p1 = $curplot
      alter @VRQI[acmag] = 0
      alter @IRQI[acmag] = 1
      ac dec 40 10k 1g
      let iy2 = i(VRQI)
      alter @IRQI[acmag] = 0
    end
    let t = (iy2 - {$p1}.vx1)/({$p1}.vx1 + 1 - iy2)
    let tdb = db(t)
    let tph = cph(t) - 360*floor((cph(t)[0]+180)/360)
    let tdb0 = tdb[0]
    let npt = length(tdb)
    let k = 0
    let pm = 1000
    let fu = 0
    while k < npt - 1
      if tdb[k] >= 0
        if tdb[k+1] < 0
          let frac = tdb[k]/(tdb[k]-tdb[k+1])
          let phx = tph[k] + frac*(tph[k+1]-tph[k])
          if 180 + phx < pm
            let pm = 180 + phx
            let fu = real(frequency[k]) + frac*real(frequency[k+1]-frequency[k])
          end
        end
      end
      let k = k + 1
    end
    echo "rp_case cs=$cs i=$cur pm=$&pm fu=$&fu t10k_db=$&tdb0"
    if pm < rp_worst
      let rp_worst = pm
    end
  end
end

* ------------------------------------------------------------------------------
* DDS differential loop over the input common mode of the transfer phase
* ------------------------------------------------------------------------------
foreach shift 0.1 0.25 0.4
  alter @VDDSP[dc] = $shift
  alter @VDDSN[dc] = $shift
  alter @VDDIP[acmag] = 1
  alter @VDDIN[acmag] = 1
  ac dec 40 10k 1g
  let vx1 = (v(dd_xp) - v(dd_xn))/2
  set p1 = $curplot
  alter @VDDIP[acmag] = 0
  alter @VDDIN[acmag] = 0
  alter @IDDIP[acmag] = 1
  alter @IDDIN[acmag] = 1
  ac dec 40 10k 1g
  let iy2 = (i(VDDIP) - i(VDDIN))/2
  alter @IDDIP[acmag] = 0
  alter @IDDIN[acmag] = 0
  let t = (iy2 - {$p1}.vx1)/({$p1}.vx1 + 1 - iy2)
  let tdb = db(t)
  let tph = cph(t) - 360*floor((cph(t)[0]+180)/360)
  let tdb0 = tdb[0]
  let npt = length(tdb)
  let k = 0
  let pm = 1000
  let fu = 0
  while k < npt - 1
    if tdb[k] >= 0
      if tdb[k+1] < 0
        let frac = tdb[k]/(tdb[k]-tdb[k+1])
        let phx = tph[k] + frac*(tph[k+1]-tph[k])
        if 180 + phx < pm
          let pm = 180 + phx
          let fu = real(frequency[k]) + frac*real(frequency[k+1]-frequency[k])
        end
      end
    end
    let k = k + 1
  end
  echo "dd_case shift=$shift pm=$&pm fu=$&fu t10k_db=$&tdb0"
  if pm < dd_worst
    let dd_worst = pm
  end
end

* ------------------------------------------------------------------------------
* Common-mode loop, transfer phase then auto-zero phase
* ------------------------------------------------------------------------------
foreach phase 0 1
  if $phase = 1
    alter @VCMSP[dc] = 0
    alter @VCMSN[dc] = 0
    alter @VCMPZ[dc] = $vls
    alter @RCMAZP[resistance] = 2e3
    alter @RCMAZN[resistance] = 2e3
  end
  alter @VCMI[acmag] = 1
  ac dec 40 10k 1g
  let vx1 = v(cm_cmg)
  set p1 = $curplot
  alter @VCMI[acmag] = 0
  alter @ICMI[acmag] = 1
  ac dec 40 10k 1g
  let iy2 = i(VCMI)
  alter @ICMI[acmag] = 0
  let t = (iy2 - {$p1}.vx1)/({$p1}.vx1 + 1 - iy2)
  let tdb = db(t)
  let tph = cph(t) - 360*floor((cph(t)[0]+180)/360)
  let tdb0 = tdb[0]
  let npt = length(tdb)
  let k = 0
  let pm = 1000
  let fu = 0
  while k < npt - 1
    if tdb[k] >= 0
      if tdb[k+1] < 0
        let frac = tdb[k]/(tdb[k]-tdb[k+1])
        let phx = tph[k] + frac*(tph[k+1]-tph[k])
        if 180 + phx < pm
          let pm = 180 + phx
          let fu = real(frequency[k]) + frac*real(frequency[k+1]-frequency[k])
        end
      end
    end
    let k = k + 1
  end
  echo "cm_case autozero=$phase pm=$&pm fu=$&fu t10k_db=$&tdb0"
  if pm < cm_worst
    let cm_worst = pm
  end
end

echo "conveyor_pm_deg = $&cv_worst"
echo "replica_pm_deg = $&rp_worst"
echo "dds_pm_deg = $&dd_worst"
echo "cmfb_pm_deg = $&cm_worst"
.endc
.end
