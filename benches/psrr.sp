* psrr.sp      1 MHz tone on the supplies against the DDS output

* ==============================================================================
* psrr.sp      1 MHz tone on the supplies against the DDS output
* ==============================================================================

.include $ROOT/cells/safrix_dds.spice
* Row 0's chain alone, with row 1's conveyor and DDS stage as the loads they
* present; row 1 stays idle here. At the same tolerance its figures agree
* with the whole slice's within 0.6 dB at every corner (design notes,
* section 11).
.include $ROOT/build/cells/safrix_slice_row0.spice

* Samples 1.5 us apart (an odd multiple of 500 ns, so the difference does not
* cancel the tone). A period of 3.25 us steps the tone by 90 degrees a pair.
.param H=1.5u P=3.25u lead=1u
.param tone=10m precharge=0.4

* The two runs take their own time steps, and what their steps do not share
* reads as a tone part. On the whole slice at tt the 1.8 V tone part read
* 30.8, 5.6, 3.5 and 3.6 uV (50.2, 65.0, 69.2 and 69.0 dB) at 1e-4, 1e-5,
* 1e-6 and 1e-7, so the relative tolerance is 1e-6, the loosest at which a
* tenfold tighter run agrees within the threshold. trtol 30 lets the step
* grow where the truncation error allows, which saves about a quarter of the
* CPU time at tt; every figure stays within 0.9 dB of a run at 1e-7 with the
* same trtol, where trtol 200 took the tt figure 3.8 dB lower.
.options reltol=1e-6 trtol=30

Vvrh vrh_src 0 dc 1.7 pwl(0 0 0.5u 1.7)
.include $ROOT/benches/slice.inc
.include $ROOT/benches/rowdrive.inc

* dark reads in the sequencer's order, after the includes so these values hold
.param rereset=0 transfer=1

.control
save outp0 outn0 pr0 ps0 vddb vdds vddl vddm vddg vddh vdd vddh_src

* The run is made twice, with the tone's sign flipped. Half the pair-by-pair
* difference of the two runs is the part of the output that follows the tone,
* because the simulator repeats everything else. The on_vdd and on_vddh
* parameters put the tone on the 1.8 V pins or on VDDH.
foreach sign 1 -1
  alterparam sign=$sign
  reset
  tran 2n 20.2u 0 10n uic

  * tone amplitude as it reaches the slice, on the largest 1.8 V pin and VDDH
  let tone_vdd = 0
  foreach pin vddb vdds vddl vddm vddg
    let ripple = v($pin) - v(vdd)
    meas tran pin_top max ripple from=5u to=20u
    meas tran pin_bottom min ripple from=5u to=20u
    let pin_v = (pin_top - pin_bottom)/2
    if pin_v > tone_vdd
      let tone_vdd = pin_v
    end
  end
  let ripple = v(vddh) - v(vddh_src)
  meas tran pin_top max ripple from=5u to=20u
  meas tran pin_bottom min ripple from=5u to=20u
  let tone_vddh = (pin_top - pin_bottom)/2
  echo "tone: $sign $&tone_vdd $&tone_vddh"

  * four dark pairs after two settling pairs, printed against the -0.5 V dark
  * level, so that echo's six digits reach 0.1 uV
  let out0 = v(outp0) - v(outn0) + 0.5
  let period = 3
  while period <= 6
    meas tran t_reset when v(pr0)=0.9 fall=$&period
    meas tran t_signal when v(ps0)=0.9 fall=$&period
    let t_held = t_signal + 100n
    meas tran out find out0 at=$&t_held
    let phase = 360*(t_reset*1e6 - floor(t_reset*1e6))
    echo "pair: $sign $&phase $&out"
    let period = period + 1
  end
end
.endc

.end
