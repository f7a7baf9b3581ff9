* startup.sp      Conveyor input and DDS common mode after power-up

* ==============================================================================
* startup.sp      Conveyor input and DDS common mode after power-up
* ==============================================================================

.include $ROOT/cells/safrix_dds.spice
.include $ROOT/cells/safrix_slice.spice

* Both supplies ramp from 0 in 0.5 us. The sequencer leaves reset at 1 us and
* toggles the DDS auto-zero during its initial reset; the first row access
* starts near 3.9 us, so the operating points are judged up to 3.85 us.
.param trelease=1u
.param tone=0 precharge=0.4
Vvrh vrh_src 0 dc 1.7 pwl(0 0 0.5u 1.7)
.include $ROOT/benches/slice.inc
.include $ROOT/benches/sequencer.inc

.control
save xslice.x0 xslice.x1 vcx vcm outp0 outn0 outp1 outn1
tran 2n 3.85u
* the larger miss of the two rows, as (a + b + |a - b|)/2
let x0_miss = abs(v(xslice.x0) - v(vcx))
let x1_miss = abs(v(xslice.x1) - v(vcx))
let cm0_miss = abs((v(outp0) + v(outn0))/2 - v(vcm))
let cm1_miss = abs((v(outp1) + v(outn1))/2 - v(vcm))
let x_miss = (x0_miss + x1_miss + abs(x0_miss - x1_miss))/2
let cm_miss = (cm0_miss + cm1_miss + abs(cm0_miss - cm1_miss))/2

* last time either leaves its band: 2 mV for X, 10 mV for the common mode
meas tran t_x when x_miss=2m cross=LAST
meas tran t_cm when cm_miss=10m cross=LAST
meas tran x_end find x_miss at=3.85u
meas tran cm_end find cm_miss at=3.85u
let settle_us = (t_x + t_cm + abs(t_x - t_cm))/2*1e6
let x_end_mv = x_end*1e3
let cm_end_mv = cm_end*1e3
print x_end_mv cm_end_mv settle_us
.endc

.end
