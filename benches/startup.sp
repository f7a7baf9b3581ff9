* startup.sp      Conveyor input and DDS common mode after power-up

* ==============================================================================
* startup.sp      Conveyor input and DDS common mode after power-up
* ==============================================================================

.include $ROOT/cells/safrix_dds.spice
.include $ROOT/cells/safrix_slice.spice

* Both supplies ramp from 0 in 0.5 us. The sequencer leaves reset at 1 us and
* toggles the DDS auto-zero during its initial reset; the first row access
* starts near 6.9 us, so the operating points are judged up to 6.85 us.
.param trelease=1u
.param tone=0 precharge=0.4
Vvrh vrh_src 0 dc 1.7 pwl(0 0 0.5u 1.7)
.include $ROOT/benches/slice.inc
.include $ROOT/benches/sequencer.inc

.control
save xslice.x0 xslice.x1 vcx vcm outp0 outn0 outp1 outn1
* The step is held at 2 ns: a longer one lets ngspice reject a time point the
* sequencer has already passed, and the Icarus bridge stops on the reversal.
tran 2n 6.85u 0 2n uic
* X against VCX, and the output common mode against where it ends, because
* the SC CMFB holds it a few tens of mV off VCM; the larger miss of the two
* rows is (a + b + |a - b|)/2
let cm0 = (v(outp0) + v(outn0))/2
let cm1 = (v(outp1) + v(outn1))/2
meas tran cm0_end find cm0 at=6.85u
meas tran cm1_end find cm1 at=6.85u
let x0_miss = abs(v(xslice.x0) - v(vcx))
let x1_miss = abs(v(xslice.x1) - v(vcx))
let cm0_miss = abs(cm0 - cm0_end)
let cm1_miss = abs(cm1 - cm1_end)
let x_miss = (x0_miss + x1_miss + abs(x0_miss - x1_miss))/2
let cm_miss = (cm0_miss + cm1_miss + abs(cm0_miss - cm1_miss))/2

* last time either crosses its band: 2 mV for X, 5 mV for the common mode;
* X still outside its band at the end counts as never settled
meas tran t_x when x_miss=2m cross=LAST
meas tran t_cm when cm_miss=5m cross=LAST
meas tran x_end find x_miss at=6.85u
let settle_us = (t_x + t_cm + abs(t_x - t_cm))/2*1e6
if x_end > 2m
  let settle_us = 1000
end
let x_end_mv = x_end*1e3
let cm_offset_mv = ((cm0_end + cm1_end)/2 - 0.9)*1e3
print x_end_mv cm_offset_mv settle_us
.endc

.end
