* psrr.sp      1 MHz tone on the 1.8 V supply against the DDS output

* ==============================================================================
* psrr.sp      1 MHz tone on the 1.8 V supply against the DDS output
* ==============================================================================

.include $ROOT/cells/safrix_dds.spice
.include $ROOT/cells/safrix_slice.spice

* Samples 1.5 us apart (an odd multiple of 500 ns, so the difference does not
* cancel the tone). A period of 3.125 us steps the tone by 45 degrees a pair.
.param H=1.5u P=3.125u lead=1u
.param tone=10m precharge=0.4

Vvrh vrh_src 0 dc 1.7 pwl(0 0 0.5u 1.7)
.include $ROOT/benches/slice.inc
.include $ROOT/benches/rowdrive.inc

.control
save outp0 outn0 pr0 ps0 vdd
tran 2n 33u uic

* tone amplitude as it reaches the slice
meas tran vdd_top max v(vdd) from=5u to=33u
meas tran vdd_bottom min v(vdd) from=5u to=33u
let tone_v = (vdd_top - vdd_bottom)/2
echo "tone: $&tone_v"

let out0 = v(outp0) - v(outn0)

* eight dark pairs after two settling pairs
let period = 3
while period <= 10
  meas tran t_reset when v(pr0)=0.9 fall=$&period
  meas tran t_signal when v(ps0)=0.9 fall=$&period
  let t_held = t_signal + 100n
  meas tran out find out0 at=$&t_held
  let phase = 360*(t_reset*1e6 - floor(t_reset*1e6))
  echo "pair: $&phase $&out"
  let period = period + 1
end
.endc

.end
