* crosstalk.sp      Column-bus crosstalk from the precharged row into a read

* ==============================================================================
* crosstalk.sp      Column-bus crosstalk from the precharged row into a read
* ==============================================================================

.include $ROOT/cells/safrix_dds.spice
* row 0's chain alone, row 1's conveyor and DDS stage as their loads
.include $ROOT/build/cells/safrix_slice_row0.spice

* Pixel (0, 0) is read in pairs while pixel (1, 0) waits on the precharge, as
* in the sequencer's row order, so both M5 currents share the column source
* bus and its foot. Each half period first writes FD of row 1 through its own
* RST pulse and then FD of row 0 through RST0, both from the shared VRST bus,
* so row 0's level is the one that the bus holds through the read.
.param H=1.6u P=3.2u lead=1u
.param tone=0 precharge=0.4
.param mid=0.5 full=1.0

* pairs after one settling pair: row 1 dark, row 1 swinging 1.0 V between
* the reset and signal reads, row 1 dark again, then row 0 at no swing and at
* full swing with row 1 dark, which give the full scale
.func pair() {floor((time - lead)/P)}
.func within() {time - lead - P*pair()}
.func drop0(c) {abs(c - 4) < 0.5 ? 0 : abs(c - 5) < 0.5 ? full : mid}
.func drop1(c) {abs(c - 2) < 0.5 ? full : 0}

* Both rows are written at the reset level in the reset half. In the signal
* half, row 1's target holds for its write in the first 350 ns and row 0's
* target after it.
Bvrh vrh_src 0 V = min(1, time/0.5u)*(1.7 - (time > lead ? 1 : 0)*(within() >= H ? 1 : 0)
+ * ((within() - H) < 350n ? drop1(pair()) : drop0(pair())))

.include $ROOT/benches/slice.inc

* ------------------------------------------------------------------------------
* Row drive
* ------------------------------------------------------------------------------

* The access of row 0 follows rowdrive.inc 350 ns later, which leaves room for
* the write of row 1 ahead of RST0. Edges are 2 ns and every control reaches
* the slice through 1 kohm, as from the sequencer.

* row 0: reset, ground, precharge, conveyor, samples
Vrst0 rst0_src 0 pwl(0 0 {400n} 0 {400n+2n} {vdd} {600n} {vdd} {600n+2n} 0 {H+400n} 0 {H+400n+2n} {vdd} {H+600n} {vdd} {H+600n+2n} 0 {P} 0) td={lead} r=0
Vsg0  sg0_src  0 pwl(0 {vdd} {650n} {vdd} {650n+2n} 0 {1550n} 0 {1550n+2n} {vdd} {H+650n} {vdd} {H+650n+2n} 0 {H+1550n} 0 {H+1550n+2n} {vdd} {P} {vdd}) td={lead} r=0
Vsp0  sp0_src  0 pwl(0 0 {700n} 0 {700n+2n} {vdd} {800n} {vdd} {800n+2n} 0 {H+700n} 0 {H+700n+2n} {vdd} {H+800n} {vdd} {H+800n+2n} 0 {P} 0) td={lead} r=0
Vsc0  sc0_src  0 pwl(0 0 {750n} 0 {750n+2n} {vdd} {1500n} {vdd} {1500n+2n} 0 {H+750n} 0 {H+750n+2n} {vdd} {H+1500n} {vdd} {H+1500n+2n} 0 {P} 0) td={lead} r=0
Vpr0  pr0_src  0 pwl(0 0 {900n} 0 {900n+2n} {vdd} {1450n} {vdd} {1450n+2n} 0 {P} 0) td={lead} r=0
Vps0  ps0_src  0 pwl(0 0 {H+900n} 0 {H+900n+2n} {vdd} {H+1450n} {vdd} {H+1450n+2n} 0 {P} 0) td={lead} r=0
Vpaz0 paz0_src 0 pwl(0 {vdd} {H+800n} {vdd} {H+800n+2n} 0 {P-50n} 0 {P-50n+2n} {vdd} {P} {vdd}) td={lead} r=0

* row 1: reset, then precharge through row 0's access
* As in the sequencer, row 1 leaves ground as row 0's CONV closes and goes on
* PRE as row 0's PRE opens. Row 1 is not read here, so after row 0's sample
* it returns to ground with row 0 instead of going on to its conveyor.
Vrst1 rst1_src 0 pwl(0 0 {50n} 0 {50n+2n} {vdd} {250n} {vdd} {250n+2n} 0 {H+50n} 0 {H+50n+2n} {vdd} {H+250n} {vdd} {H+250n+2n} 0 {P} 0) td={lead} r=0
Vsg1  sg1_src  0 pwl(0 {vdd} {750n} {vdd} {750n+2n} 0 {1550n} 0 {1550n+2n} {vdd} {H+750n} {vdd} {H+750n+2n} 0 {H+1550n} 0 {H+1550n+2n} {vdd} {P} {vdd}) td={lead} r=0
Vsp1  sp1_src  0 pwl(0 0 {800n} 0 {800n+2n} {vdd} {1500n} {vdd} {1500n+2n} 0 {H+800n} 0 {H+800n+2n} {vdd} {H+1500n} {vdd} {H+1500n+2n} 0 {P} 0) td={lead} r=0

* held levels: column 0 selected, no transfer, row 1's DDS idle
Vhigh high_src 0 pwl(0 0 0.5u {vdd})
Rd_rst0 rst0_src rst0 1k
Rd_sg0 sg0_src sg0 1k
Rd_sp0 sp0_src sp0 1k
Rd_sc0 sc0_src sc0 1k
Rd_pr0 pr0_src pr0 1k
Rd_ps0 ps0_src ps0 1k
Rd_paz0 paz0_src paz0 1k
Rd_rst1 rst1_src rst1 1k
Rd_sg1 sg1_src sg1 1k
Rd_sp1 sp1_src sp1 1k
Rd_colsel0 high_src colsel0 1k
Rd_foot0 high_src foot0 1k
Rd_footb1 high_src footb1 1k
Rd_paz1 high_src paz1 1k
Rd_colsel1 0 colsel1 1k
Rd_foot1 0 foot1 1k
Rd_footb0 0 footb0 1k
Rd_sc1 0 sc1 1k
Rd_sk0 0 sk0 1k
Rd_sk1 0 sk1 1k
Rd_pr1 0 pr1 1k
Rd_ps1 0 ps1 1k
Rd_tx01 0 tx01 1k
Rd_tx02 0 tx02 1k
Rd_tx03 0 tx03 1k
Rd_tx04 0 tx04 1k
Rd_tx11 0 tx11 1k
Rd_tx12 0 tx12 1k
Rd_tx13 0 tx13 1k
Rd_tx14 0 tx14 1k

* ------------------------------------------------------------------------------
* Run and records
* ------------------------------------------------------------------------------

.control
save outp0 outn0 sg0 pr0 ps0 xslice.xpix00.fd xslice.xpix10.fd xslice.colp0
option reltol=3e-4
tran 2n 20.2u 0 10n uic

let out0 = v(outp0) - v(outn0)

* one record a pair, the output read 100 ns after the signal sample
* FD of row 0 is also read as written, 10 ns before its row leaves ground. The
* charge that RST0 leaves on FD as it falls differs by up to 1 mV from pair to
* pair with the time steps, and scripts/crosstalk.py takes that out.
foreach period 2 3 4 5 6
  let reset_access = 2*$period - 1
  let signal_access = 2*$period
  meas tran t_reset_access when v(sg0)=0.9 fall=$&reset_access
  meas tran t_signal_access when v(sg0)=0.9 fall=$&signal_access
  let t_reset_written = t_reset_access - 10n
  let t_signal_written = t_signal_access - 10n
  meas tran written_reset find v(xslice.xpix00.fd) at=$&t_reset_written
  meas tran written_signal find v(xslice.xpix00.fd) at=$&t_signal_written

  meas tran t_reset when v(pr0)=0.9 fall=$period
  meas tran t_signal when v(ps0)=0.9 fall=$period
  let t_held = t_signal + 100n
  meas tran fd0_reset find v(xslice.xpix00.fd) at=$&t_reset
  meas tran fd0_signal find v(xslice.xpix00.fd) at=$&t_signal
  meas tran fd1_reset find v(xslice.xpix10.fd) at=$&t_reset
  meas tran fd1_signal find v(xslice.xpix10.fd) at=$&t_signal
  meas tran col_signal find v(xslice.colp0) at=$&t_signal
  meas tran out find out0 at=$&t_held

  set fd0 = "$&written_reset $&written_signal $&fd0_reset $&fd0_signal"
  if $period = 3
    echo "aggressor: $fd0 $&fd1_reset $&fd1_signal $&col_signal $&out"
  end
  if $period = 2 | $period = 4
    echo "quiet: $fd0 $&fd1_reset $&fd1_signal $&col_signal $&out"
  end
  if $period > 4
    echo "scale: $&fd0_reset $&fd0_signal $&out"
  end
end
.endc

.end
