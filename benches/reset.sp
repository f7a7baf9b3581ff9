Safrix reset run: FD reset, lag and boosted gate levels
* ==============================================================================
* reset.sp                   FD reset, lag and boost levels
* ==============================================================================

.param vrh=1.7 vcx=0.4

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
Vvdd  vdd  0 pwl(0 0 1u {vdd})
Vvddh vddh 0 pwl(0 0 1u {vddh})
Vvrh  vrhs 0 pwl(0 0 1u {vrh})
Rvrh  vrhs vrh 300
Vvcx  vcxs 0 pwl(0 0 1u {vcx})
Vreg  vregs 0 pwl(0 0 1u 1.2)
Rreg  vregs vreg 1k
Rpre  vcxs pre 200
Rvcs  vcxs vcs 200

* ------------------------------------------------------------------------------
* Controls, 1.8 V logic through 500 ohm, 2 ns edges
* ------------------------------------------------------------------------------
* column select from 1.2 us, row on PRE from 1.2 us
Vsel  sels  0 pwl(0 0 1.2u 0 1.202u {vdd})
Rsel  sels  selc 500
Vsp   sps   0 pwl(0 0 1.2u 0 1.202u {vdd})
Rsp   sps   sp 500
Rsg   sg    0 500
Rsc   sc    0 500
Rsk   sk    0 500
Vfoot foots 0 pwl(0 0 1.2u 0 1.202u {vdd})
Rfoot foots foot 500
Rfootb footb 0 500

* RST: 2 us photodiode reset with TX1 (hold check), FD reset, second pulse
Vrst  rsts  0 pwl(0 0 1.5u 0 1.502u {vdd} 3.5u {vdd} 3.502u 0
+                 4.0u 0 4.002u {vdd} 4.5u {vdd} 4.502u 0
+                 5.5u 0 5.502u {vdd} 6.0u {vdd} 6.002u 0)
Rrst  rsts  rstin 500
* TX1: with the photodiode reset, then the transfer
Vtx   txs   0 pwl(0 0 1.5u 0 1.502u {vdd} 3.4u {vdd} 3.402u 0
+                 7.0u 0 7.002u {vdd} 7.5u {vdd} 7.502u 0)
Rtx   txs   txin 500

* photocurrent on PD1 from the end of the photodiode reset
Iph   pd1 0 pwl(0 0 3.4u 0 3.41u 1n)

* ------------------------------------------------------------------------------
* Column reset-drain path
* ------------------------------------------------------------------------------
XLS  selc selh selhb vdd vddh 0 safrix_levelshift
XCM  vrstn vrh selh selhb vddh 0 safrix_colmux
* VRST line, 0.2 kohm and 0.25 pF
XCVN vrstn 0 sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
XRV  vrstn vrst sky130_fd_pr__res_generic_po w=1 l=3.9
XCVF vrst 0 sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9

* ------------------------------------------------------------------------------
* Gate drivers and their lines
* ------------------------------------------------------------------------------
* the drivers draw from the driver rail through their own ammeter
XRAIL vdrv vreg vddh 0 safrix_drvrail
Vib  vdrv vdrvb 0
XBR  rstin rstn vdd vdrvb 0 safrix_boost
* RST line, 0.55 kohm and 0.4 pF
XCRN rstn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRR  rstn rst sky130_fd_pr__res_generic_po w=1 l=10.8
XCRF rst 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

XBT  txin txn vdd vdrvb 0 safrix_boost
* TX line, 0.4 kohm and 0.2 pF
XCTN txn 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XRT  txn tx1 sky130_fd_pr__res_generic_po w=1 l=7.9
XCTF tx1 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* ------------------------------------------------------------------------------
* Super pixels
* ------------------------------------------------------------------------------
* pixel under test
XSP  vrst rst tx1 0 0 0 row colp pd1 pd2 pd3 pd4 0 safrix_superpixel
* same row, unselected column: second gate on the RST line
XSR  0 rst 0 0 0 0 row vcs pr1 pr2 pr3 pr4 0 safrix_superpixel
* same column, other row: second gate on the TX line
XSC  vrst 0 tx1 0 0 0 0 colp pc1 pc2 pc3 pc4 0 safrix_superpixel

* ------------------------------------------------------------------------------
* Bus loads, row mux and column foot
* ------------------------------------------------------------------------------
XRL  row rowm vcs 0 safrix_rowload
XRM  rowm x xs pre 0 sg sp sc sk vdd 0 safrix_rowmux
* conveyor input stand-in and sense load
Rx   x vcxs 500
XCXS xs 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XCL  colp colf vrst 0 safrix_colload
XCF  colf vcs foot footb vdd 0 safrix_colfoot

* ------------------------------------------------------------------------------
* Threshold copy of M5, source grounded, 50 mV drain
* ------------------------------------------------------------------------------
Vtd  td 0 0.05
Vtg  tg 0 0
XVT  td tg 0 0 sky130_fd_pr__nfet_05v0_nvt w=0.8 l=4 ad=0.23 as=0.23 pd=2.18 ps=2.18

.control
save v(xsp.fd) v(rst) v(tx1) v(rstin) v(txin) v(rstn) v(txn) v(pd1) v(vrst) v(xbr.boot) v(xbt.boot) v(xbr.well) v(row) v(colp) v(vdrv) v(tg) i(vtd) i(vib)
tran 0.5n 8.5u 0 2n

* FD levels
* taken 50 ns after each RST fall, so FD leakage barely enters the lag
meas tran fd_reset_v find v(xsp.fd) at=4.55u
meas tran fd_later   find v(xsp.fd) at=5.45u
meas tran fd_second  find v(xsp.fd) at=6.05u
meas tran fd_before  find v(xsp.fd) at=6.95u
meas tran fd_signal  find v(xsp.fd) at=7.55u
let fd_lag_mv = 1000*(fd_second - fd_reset_v)
let fd_transfer_mv = 1000*(fd_before - fd_signal)
let fd_leak_mv_us = 1000*(fd_reset_v - fd_later)/0.9
echo "fd_leak_mv_us = $&fd_leak_mv_us"
set fd_top = "$&fd_reset_v"
echo "fd_reset_v = $&fd_reset_v"
echo "fd_lag_mv = $&fd_lag_mv"
echo "fd_transfer_mv = $&fd_transfer_mv"

* boosted levels at the far ends
meas tran rst_high_v max v(rst) from=1.4u to=6.1u
meas tran tx_high_v  max v(tx1) from=1.4u to=7.6u
meas tran rst_early  find v(rst) at=1.6u
meas tran rst_late   find v(rst) at=3.49u
meas tran tx_early   find v(tx1) at=1.6u
meas tran tx_late    find v(tx1) at=3.39u
let rst_droop_mv = 1000*(rst_early - rst_late)
let tx_droop_mv = 1000*(tx_early - tx_late)
echo "rst_end_v = $&rst_late"
echo "tx_end_v = $&tx_late"
echo "tx_droop_mv = $&tx_droop_mv"
echo "rst_high_v = $&rst_high_v"
echo "tx_high_v = $&tx_high_v"
echo "rst_droop_mv = $&rst_droop_mv"
meas tran boot_rst_max max v(xbr.boot) from=1.2u to=8.5u
meas tran boot_tx_max  max v(xbt.boot) from=1.2u to=8.5u
echo "boot_rst_max_v = $&boot_rst_max"
echo "boot_tx_max_v = $&boot_tx_max"

* n-well of the RST driver against its supply, boot and its output
let wdr = v(xbr.well) - v(vdrv)
let wjr = v(xbr.well) - v(xbr.boot)
let wor = v(xbr.well) - v(rstn)
meas tran well_supply_min min wdr from=1.2u to=8.5u
meas tran well_boot_min min wjr from=1.2u to=8.5u
meas tran well_out_min min wor from=1.2u to=8.5u
echo "well_to_supply_min_v = $&well_supply_min"
echo "well_to_boot_min_v = $&well_boot_min"
echo "well_to_out_min_v = $&well_out_min"

* idle current of both drivers
meas tran iboost_idle avg i(vib) from=6.5u to=6.9u
let boost_idle_na = 1e9*iboost_idle
echo "boost_idle_na = $&boost_idle_na"

* rise from the 50 % input edge to 90 % of the peak
let rst90 = 0.9*rst_high_v
let tx90 = 0.9*tx_high_v
meas tran t_rst_in when v(rstin)=0.9 rise=1 from=3.9u
meas tran t_rst_90 when v(rst)=$&rst90 rise=1 from=3.9u
meas tran t_tx_in  when v(txin)=0.9 rise=1 from=6.9u
meas tran t_tx_90  when v(tx1)=$&tx90 rise=1 from=6.9u
let rise_rst = 1e9*(t_rst_90 - t_rst_in)
let rise_tx  = 1e9*(t_tx_90 - t_tx_in)
let boost_rise_ns = rise_rst
if rise_tx > rise_rst
  let boost_rise_ns = rise_tx
end
echo "boost_rise_ns = $&boost_rise_ns"
echo "rise_rst_ns = $&rise_rst"
echo "rise_tx_ns = $&rise_tx"

* M5 threshold by maximum gm at 50 mV drain, then the bottom-of-swing margin
dc Vtg 0 1.2 0.005
let idt = -i(Vtd)
let gmt = deriv(idt)
let gmax = vecmax(gmt)
let n = length(gmt)
let k = 0
let kmax = 0
while k < n
  if gmt[k] >= gmax
    let kmax = k
  end
  let k = k + 1
end
let vg = v(tg)
let vth_m5 = vg[kmax] - idt[kmax]/gmax - 0.025
let m5_margin_v = (1.7 - 1.0 - vth_m5) - 0.4
echo "vth_m5_v = $&vth_m5"
echo "m5_margin_v = $&m5_margin_v"
* the same margin from the measured reset level, after RST feedthrough
let m5_margin_fd_v = ($fd_top - 1.0 - vth_m5) - 0.4
echo "m5_margin_fd_v = $&m5_margin_fd_v"
.endc
.end
