drvrail_reset: FD reset on the all-rows RST edge and transfer, drivers on the driver rail
* ==============================================================================
* drvrail_reset.sp      Reset and transfer with the drivers on their rail
* ==============================================================================

.param vrh=1.7 level=1.2

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
Vvdd  vdd  0 pwl(0 0 0.5u {vdd})
Vvddh vddh 0 pwl(0 0 0.5u {vddh})
Vvrh  vrhs 0 pwl(0 0 0.5u {vrh})
Rvrh  vrhs vrh 200
Vreg  vregs 0 pwl(0 0 0.5u {level})
Rreg  vregs vreg 1k

* ------------------------------------------------------------------------------
* Controls, 1.8 V logic through 1 kohm, 2 ns edges
* ------------------------------------------------------------------------------
* RST: both photodiode resets (with TX1) and the all-rows FD reset at 5.5 us
Vrst  rsts  0 pwl(0 0 3.0u 0 3.002u {vdd} 3.2u {vdd} 3.202u 0
+                 4.8u 0 4.802u {vdd} 5.0u {vdd} 5.002u 0
+                 5.5u 0 5.502u {vdd} 5.7u {vdd} 5.702u 0)
Rrst  rsts  rstin 1k
* TX1: photodiode reset, a transfer that pulls FD down, photodiode reset again,
* and the dark transfer at 6.7 us
Vtx   txs   0 pwl(0 0 3.0u 0 3.002u {vdd} 3.2u {vdd} 3.202u 0
+                 4.0u 0 4.002u {vdd} 4.3u {vdd} 4.302u 0
+                 4.8u 0 4.802u {vdd} 5.0u {vdd} 5.002u 0
+                 6.7u 0 6.702u {vdd} 7.0u {vdd} 7.002u 0)
Rtx   txs   txin 1k
Vsel  sels  0 pwl(0 0 0.5u {vdd})
Rsel  sels  selc 1k

* photocurrent that takes PD1 down about 0.9 V before the first transfer
Iph   pd1 0 pwl(0 0 3.2u 0 3.21u 20n 3.9u 20n 3.91u 0)

* ------------------------------------------------------------------------------
* Driver rail, the row's drivers and the other rows
* ------------------------------------------------------------------------------
XRAIL vdrv vreg vddh 0 safrix_drvrail
XLOAD rstin vdd vdrv 0 safrix_rstload
XBR   rstin rstn vdd vdrv 0 safrix_boost
XRL   rstn rst 0 safrix_line squares=11.4 side=9.8
XBT   txin txn vdd vdrv 0 safrix_boost
XTL   txn tx1 0 safrix_line squares=8.3 side=6.9

* ------------------------------------------------------------------------------
* Column reset-drain path and pixels
* ------------------------------------------------------------------------------
XLS  selc selh selhb vdd vddh 0 safrix_levelshift
XCM  vrstm vrh selh selhb vddh 0 safrix_colmux
XVL  vrstm vrst 0 safrix_line squares=4.15 side=7.8

* pixel under test, and a second pixel on the RST line
XSP  vrst rst tx1 0 0 0 0 0 pd1 pd2 pd3 pd4 0 safrix_superpixel
XSR  0 rst 0 0 0 0 0 0 pr1 pr2 pr3 pr4 0 safrix_superpixel

.control
set num_threads=1
option reltol=1e-4
save v(xsp.fd) v(pd1) v(rst) v(tx1) v(vrst) v(vdrv) v(vddh) v(xload.line) i(Vvddh)
tran 1n 7.2u 0 5n uic

* ------------------------------------------------------------------------------
* FD reset from the low level, and on the all-rows edge
* ------------------------------------------------------------------------------
let miss = v(vrst) - v(xsp.fd)
meas tran miss_first find miss at=4.995u
meas tran miss_rows find miss at=5.695u
let drvrail_reset_miss_mv = 1000*max(abs(miss_first), abs(miss_rows))
meas tran fd_low find v(xsp.fd) at=4.75u
meas tran rst_end find v(rst) at=5.695u
meas tran rail_idle avg v(vdrv) from=5.3u to=5.49u
meas tran rail_low min v(vdrv) from=5.5u to=5.7u
meas tran rail_end find v(vdrv) at=5.695u
let drvrail_droop_mv = 1000*(rail_idle - rail_low)
let drvrail_end_droop_mv = 1000*(rail_idle - rail_end)
meas tran vrst_level find v(vrst) at=5.75u
meas tran fd_reset find v(xsp.fd) at=5.75u
let rst_step_mv = 1000*(vrst_level - fd_reset)
echo "fd_low_v = $&fd_low"
echo "drvrail_reset_miss_mv = $&drvrail_reset_miss_mv"
echo "rst_high_v = $&rst_end"
meas tran rows_end find v(xload.line) at=5.695u
echo "rows_rst_high_v = $&rows_end"
echo "drvrail_droop_mv = $&drvrail_droop_mv"
echo "drvrail_end_droop_mv = $&drvrail_end_droop_mv"
echo "rst_step_mv = $&rst_step_mv"

* ------------------------------------------------------------------------------
* Dark transfer
* ------------------------------------------------------------------------------
meas tran pd_end find v(pd1) at=6.995u
meas tran fd_end find v(xsp.fd) at=6.995u
let transfer_mv = 1000*abs(pd_end - fd_end)
meas tran tx_high find v(tx1) at=6.995u
meas tran fd_before find v(xsp.fd) at=6.65u
meas tran fd_after find v(xsp.fd) at=7.15u
let pedestal_mv = 1000*(fd_before - fd_after)
echo "transfer_mv = $&transfer_mv"
echo "tx_high_v = $&tx_high"
echo "pedestal_mv = $&pedestal_mv"
echo "fd_dark_v = $&fd_after"

* ------------------------------------------------------------------------------
* Charge of the all-rows RST pulse
* ------------------------------------------------------------------------------
* VDDH charge from the rising edge to the end of the recovery, less the idle
* current over the same span
meas tran i_idle avg i(Vvddh) from=5.3u to=5.49u
meas tran q_pulse integ i(Vvddh) from=5.49u to=6.69u
let pulse_charge_pc = -1e12*(q_pulse - i_idle*1.2u)
echo "pulse_charge_pc = $&pulse_charge_pc"
.endc
.end
