* readout.sp      Whole slice reading a pattern of 16 photocurrents

* ==============================================================================
* readout.sp      Whole slice reading a pattern of 16 photocurrents
* ==============================================================================

.include $ROOT/cells/safrix_dds.spice
.include $ROOT/cells/safrix_slice.spice

.param trelease=1u

* ------------------------------------------------------------------------------
* Slice, supplies and references
* ------------------------------------------------------------------------------
.param tone=0 precharge=0.4
Vvrh vrh_src 0 dc 1.7 pwl(0 0 0.5u 1.7)
.include $ROOT/benches/slice.inc

* ------------------------------------------------------------------------------
* Sequencer
* ------------------------------------------------------------------------------
.include $ROOT/benches/sequencer.inc

* ------------------------------------------------------------------------------
* Photocurrents, one a photodiode (pattern)
* ------------------------------------------------------------------------------
.include $ROOT/benches/pattern.inc

.control
save outp0 outn0 outp1 outn1 pr0 pr1 ps0 ps1 done
+ xslice.xpix00.fd xslice.xpix01.fd xslice.xpix10.fd xslice.xpix11.fd
+ xslice.z0 xslice.z1 xslice.xdds0.g xslice.xdds1.g
+ vdd vddh vddb vdd#branch vddh#branch vrows_drv#branch vrows_vdd#branch vvrh#branch vvcx#branch vvcs#branch vpre#branch vcal#branch
+ vvcm#branch vvref#branch vvreg#branch
* The step is held at 1 ns: a longer one lets ngspice reject a time point the
* sequencer has already passed, and the Icarus bridge reports the reversal.
* At 2 ns the same deck at reltol 1e-4 logged such reversals and stopped, so
* its convergence could not be shown; at 1 ns both tolerances run clean.
tran 1n 43.3u 0 1n uic

* every read: FD at both samples and the held difference after the signal sample
let fd00 = v(xslice.xpix00.fd)
let fd01 = v(xslice.xpix01.fd)
let fd10 = v(xslice.xpix10.fd)
let fd11 = v(xslice.xpix11.fd)
let out0 = v(outp0) - v(outn0)
let out1 = v(outp1) - v(outn1)
foreach row 0 1
  foreach read 1 2 3 4 5 6 7 8
    let column = $read - 1 - 2*floor(($read - 1)/2)
    let diode = floor(($read - 1)/2) + 1
    set column = "$&column"
    meas tran t_reset when v(pr$row)=0.9 fall=$read
    meas tran t_signal when v(ps$row)=0.9 fall=$read
    let t_held = t_signal + 100n
    meas tran fd_reset find fd$row$column at=$&t_reset
    meas tran fd_signal find fd$row$column at=$&t_signal
    meas tran out find out$row at=$&t_held
    echo "read: $row $column $&diode $&fd_reset $&fd_signal $&out"
  end
end

* peaks of the outputs and the Z nodes
meas tran outp0_max max v(outp0)
meas tran outn0_max max v(outn0)
meas tran outp1_max max v(outp1)
meas tran outn1_max max v(outn1)
meas tran g0_max max v(xslice.xdds0.g)

* power from the reset release (1 us) to the end of the sequence
meas tran t_done when v(done)=0.9 rise=1
let supply = -v(vdd)*i(Vdd) - v(vddh)*i(Vddh)
* the other rows' drivers take their charge from VDDH through the rail's
* pass device, and their inverters from VDDB
let rows = v(vddh)*i(Vrows_drv) + v(vddb)*i(Vrows_vdd)
let reference = -1.2*i(Vvreg) - 1.7*i(Vvrh) - 0.4*(i(Vvcx) + i(Vvcs) + i(Vpre) + i(Vcal)) - 0.9*i(Vvcm) - 0.5*i(Vvref)
meas tran supply_w avg supply from=1u to=$&t_done
meas tran reference_w avg reference from=1u to=$&t_done
meas tran rows_w avg rows from=1u to=$&t_done
let other_rows_mw = 1e3*rows_w
let supply_mw = 1e3*supply_w - other_rows_mw
let reference_mw = 1e3*reference_w
let power_mw = supply_mw + reference_mw
print supply_mw reference_mw other_rows_mw power_mw
.endc

.end
