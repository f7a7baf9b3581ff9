* DDS stage, conversion and difference over the FD swing
* ==============================================================================
* dds_dev.sp      DDS stage driven by a stand-in row conveyor
* ==============================================================================
.include $ROOT/cells/safrix_dds.spice

* supplies, ramped
VDD   vdd   0  pwl 0 0 1u {vdd}
VDDH  vddh  0  pwl 0 0 1u {vddh}
VDDM  vdd   vddm   0
VDDHM vddh  vddhm  0

* references through source resistance
VVCX  vcxs  0  0.4
RVCX  vcxs  vcx   1k
VVRF  vrefs 0  0.5
RVRF  vrefs vref  1k
VVCM  vcms  0  0.9
RVCM  vcms  vcm   1k

* bias, 10 uA from a PMOS mirror on VDD
IREF  bref  0     10u
XBP1  bref  bref  vdd  vdd  sky130_fd_pr__pfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBP2  ibo   bref  vdd  vdd  sky130_fd_pr__pfet_01v8  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
VIBM  ibo   ibias 0

* conveyor stand-in
* Bench copy of M5 with its drain held at VCX. Its current is copied into IN
* while the access is on, with 0.2 pF of conveyor output capacitance.
VROW  row   0     0.4
XM5   row   fd    0    0    sky130_fd_pr__nfet_05v0_nvt  w=0.8 l=4 ad=0.23 as=0.23 pd=2.18 ps=2.18 m=2
BZ    0     in    i = -i(VROW)*v(acc)
CZ    in    0     0.2p

* FD level and access window
VFD   fd    0     pwl
+ 0n 1.7  4500n 1.7  4503n 1.7  6000n 1.7  6003n 1.7  11500n 1.7
+ 11503n 1.7  13000n 1.7  13003n 1.45  18500n 1.45  18503n 1.7  20000n 1.7
+ 20003n 1.2  25500n 1.2  25503n 1.7  27000n 1.7  27003n 0.95  32500n 0.95
+ 32503n 1.7  34000n 1.7  34003n 0.7  39500n 0.7  39503n 1.7  41000n 1.7
+ 41003n 1.2
VACC  acc   0     pwl
+ 0n 0  5000n 0  5020n 1  5700n 1  5720n 0  10000n 0
+ 10020n 1  10800n 1  10820n 0  12000n 0  12020n 1  12700n 1
+ 12720n 0  17000n 0  17020n 1  17800n 1  17820n 0  19000n 0
+ 19020n 1  19700n 1  19720n 0  24000n 0  24020n 1  24800n 1
+ 24820n 0  26000n 0  26020n 1  26700n 1  26720n 0  31000n 0
+ 31020n 1  31800n 1  31820n 0  33000n 0  33020n 1  33700n 1
+ 33720n 0  38000n 0  38020n 1  38800n 1  38820n 0  40000n 0
+ 40020n 1  40700n 1  40720n 0  72500n 0  72520n 1  73300n 1
+ 73320n 0

* phases, 3 ns edges through 500 ohm
VPAZN pazn  0     pwl
+ 0n 1  1200n 1  1203n 0  1400n 0  1403n 1  1600n 1
+ 1603n 0  1800n 0  1803n 1  2000n 1  2003n 0  2200n 0
+ 2203n 1  2400n 1  2403n 0  2600n 0  2603n 1  2800n 1
+ 2803n 0  3000n 0  3003n 1  3200n 1  3203n 0  3400n 0
+ 3403n 1  3600n 1  3603n 0  3800n 0  3803n 1  4000n 1
+ 4003n 0  4200n 0  4203n 1  4400n 1  4403n 0  4600n 0
+ 4603n 1  4800n 1  4803n 0  5100n 0  5103n 1  10050n 1
+ 10053n 0  10900n 0  10903n 1  17050n 1  17053n 0  17900n 0
+ 17903n 1  24050n 1  24053n 0  24900n 0  24903n 1  31050n 1
+ 31053n 0  31900n 0  31903n 1  38050n 1  38053n 0  38900n 0
+ 38903n 1  72550n 1  72553n 0  73400n 0  73403n 1
VPRN  prn   0     pwl
+ 0n 0  5100n 0  5103n 1  5650n 1  5653n 0  12100n 0
+ 12103n 1  12650n 1  12653n 0  19100n 0  19103n 1  19650n 1
+ 19653n 0  26100n 0  26103n 1  26650n 1  26653n 0  33100n 0
+ 33103n 1  33650n 1  33653n 0  40100n 0  40103n 1  40650n 1
+ 40653n 0
VPSN  psn   0     pwl
+ 0n 0  10100n 0  10103n 1  10650n 1  10653n 0  17100n 0
+ 17103n 1  17650n 1  17653n 0  24100n 0  24103n 1  24650n 1
+ 24653n 0  31100n 0  31103n 1  31650n 1  31653n 0  38100n 0
+ 38103n 1  38650n 1  38653n 0  72600n 0  72603n 1  73150n 1
+ 73153n 0
EPAZ  pazs  0     pazn 0 {vdd}
EPR   prs   0     prn  0 {vdd}
EPS   pss   0     psn  0 {vdd}
RPAZ  pazs  paz   500
RPR   prs   pr    500
RPS   pss   ps    500

* device under test, next-stage load
XDUT  in vcx outp outn vcm vcx vref ibias paz pr ps vddm vddhm 0 safrix_dds
CLP   outp  0     0.5p
CLN   outn  0     0.5p

.control
set wr_singlescale
save v(outp) v(outn) v(xdut.g) v(xdut.xcore.cpl) v(in) i(VDDM) i(VDDHM) i(VIBM) v(xdut.cmc)
tran 2n 73.5u 0 2n
let vd = v(outp)-v(outn)
let vcmo = (v(outp)+v(outn))/2
let dv = vector(5)
let y = vector(5)
let dv[0] = 0
let dv[1] = 0.25
let dv[2] = 0.5
let dv[3] = 0.75
let dv[4] = 1.0
meas tran vd0 find vd at=10750n
let y[0] = vd0
meas tran vd1 find vd at=17750n
let y[1] = vd1
meas tran vd2 find vd at=24750n
let y[2] = vd2
meas tran vd3 find vd at=31750n
let y[3] = vd3
meas tran vd4 find vd at=38750n
let y[4] = vd4
let mx = mean(dv)
let my = mean(y)
let slope = mean((dv-mx)*(y-my))/mean((dv-mx)*(dv-mx))
let fit = my + slope*(dv-mx)
let span = abs(y[4]-y[0])
let dds_residual_pct = 100*vecmax(abs(y-fit))/span
let dds_out_dark_v = y[0]
let dds_out_full_v = y[4]
meas tran vd5 find vd at=73250n
let dds_hold_error_mv = 1000*(vd5 - vd2)
meas tran cm_hold_start find vcmo at=41000n
meas tran cm_hold_end find vcmo at=72750n
let cm_hold_drift_mv = 1000*(cm_hold_end - cm_hold_start)
meas tran g_peak_v max v(xdut.g) from=5u to=73.5u
meas tran outp_max_v max v(outp) from=5u to=73.5u
meas tran outn_max_v max v(outn) from=5u to=73.5u
meas tran outp_min_v min v(outp) from=5u to=73.5u
meas tran outn_min_v min v(outn) from=5u to=73.5u
meas tran ivdd avg i(VDDM) from=5u to=40u
meas tran ivddh avg i(VDDHM) from=5u to=40u
meas tran ibias avg i(VIBM) from=5u to=40u
let idd_ua = 1e6*(ivdd+ibias)
let iddh_ua = 1e6*ivddh
meas tran cm_powerup find vcmo at=4900n
meas tran cm_steady find vcmo at=38900n
let cm_powerup_error_mv = 1000*(cm_powerup - cm_steady)
* G and the plate settling to 0.5 % of their values at the end of the sample
* window, from the access start: the reset access of the first read (FD 1.7 V)
* and the signal accesses at FD 1.2 V and 0.7 V. The worst is printed. The
* plate holds the last sample until its window opens.
let g = v(xdut.g)
let plate = v(xdut.xcore.cpl)
let gs = vector(3)
let ps = vector(3)
let index = 0
foreach start 5000n 24000n 38000n
  let t_end = $start + 649n
  meas tran g_final find g at=$&t_end
  meas tran plate_final find plate at=$&t_end
  let since = time - $start
  let inside = (since ge 0)*(since le 649n)
  let gs[index] = 1e9*vecmax(since*inside*(abs(g - g_final) gt 0.005*abs(g_final)))
  let ps[index] = 1e9*vecmax(since*inside*(abs(plate - plate_final) gt 0.005*abs(plate_final)))
  let index = index + 1
end
let g_settle_ns = vecmax(gs)
let g_settle_reset_ns = gs[0]
let g_settle_1v2_ns = gs[1]
let g_settle_0v7_ns = gs[2]
let plate_settle_ns = vecmax(ps)
let plate_settle_reset_ns = ps[0]
let plate_settle_1v2_ns = ps[1]
let plate_settle_0v7_ns = ps[2]
echo "g_settle_reset_ns = $&g_settle_reset_ns"
echo "g_settle_1v2_ns = $&g_settle_1v2_ns"
echo "g_settle_0v7_ns = $&g_settle_0v7_ns"
echo "g_settle_ns = $&g_settle_ns"
echo "plate_settle_reset_ns = $&plate_settle_reset_ns"
echo "plate_settle_1v2_ns = $&plate_settle_1v2_ns"
echo "plate_settle_0v7_ns = $&plate_settle_0v7_ns"
echo "plate_settle_ns = $&plate_settle_ns"
echo "dds_out_dark_v = $&dds_out_dark_v"
echo "dds_out_full_v = $&dds_out_full_v"
echo "dds_residual_pct = $&dds_residual_pct"
echo "dds_gain = $&slope"
echo "idd_ua = $&idd_ua"
echo "dds_hold_error_mv = $&dds_hold_error_mv"
echo "cm_hold_drift_mv = $&cm_hold_drift_mv"
echo "cm_powerup_error_mv = $&cm_powerup_error_mv"
echo "iddh_ua = $&iddh_ua"
wrdata dds_dev.txt v(outp) v(outn) v(xdut.g) v(xdut.xcore.cpl) v(in) v(xdut.cmc)
.endc
.end
