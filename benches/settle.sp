* settle.sp      Row read settling from precharge to the conveyor

* ==============================================================================
* settle.sp      Row read settling from precharge to the conveyor
* ==============================================================================

.include $ROOT/cells/safrix_dds.spice
.include $ROOT/cells/safrix_slice.spice

* The slice starts settled: supplies, references and bias currents hold their
* levels from time zero, the transient starts from the operating point, and
* the sequencer is released at 1 us, as on a board whose supplies are up
* before the sequencer starts. Whatever the start-up left on the CS plates is
* still there at the first access of each row. The sequencer then runs two
* column reads (photodiode 1 of column 0, then of column 1), so every row
* access settles once with FD at the reset level and once about 0.6 V below
* it, except pixel (0, 0), which is driven to ground. The precharge sits 5 mV
* above VCX, then below it from the first transfer, and above it again from
* the second, which is where an amplifier offset of either sign leaves the
* bus. Icarus runs once a deck, so the cases share one transient.
.param trelease=1u
.param tone=0 precharge=0.4
Vvrh vrh_src 0 dc 1.7 pwl(0 {settled*1.7} 0.5u 1.7)
.include $ROOT/benches/slice.inc
.param settled=1
.include $ROOT/benches/sequencer.inc
Ioff 0 pre_trim pwl(0 0 1u 0 1.01u 5m 8.6u 5m 8.61u -5m 13.2u -5m 13.21u 5m)

* photocurrents, from the end of the initial reset until read
Ipd101 pd101 0 pwl(0 0 1600n 0 1610n 2.74n 8.95u 2.74n 8.96u 0)
Ipd011 pd011 0 pwl(0 0 1600n 0 1610n 1.64n 13.55u 1.64n 13.56u 0)
Ipd111 pd111 0 pwl(0 0 1600n 0 1610n 1.64n 13.55u 1.64n 13.56u 0)

* saturated pixel (0, 0)
* Sharing with an empty photodiode leaves FD near 0.9 V, so the light stays on
* through the transfer and takes photodiode and FD down together. The bright
* part stops at 0.2 V because a current source into a forward-biased
* photodiode stops the time step.
Ipd001 pd001 0 pwl(0 0 1600n 0 1610n 2.74n 8.30u 2.74n 8.31u 0)
Vbright bright 0 pwl(0 0 8300n 0 8310n 1 8650n 1 8660n 0)
Bpd001 pd001 0 i = 300n*v(bright)*tanh((v(pd001) - 0.2)/0.05)

.control
save sp0 sp1 sc0 sc1 pr0 pr1 ps0 ps1 xslice.xdds0.xcore.cpl xslice.xdds1.xcore.cpl
+ xslice.xdds0.g xslice.xdds1.g xslice.rowp0 xslice.rowp1 outp0 outn0 outp1 outn1
+ xslice.xpix00.fd xslice.xpix01.fd xslice.xpix10.fd xslice.xpix11.fd
* The step is held at 1 ns: a longer one lets ngspice reject a time point the
* sequencer has already passed, and the Icarus bridge reports the reversal.
tran 1n 15.1u 0 1n
let worst = 0
let dip = 0
let top = 0
let clipped_ns = 0
let plate0 = v(xslice.xdds0.xcore.cpl)
let plate1 = v(xslice.xdds1.xcore.cpl)
let window0 = v(pr0) + v(ps0)
let window1 = v(pr1) + v(ps1)
let outmax0 = (v(outp0) + v(outn0) + abs(v(outp0) - v(outn0)))/2
let outmax1 = (v(outp1) + v(outn1) + abs(v(outp1) - v(outn1)))/2

* Four accesses a row, two reset samples and two signal samples. The row read
* is settled once the sampling plate stays within 0.5 % of the value it holds
* when the window closes, timed from the precharge release. The plate holds
* the previous sample until its window opens, so it is outside the band until
* then unless the two samples happen to agree.
* The signal read of the saturated pixel is printed apart and not judged: G
* sits at the replica amplifier's floor, about 50 mV, and 0.5 % of that is
* under 0.3 mV. The reset read after it is judged.
foreach row 0 1
  foreach access 1 2 3 4
    meas tran t_switch when v(sp$row)=0.9 fall=$access
    meas tran t_conveyor when v(sc$row)=0.9 rise=$access
    meas tran t_sample when window$row=0.9 fall=$access
    meas tran plate_final find plate$row at=$&t_sample
    let since = time - t_switch
    let inside = (since ge 0)*(time le t_sample)
    let outside = abs(plate$row - plate_final) gt 0.005*abs(plate_final)
    let settle = 1e9*vecmax(since*inside*outside)
    meas tran row_low min v(xslice.rowp$row) from=$&t_conveyor to=$&t_sample
    meas tran out_high max outmax$row from=$&t_conveyor to=$&t_sample
    let row_dip = (0.4 - row_low)*1e3
    let clipped = ($row = 0) & ($access = 2)
    if clipped
      echo "clipped: $row $access $&plate_final $&settle $&row_dip $&out_high"
      let clipped_ns = settle
    else
      echo "access: $row $access $&plate_final $&settle $&row_dip $&out_high"
      if settle > worst
        let worst = settle
      end
    end
    if row_dip > dip
      let dip = row_dip
    end
    if out_high > top
      let top = out_high
    end
  end
end
let settle_ns = worst
let row_dip_mv = dip
let output_peak_v = top
print settle_ns row_dip_mv output_peak_v clipped_ns
wrdata settle_row0.txt v(sp0) v(sc0) v(pr0) v(ps0) v(xslice.xdds0.xcore.cpl) v(xslice.xdds0.g)
.endc

.end
