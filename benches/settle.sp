* settle.sp      Row read settling from precharge to the conveyor

* ==============================================================================
* settle.sp      Row read settling from precharge to the conveyor
* ==============================================================================

.include $ROOT/cells/safrix_dds.spice
.include $ROOT/cells/safrix_slice.spice

* The sequencer runs two column reads (photodiode 1 of column 0, then of
* column 1), so every row access settles once with FD at the reset level and
* once about 1.0 V below it. The precharge sits 5 mV above VCX, then below it
* from the first transfer, and above it again from the second, which is where
* an amplifier offset of either sign leaves the bus. Icarus runs once a deck,
* so the cases share one transient.
.param trelease=1u
.param tone=0 precharge=0.4
Vvrh vrh_src 0 dc 1.7 pwl(0 0 0.5u 1.7)
.include $ROOT/benches/slice.inc
.include $ROOT/benches/sequencer.inc
Ioff 0 pre_trim pwl(0 0 1u 0 1.01u 5m 8.6u 5m 8.61u -5m 13.2u -5m 13.21u 5m)

* photocurrents for a 1.0 V FD swing, off once read
Ipd001 pd001 0 pwl(0 2.74n 8.95u 2.74n 8.96u 0)
Ipd101 pd101 0 pwl(0 2.74n 8.95u 2.74n 8.96u 0)
Ipd011 pd011 0 pwl(0 1.64n 13.55u 1.64n 13.56u 0)
Ipd111 pd111 0 pwl(0 1.64n 13.55u 1.64n 13.56u 0)

.control
save sp0 sp1 sc0 sc1 pr0 pr1 ps0 ps1 xslice.xdds0.g xslice.xdds1.g xslice.rowp0 xslice.rowp1
+ xslice.xpix00.fd xslice.xpix01.fd xslice.xpix10.fd xslice.xpix11.fd
tran 2n 15.1u
let worst = 0
let dip = 0
let g0 = v(xslice.xdds0.g)
let g1 = v(xslice.xdds1.g)
let window0 = v(pr0) + v(ps0)
let window1 = v(pr1) + v(ps1)

* Four accesses a row, two reset samples and two signal samples. The row read
* is settled when G stays within 0.5 % of the value it holds at the end of the
* sample window, judged up to the window's opening. Where G is still outside
* the band when the window opens, its settling runs on through the window and
* is timed there. The time through the window, with the kick of the sampling
* capacitor, is reported apart for every access.
let worst_kick = 0
foreach row 0 1
  foreach access 1 2 3 4
    meas tran t_switch when v(sp$row)=0.9 fall=$access
    meas tran t_conveyor when v(sc$row)=0.9 rise=$access
    meas tran t_open when window$row=0.9 rise=$access
    meas tran t_sample when window$row=0.9 fall=$access
    meas tran g_final find g$row at=$&t_sample
    let band = 0.005*abs(g_final)
    let miss = abs(g$row - g_final)
    meas tran miss_open find miss at=$&t_open
    meas tran t_kick when miss=$&band cross=LAST from=$&t_switch to=$&t_sample
    let kick = (t_kick - t_switch)*1e9
    if miss_open > band
      let settle = kick
    else
      meas tran t_in when miss=$&band cross=LAST from=$&t_switch to=$&t_open
      let settle = (t_in - t_switch)*1e9
    end
    meas tran row_low min v(xslice.rowp$row) from=$&t_conveyor to=$&t_sample
    let row_dip = (0.4 - row_low)*1e3
    echo "access: $row $access $&g_final $&settle $&kick $&row_dip"
    if settle > worst
      let worst = settle
    end
    if kick > worst_kick
      let worst_kick = kick
    end
    if row_dip > dip
      let dip = row_dip
    end
  end
end
let settle_ns = worst
let settle_with_kick_ns = worst_kick
let row_dip_mv = dip
print settle_ns settle_with_kick_ns row_dip_mv
.endc

.end
