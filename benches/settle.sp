* settle.sp      Row read settling from precharge to the conveyor

* ==============================================================================
* settle.sp      Row read settling from precharge to the conveyor
* ==============================================================================

.include $ROOT/cells/safrix_dds.spice
.include $ROOT/cells/safrix_slice.spice

* The sequencer runs to the end of row 0's first reset sample. Four runs: FD at
* the reset level and 1.0 V below it (VRH lowered), each with the precharge
* 5 mV above and below VCX, which is where an amplifier offset leaves the bus.
.param trelease=1u
.param tone=0 precharge=0.405 level=1.7
Vvrh vrh_src 0 dc {level} pwl(0 0 0.5u {level})
.include $ROOT/benches/slice.inc
.include $ROOT/benches/sequencer.inc

.control
save sp0 sc0 pr0 xslice.xdds0.g xslice.rowp0 xslice.rowm0 xslice.xpix00.fd
let worst = 0
let dip = 0
foreach level 1.7 0.7
  foreach offset 0.405 0.395
    alterparam level=$level
    alterparam precharge=$offset
    reset
    tran 1n 4.8u

    * from precharge to conveyor, to the end of the sample window
    meas tran t_switch when v(sp0)=0.9 fall=1
    meas tran t_sample when v(pr0)=0.9 fall=1
    meas tran g_final find v(xslice.xdds0.g) at=$&t_sample
    let band = 0.005*abs(g_final)
    let miss = abs(v(xslice.xdds0.g) - g_final)
    meas tran t_in when miss=$&band cross=LAST from=$&t_switch to=$&t_sample
    let settle = (t_in - t_switch)*1e9
    meas tran t_conveyor when v(sc0)=0.9 rise=1
    meas tran row_low min v(xslice.rowp0) from=$&t_conveyor to=$&t_sample
    let row_dip = (0.4 - row_low)*1e3
    echo "case: $level $offset $&settle $&row_dip"
    if settle > worst
      let worst = settle
    end
    if row_dip > dip
      let dip = row_dip
    end
  end
end
let settle_ns = worst
let row_dip_mv = dip
print settle_ns row_dip_mv
.endc

.end
