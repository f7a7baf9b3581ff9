* linearity.sp      DDS output against FD over a 1.0 V swing below reset

* ==============================================================================
* linearity.sp      DDS output against FD over a 1.0 V swing below reset
* ==============================================================================

.include $ROOT/cells/safrix_dds.spice
* row 0's chain alone, row 1's conveyor and DDS stage as their loads
.include $ROOT/build/cells/safrix_slice_row0.spice

* read pairs: 1.25 us apart, one pair each 2.5 us, after two settling pairs
.param H=1.25u P=2.5u lead=1u dummies=2 points=11 step=0.1
.param tone=0 precharge=0.4

* reset level in the first half of a period, FD target in the second:
* the FD of pixel (0, 0) is written through M0 from the VRST bus
Bvrh vrh_src 0 V = min(1, time/0.5u)*1.7 - step*max(0, floor((time - lead)/P) - dummies)
+ * ((time - lead - P*floor((time - lead)/P)) >= H ? 1 : 0) * (time > lead ? 1 : 0)

.include $ROOT/benches/slice.inc
.include $ROOT/benches/rowdrive.inc

.control
save outp0 outn0 pr0 ps0 xslice.xpix00.fd xslice.z0 xslice.xdds0.g vrh
option reltol=3e-4
tran 2n 33.5u 0 10n uic

let out0 = v(outp0) - v(outn0)

* one point a period, after the settling pairs
let first = 3
let last = 13
let period = first
while period <= last
  meas tran t_reset when v(pr0)=0.9 fall=$&period
  meas tran t_signal when v(ps0)=0.9 fall=$&period
  let t_held = t_signal + 100n
  meas tran fd_reset find v(xslice.xpix00.fd) at=$&t_reset
  meas tran fd_signal find v(xslice.xpix00.fd) at=$&t_signal
  meas tran out find out0 at=$&t_held
  echo "point: $&fd_reset $&fd_signal $&out"
  let period = period + 1
end

* peaks of the outputs, the Z node and the replica gate
meas tran outp_max max v(outp0) from=3u
meas tran outn_max max v(outn0) from=3u
meas tran outp_min min v(outp0) from=3u
meas tran outn_min min v(outn0) from=3u
meas tran z_max max v(xslice.z0) from=3u
meas tran g_max max v(xslice.xdds0.g) from=3u
.endc

.end
