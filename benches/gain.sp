* gain.sp      Row gain before calibration, one mismatch sample a run

* ==============================================================================
* gain.sp      Row gain before calibration, one mismatch sample a run
* ==============================================================================

.include $ROOT/cells/safrix_dds.spice
* row 0's chain alone, row 1's conveyor and DDS stage as their loads
.include $ROOT/build/cells/safrix_slice_row0.spice

* pixel (0, 0): a settling pair, a dark pair, then a pair of 0.5 V
.param H=1.25u P=2.5u lead=1u
.param tone=0 precharge=0.4
Bvrh vrh_src 0 V = min(1, time/0.5u)*1.7 - 0.5*((time - lead - P*floor((time - lead)/P)) >= H ? 1 : 0)
+ * (floor((time - lead)/P) >= 2 ? 1 : 0) * (time > lead ? 1 : 0)

.include $ROOT/benches/slice.inc
.include $ROOT/benches/rowdrive.inc

.control
save outp0 outn0 pr0 ps0 vcx xslice.xpix00.fd xslice.rowp0 xslice.colp0 xslice.xs0 xslice.z0
+ @m.xslice.xpix00.xm5a.msky130_fd_pr__nfet_05v0_nvt[id] @m.xslice.xpix00.xm5b.msky130_fd_pr__nfet_05v0_nvt[id]
option reltol=3e-4
tran 2n 8.6u 0 10n uic

meas tran t_dark when v(ps0)=0.9 fall=2
meas tran t_reset when v(pr0)=0.9 fall=3
meas tran t_signal when v(ps0)=0.9 fall=3
let t_dark_held = t_dark + 100n
let t_held = t_signal + 100n

let out0 = v(outp0) - v(outn0)
let vds5 = v(xslice.rowp0) - v(xslice.colp0)
let vx = v(xslice.xs0) - v(vcx)
let vin = v(xslice.z0) - v(xslice.xs0)

* pixel: FD, drain current and VDS at both samples
let id5 = @m.xslice.xpix00.xm5a.msky130_fd_pr__nfet_05v0_nvt[id] + @m.xslice.xpix00.xm5b.msky130_fd_pr__nfet_05v0_nvt[id]
meas tran fd_reset find v(xslice.xpix00.fd) at=$&t_reset
meas tran fd_signal find v(xslice.xpix00.fd) at=$&t_signal
meas tran id_reset find id5 at=$&t_reset
meas tran id_signal find id5 at=$&t_signal
meas tran vds_reset find vds5 at=$&t_reset
meas tran vds_signal find vds5 at=$&t_signal

* offsets that set the spread: the conveyor's X against VCX, and the replica
* amplifier's IN against XS
meas tran vx_signal find vx at=$&t_signal
meas tran vin_signal find vin at=$&t_signal

* outputs of the dark pair and the signal pair
meas tran out_dark find out0 at=$&t_dark_held
meas tran out find out0 at=$&t_held

* The pixel's own beta is divided out and the VDS it is given is kept, so the
* conveyor's X offset acts. 40 uA/V2 is M5's typical beta, a scale only.
let dfd = fd_reset - fd_signal
let beta5 = (id_reset - id_signal)/(dfd*(vds_reset + vds_signal)/2)
let gain = (out - out_dark)/dfd * 40e-6/beta5
let x_offset_mv = 1e3*vx_signal
let replica_offset_mv = 1e3*vin_signal
print dfd beta5 x_offset_mv replica_offset_mv gain
.endc

.end
