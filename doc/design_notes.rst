=====================
Safrix design notes
=====================

1 M5 size
=========

M5 was characterised alone before any block was sized (bench m5, a DC sweep
with the drain at 0.4 V, the source at ground and FD from 0.7 V to 1.7 V). The
bare residual is the largest miss of the current from its least-squares line,
in % of the current span. The runs are ``signoff sim signoff/safrix.toml m5``
at each corner, schematic.

============  ==========================  ===========================  ====================
W/L (um)      Residual tt / ss / ff (%)   gm tt / ss / ff (uA/V)       Current tt (uA)
============  ==========================  ===========================  ====================
0.42 / 4.2    0.76 / 0.55 / 1.00          3.5 / 4.5 / 3.0              1.7 to 5.2
0.5 / 5       0.82 / 0.63 / 1.04          3.7 / 4.8 / 3.1              1.7 to 5.4
0.8 / 8       0.92 / 0.75 / 1.13          3.9 / 5.4 / 3.1              1.9 to 5.8
0.8 / 4       1.01 / 0.87 / 1.20          7.7 / 10.6 / 6.2             3.9 to 11.6
============  ==========================  ===========================  ====================

No size meets the linearity limit alone, so the replica carries the
correction at any size. M5 is 0.8 / 4, which doubles gm to 6.2 uA/V at ff_hot
against the noise of the conveyor and the replica, at the cost of a current
range of 3.9 to 14.7 uA over the corners. The replica uses the same W and L.

2 Failures met and their fixes
==============================

Each entry gives what failed, its cause and the fix.

Photodiodes without perimeter
   The photodiodes were first written as D elements with ``pj``, which the
   kit's diode subcircuit does not take, so their perimeter was dropped. They
   are now subcircuit instances with ``area`` and ``perim``.

Readout stopped with "timestep too small" on a photodiode node
   The photocurrents were sized for 22 fF of diode, but the diode is about
   15 fF over the swing, and a photodiode kept integrating after its read.
   Driven by an ideal current into forward bias, the diode model stalled the
   step control. The currents are now sized for 15 fF and 0.8 of the charge
   shared onto FD (measured in the first readout run), and each current stops
   500 ns after its photodiode's transfer.

Supplies up, references not
   The references started at their full value at time zero while VDDH was 0 V,
   which forward biased the colmux PMOS well from VRH. Every reference and
   bias now ramps with the supplies, and keeps a DC value for .op runs.

Slow transients with the sequencer
   ngspice lowers trtol to 1 when XSPICE devices are present, and an analog
   20 MHz clock source adds four breakpoints a period. Together they took
   about four times the timepoints. The decks with the sequencer set
   ``xtrtol=7`` and make the clock with a digital oscillator. A 10 ns maximum
   step was tried and dropped, because rejected steps then ran Icarus
   backwards in time ("time reversal" errors).

Sequencer bits reversed
   d_cosim maps the module's vectors most significant bit first, so the
   instance lists the bits from 30 down to 0.

Icarus runs once a deck
   A second transient in the same deck cannot restart the Verilog model, so
   the settle bench puts all its cases in one transient instead of looping.

Noise analysis without an operating point
   The FD node was first held by 1 Tohm, which the junction and transfer-gate
   leakage overrode (FD sat at 0.14 V). It is now 100 Mohm and noiseless.
   The .noise analysis alone did not converge on the row's operating point,
   while an ac run did; the bench runs ac first.

Output common mode off VCM
   The SC common-mode feedback has no loop gain at DC, so the output common
   mode settles about 20 mV below VCM. The startup bench judges the common
   mode against its own final value, and X against VCX.

Readout at ff_hot never left its operating point
   The whole slice's DC operating point did not converge at ff_hot, so the
   readout made no transient step inside its 20-minute limit. The slice
   benches now start from power-up with every node and source at zero
   (``tran ... uic``), which is what their ramped supplies describe, and the
   photocurrents start with the integration after the initial reset, because
   a photocurrent into a photodiode at 0 V forward biases it and stops the
   step. The settle bench alone starts from the operating point (section
   13), which now converges at every corner. The readout at ff_hot then runs in about 5 minutes and reads its
   pattern within 0.18 % (sim readout, ff_hot, commit 910df76).

Control buffers shorted input to output
   SPICE names are not case sensitive, so ``Xbsg0 SG0 sg0`` in the slice tied
   each control buffer's input to its own output. Every buffer (SG, SP, SC,
   SK, PAZ, PR, PS and the feet) was a latch that the sequencer's 1 kohm
   drivers overpowered at each edge. The buffered nets are now named with a
   d (sgd0, prd0, footd0 and so on). It came to light while the worst case of
   the device stress check (an internal node of the DDS sample gate) was
   traced; that excursion remains after the fix (section 4).

Redirection inside an ngspice control block
   ngspice takes a '>' on any control line as its own output redirection,
   including a ``shell`` line, so the stress check's generator writes its
   file itself instead of to its standard output.

Read foot switched to VCX without a break
   At the end of a frame the sequencer went idle one tick after done rose,
   and its idle word set every FOOTB high at once, so the read column's foot
   went from ground to VCS in one tick. The self-checking sequencer bench
   found it (one failure, at tick 841). The idle word now raises FOOTB only
   where FOOT was already off, which gives the one-tick break.

Sequencer tick counter too narrow for a full column
   The tick counter was 8 bits wide, while a read lasts 6 + 14 ticks a row,
   so a sequencer built for 18 or more rows would have cut its read phases
   short without any error. The frame record, which runs the sequencer at
   128 columns, brought it to light. The counter now spans the longest
   phase; built for 50 rows, the sequencer accesses each row 16 times in a
   two-column frame.

First reset read after a settled start settled late
   The settle bench started every node at zero with ramped supplies, which
   left each CS plate near 0.9 V before its first access. From a settled
   start the plate holds 0.35 V at tt, and the reset read settled in about
   425 ns at tt and ff_hot. Nothing set the plate before a reset read. The
   DDS core now presets the plate to VDD before every reset window, and the
   settle bench starts settled (section 13).

Model parameters all landing on one name
   Icarus compares strings in a ``case`` statement as empty values, so every
   line of the model's parameter file set the first name, VRH, and unknown
   names were never refused. The model matches the names with an ``if``
   chain, and an unknown name stops the run.

3 Rows not met on the first slice
=================================

Each attempt names the change and the figure it gave, with the run that made
it. Runs named "sim" are ``signoff sim signoff/safrix.toml BENCH --corner C``
on the schematic; the final figures are in the results table of the README,
from the CI run.

Supply rejection (psrr, at least 36 dB)
   1. First cut: 13.5 dB at tt (sim psrr). The conveyor's Z current moved
      about 0.9 nA for each mV on VDD, which the replica turns into 0.11 mV at
      G, doubled by the difference of two samples.
   2. Conveyor: input-pair wells on the tail, low-Vt amplifier loads, 6 fF
      from VDD into the first stage and 34 fF from the mirror drain to ground
      to cancel the injected ripple: 29.3 dB at tt (sim psrr). With the tone on
      the conveyor, its row mux and buffers alone the output gives 50.3 dB, so
      what is left comes through the DDS and the replica.
   3. Conveyor with an 8 uA amplifier tail and 1.17 pF of compensation: the
      conveyor's own tone fell to about 41 dB in the slice, worse than 2, and
      was dropped. The DDS path has not been attempted yet.

Read noise (noise, at most 1.0 mV)
   1. First cut: 13.1 mV at ff_hot (sim noise), 98 % from the replica
      amplifier. A 2.45 pF capacitor on the replica's drain node made the
      feedback factor fall with frequency, so the amplifier's input noise
      reached G with a gain that rose to the loop bandwidth.
   2. Replica: that capacitor removed, 50 kohm from IN to VCX in its place,
      Miller compensation of 1.6 pF and 9 kohm, 1 pF on G, a 24 uA input
      stage: 1.33 mV at ff_hot and 1.97 mV at ss_cold (sim noise). The
      conveyor is now 64 to 88 % of it, with a peak near 45 MHz at ss_cold.
   3. Replica zero resistor halved to 4.5 kohm: 1.11 to 1.22 mV at ss_cold,
      but its phase margin fell to 47 to 51 degrees, so it was not kept. Two
      conveyor load variants (low-Vt loads, and 8 um loads) gave 1.12 and
      1.19 mV for the conveyor alone at ff_hot, against 1.04 mV for the first
      cut (bench conveyor_noise).

Settling (settle, at most 400 ns)
   1. First cut: 471 ns for the first access at tt with FD at the reset level
      (sim settle, one case of four before the deck was rewritten), with a
      67 mV dip of the row bus at the handover. The replica loop had a slow
      tail of about 150 ns from its compensation zero.
   2. Replica recompensated as in read-noise attempt 2 (CI run of commit
      86f0ad8: 431, 369 and 430 ns at tt, ss_cold and ff_hot): in the DDS block
      bench G settles in 151 to 351 ns from zero current (bench dds). In the
      whole slice (sim settle, tt) the bottom-of-swing reads settle in 221 to
      349 ns, but both reset reads at the top of the swing and one signal
      read settle only at 420 to 431 ns, so the row is still missed. The
      row bus dips by up to 71 mV at the handover.
   3. Not yet attempted: a faster conveyor handover (the dip) and more slew
      in the replica output stage, whose first 130 ns is slew-limited.

Gain spread (gain, at most 0.7 %)
   1. First cut: 0.763 % over 30 mismatch samples at tt (sim gain), with a
      conveyor X offset of 2.1 mV sigma against the 1.2 mV budget.
   2. Low-Vt conveyor loads (for supply rejection): the block's offset rose to
      2.56 mV sigma (30 samples, bench conveyor_rin), and the row's spread to
      0.87 % (CI run of commit 86f0ad8).
   3. Conveyor loads 8 um long: 1.72 mV sigma, but more noise and a -2.9 mV
      systematic offset at ff_hot, so it was not kept.

4 Changes after the first slice
===============================

The plan's changes after the first slice (sense-node reference for the
replica, filtered gate level, replica cascodes on a bias, sampled path with one
dominant pole, metal-3 row bus, drawn core) are a new design, so each row that
it still misses gets at most three recorded attempts on it here. Runs named
"sim" are ``signoff sim signoff/safrix.toml BENCH --corner C``. From commit
84fd5a6 on, the conveyor and row mux in every slice bench are the extracted
layout (capacitance only); the rest is schematic.

Supply entries at G
   The supply bench (bench supply) gives the ripple at G per volt of VDD at
   1 MHz, one entry at a time, with the row on CONV and FD at the reset level.
   The table below is from sim supply at each corner, with the drawn
   conveyor. The "before" figures bypass the filtered gate level.

   ==================================  ===================  ===================  ===================
   Entry                               tt                   ss_cold              ff_hot
   ==================================  ===================  ===================  ===================
   conveyor supply (extracted)         0.0203               0.0107               0.0436
   replica VDD pin                     0 (was 0.0026)       0 (was 0.0020)       0 (was 0.0032)
   CONV gate                           0.0090 to 0.00028    0.0087 to 0.00019    0.0101 to 0.00048
   selected foot gate                  0.00041 to 1.3e-5    0.00076 to 1.7e-5    0.00020 to 1.2e-5
   OTA                                 2.9e-5               2.1e-4               2.5e-5
   all together                        0.0204               0.0104               0.0438
   ==================================  ===================  ===================  ===================

   The OTA entry needs a DC servo on its common-mode node in the ac bench,
   because without one the operating point leaves the outputs at VDD and
   reads 0.0025 V/V that is not there. The DDS core's own entries come from
   switching and an ac run cannot show them. A transient split at tt on the
   schematic conveyor, with the tone on one supply group at a time, gave 64.1
   dB with the tone on the conveyor alone, 35.9 dB on the replica's VDD pin
   (before its cascodes moved to a bias), 39.4 dB on the DDS core's VDD pin
   (through the high level of its switch drivers, which sets the injected
   charge) and 41.6 dB on the OTA.

Supply rejection (psrr, at least 36 dB)
   1. CONV and foot gates from a filtered level (safrix_gatesupply, 80 kohm
      and 10 pF then 400 kohm and 2 pF, about 25 times at 1 MHz), row bus on
      metal 3, schematic conveyor: 28.2 to 34.8 dB at tt (sim psrr).
   2. Replica cascode gates on its PMOS bias instead of VDD: the replica's
      entry at G falls from 0.0026 to 0.0032 V/V to nothing measurable.
   3. The conveyor's drawing reworked for its supply coupling (ground
      shields, short PMOS bias nets, XCAN retuned, section 5): 28.5, 39.6 and
      22.5 dB at tt, ss_cold and ff_hot (CI run of d70f86b), against 26.0,
      37.7 and 19.3 dB with the first drawing (sim psrr). The extracted
      conveyor's entry (0.020, 0.011 and 0.044 V/V at G with the first
      drawing) is three to four times the schematic's, and the Z ripple at
      the dark current at ff_hot (0.117 nA/mV) is what a retuned XCAN cannot
      take out together with the 5 uA case. The row stays open after its
      three attempts.

Settling (settle, at most 400 ns)
   The row is judged at the CS plate (node CPL of the DDS core) against its
   value when the sample window closes, timed from PRE opening (the row bus
   switching from precharge to the conveyor). The sequencer now opens the
   window 100 ns after PRE opens and closes it 650 ns after, so the plate
   tracks G and the sample is taken at the close. In a signal read PAZ falls
   as PRE opens, before the plate connects. No phase length changed.

   1. Window opened at PRE opening for reset reads and 100 ns later for
      signal reads: the plate settled in 242 ns (bench dds, tt), but OUTP
      dipped to 0.30 V during the reset auto-zero. Dropped.
   2. RG from 10 kohm to 2 kohm, so the plate sits a few ns behind G and the
      replica loop is the only slow pole, with both windows 100 ns after PRE
      opens: the plate settles in 313, 317 and 339 ns for the reset level at
      tt, ss_cold and ff_hot (bench dds), with the outputs inside 0.62 to
      1.13 V.
   3. The whole slice (sim settle): 335, 348 and 353 ns at tt, ss_cold and
      ff_hot, with the row bus dipping 64 to 69 mV at the handover and the
      output peaking at 1.10, 1.06 and 1.15 V. The row is met, and the CI run
      of d70f86b gives 332, 346 and 351 ns.

Read noise (noise, at most 1.0 mV)
   The noise bench now holds the DDS leaves in the reset sample with the
   plate connected and takes .noise across CS, so the sampled path's own
   bandwidth is in the figure. scripts/noise.py leaves the plate network out of
   the sum and adds the kT/C terms in its place (the plate and the CS_N side
   at both samples, and the auto-zero charge on XP and XN), and prints each
   block's share. At ff_hot the SC terms are 147 uV (plate), 147 uV (CS_N
   side) and 208 uV (auto-zero).

   1. Noise across the plate with RG at 10 kohm and the SC terms: 1.200 mV at
      ff_hot (sim noise).
   2. RG at 2 kohm (settling attempt 2): 1.278 mV at ff_hot, because the plate
      no longer filters G's wideband noise.
   3. Replica input resistor 50 kohm raised to 100 and 150 kohm: 1.258 and
      1.275 mV against 1.280 mV at ff_hot on a development copy of the deck,
      because the loop bandwidth rises with it. Not kept.

   The figures with the final design are 1.001, 0.676 and 1.277 mV at tt,
   ss_cold and ff_hot (CI run of d70f86b), so the row is missed at tt by
   1 uV as well. At ff_hot the conveyor is 59 % of the
   power (mirror XMP1/XMP2 about 28 %, amplifier loads about 14 %, sinks and
   their degeneration about 12 %), the replica 23 %, the SC stage 12 % and
   the pixel 5 %. The spectrum is flat near 490 nV/rtHz up to about 1 MHz and
   rolls off at the replica loop's bandwidth (2 to 3 MHz). The plan's estimate
   of 0.90 mV filtered G with a 3 MHz pole on top of that loop, which one
   dominant pole does not give. Meeting 1.0 mV at ff_hot needs about 35 % less
   noise power across CS, which must come from the conveyor's mirror, loads
   and sinks, now drawn. The row stays open after its three attempts.

Gain spread (gain, at most 0.7 %)
   With the replica referenced to the row's sense node XS, 30 mismatch
   samples at tt give 0.558 % (sim gain, 30 samples), and 0.607 % in the CI
   run of d70f86b, whose slice benches start from power-up. The conveyor's X offset
   is 2.39 mV sigma and the replica amplifier's 1.26 mV. A fit of the gain
   against both offsets gives -0.016 %/mV for the X offset, which the XS
   reference cancels, and -0.22 %/mV for the replica's, which accounts for
   about 0.28 % rms. The two offsets explain 23 % of the variance, and the
   rest (about 0.49 % rms) comes from the replica's beta against M5, the Z
   mirror and CS/CF.

Row bus
   The row bus is the kit's metal-3 wire model (res_generic_m3, 2 um wide and
   2560 um long), 59.6, 54.5 and 58.5 ohm at tt, ss_cold and ff_hot, with
   0.3 pF at each end. ngspice ignores the card's tref, so its temperature
   coefficient acts from 27 C instead of 30 C. At ff_hot the read pixel at the
   far end of the bus gives a residual of 0.217 % and a gain of 0.98903, and
   at the near end 0.325 % and 0.98915 (linearity bench and a copy with the
   pixel moved), so the near-to-far gain difference is 0.012 %.

Bus resistance shorted (review case R7)
   At ss_cold the linearity bench gives 0.094 % and a gain of 0.98537; with
   the ROW and COL bus resistors shorted it gives 0.019 % and 0.99803, so the
   bus resistance costs 0.075 % of residual and 1.3 % of gain.

Loading of the shared VCX reference
   With VCX through the bench's 1 kohm, row 0's 50 kohm input resistor carries
   +6.5 / -2.9 uA while G slews and moves VCX by +5.9 / -2.7 mV. Row 1's XS
   follows by +4.7 / -2.5 mV, and the disturbance dies out before any sample
   window: at the sample instants VCX is 12 uV off, and row 0's gain reads
   1.07953 against 1.07946 with VCX held stiff (gain deck at tt). Idle rows
   draw under 0.06 uA from VCX. Row 1 is held in auto-zero in that deck, so
   its own output was not sampled.

Column source bus (column_crosstalk, at most 0.1 %FS/V)
   The row waiting on PRE shares the read column's source bus and foot, so
   its current raises the read pixel's source. With the first cut's bus (a
   0.2 kohm poly estimate) and 20 um foot the read moved by -0.465, -0.581
   and -0.394 %FS per volt of the neighbour's swing at tt, ss_cold and ff_hot
   (bench crosstalk, commit 7340243, whole slice at reltol 1e-3), and
   -0.4658 % at tt on the parent of this change (same deck). The model's
   frame record put the rows read with a neighbour on PRE 1.07 % lower in
   gain (commit f8d1eaf).

   1. Bus on metal 4 (res_generic_m4, 6 um wide and 1000 um long, 7.70, 6.88
      and 7.72 ohm at tt, ss_cold and ff_hot), with 0.1 pF at each end from
      6000 um2 over field, 2 mm of edge and the metal-3 row-bus crossings
      (about 0.17 pF), and the foot's ground switch as six 20 um fingers
      (6.26, 6.09 and 6.99 ohm with its gate at VDD). The source to ground,
      with the column's other readout devices, is 13.8, 12.8 and 14.7 ohm at
      20 uA. The bench, now on row 0's chain at reltol 3e-4 with a 10 ns
      step, gives -0.0249, -0.0284 and -0.0291 %FS/V (sim crosstalk), and a
      development copy with M5 as two fingers (m=2 on M5, the replica and the
      native loads of both buses) gives -0.0538, -0.0552 and -0.0590 %FS/V.
      The row is met at every corner in both cases.

   The wider foot has six times the gate charge, which its buffer draws
   from the filtered gate level's 2 pF. A development deck of the gate
   supply, the four foot buffers, both CONV buffers and both columns, with
   20 uA on the newly selected column, switched the feet from column 0 to
   column 1 in the sequencer's break-before-make order. The foot gate
   follows the gate level within 1 % in 2.4, 3.0 and 2.1 ns at tt, ss_cold
   and ff_hot, and the column is within 4.4 uV of its final level 650 ns
   after the edge, when the first PRE of the column opens. The gate level
   itself droops by 139, 104 and 187 mV (46, 30 and 81 mV with the 20 um
   foot) and is still 46, 40 and 35 mV low at the first reset sample of the
   column, 1.3 us after the edge, against 14, 15 and 6 mV at its signal
   sample. The CONV gates share that level, so the first row read after a
   column change takes its two samples at CONV gate levels some 30 mV
   apart. Through the CONV gate's entry at G (0.009 V/V at 1 MHz, bench
   supply) that is about 0.3 mV at G, the same on every column, so a row
   offset. The readout bench, which switches columns, was not run on this
   design.

   In the model's frame record (the steps of ``make frame``, card and 30
   gain samples at tt as development runs) the rows read with a neighbour on
   PRE now come out 0.076 % lower in gain, against 1.07 % before. The card's
   column resistance is 13.79 ohm at tt (198 ohm before).

   The lower column resistance raises the gain (full scale 0.99822 V at tt on
   the model card, against 0.98915 V in the CI run of 8c0278c) and moves
   other figures a little. At tt the linearity residual is 0.0333 %FS
   (0.0255 %FS in that CI run), the row settles in 334.98 ns (333.0 ns) and
   the gain spread over 30 samples is 0.5555 % (0.5591 %), all met (sim
   linearity, sim settle and sim gain, single runs at tt). The other
   corners, and the readout, psrr, noise, stress and model benches, were
   not run on this design.

   2. With M5 as two fingers (section 12) the crosstalk bench gave 0.060,
      0.064 and 0.064 %FS/V (sim crosstalk), but the frame record put the
      rows read with a neighbour on PRE 0.149 % lower in gain (``make
      frame``), above the 0.1 % aimed at. The bus went to 10 um of metal 4
      (about 4.5 ohm, 0.11 pF at each end) and the foot to twelve 20 um
      fingers: 0.037 and 0.031 %FS/V at ss_cold and ff_hot (sim
      crosstalk), and 0.084 % in the frame record (``make frame`` at commit 7e935fa).
      The CI figures are in datasheet section 7.

   The feet run from a filtered level of their own since the second change
   (section 12), so their gate charge no longer moves the CONV gates.

5 Drawn conveyor and row mux
============================

One klayout.db script (layout/safrix_core.py, ``make layout``) draws both
cells. The conveyor is 402.9 um by 36.7 um and the row mux 17.2 um by 8.7 um.
The input pair and the mirror are common-centroid with end dummies, the
mirror cascodes are interdigitated ABBAABBA, the standing-current sinks sit on
either side of their reference with dummies, and every poly resistor is a
res_high_po serpentine with a grounded dummy at each end of its bank. XS runs
between ground tracks under a metal-3 ground cover. Both cells pass the kit's
KLayout deck, Magic's full rules and LVS (signoff/conveyor.toml).

The attempts below are on the extracted conveyor entered through its drawn
row mux (bench conveyor_rin, X ripple in dB below the supply at 1 MHz and Z
ripple in nA/mV, at 5 uA and at the dark current).

1. First drawn cut, resistor segments up to 8.7 um, XCFF 1.58 um and XCAN
   4 um: input resistance 1.19, 1.00 and 1.67 ohm at tt, ss_cold and ff_hot,
   X ripple 50.5 dB and Z ripple 0.30 nA/mV at tt. The conveyor loop kept 73.0,
   80.4 and 65.2 degrees.
2. XCFF swept on the extracted netlist at tt: X ripple 2.70, 2.99, 3.75 and
   5.53 mV/V for 1.0, 1.58, 2.2 and 3.0 um plates and 2.65 mV/V without it,
   because the drawing already couples about 4.5 fF from VDD and 7 fF from
   bias nodes that follow VDD into o1. XCFF is removed. Resistor segments were
   lengthened to at most 16.5 um, because each segment adds a contact head of
   about 0.69 kohm, and XCAN was retuned to 7 um.
3. Ground shield tracks in the routing channel (o1, cz and gate apart from X,
   m2d apart from the VDD group, PMOS bias apart from IBIAS and the NMOS bias),
   and the gates of XMP3C, XMC and the mirror cascodes joined on local
   interconnect with one riser: X ripple from 50.9 / 50.8, 51.6 / 48.0 and
   49.4 / 49.5 dB to 54.2 / 53.9, 53.4 / 48.5 and 52.8 / 53.1 dB at tt, ss_cold
   and ff_hot. XCAN retuned to 6.2 um gives a Z ripple of 0.076 / 0.056,
   0.091 / 0.077 and 0.084 / 0.123 nA/mV, and the loop keeps 70.6, 78.8 and
   62.8 degrees (stability bench). No single XCAN serves 5 uA and the dark
   current at once.

4. The PMOS bias reference (XMNT with XRNT and XRPA) moved between the
   input-pair well and the PMOS well, and the PMOS row reordered (XMP3C, XMP3,
   XMPB, XMPT, XMPC), so pcas runs 27 um instead of 295 and pb 35 um instead
   of 322, with the pb gates joined on local interconnect: X ripple 57.5 /
   56.6, 54.5 / 48.7 and 56.6 / 56.9 dB. XCAN swept from 6.2 to 6.6 um and
   kept at 6.5 um, which gives the lowest worst case: Z ripple 0.084 / 0.050,
   0.116 / 0.058 and 0.075 / 0.117 nA/mV. Input resistance 1.20, 1.01 and
   1.68 ohm, loop margin 70.1, 78.3 and 62.3 degrees.
5. XCC's plates swapped (o1 on top): X ripple 52.2 / 51.2 dB at tt, about
   5 dB worse, because o1 as the bottom plate picked up a useful coupling from
   the tracks below it. Not kept.

The schematic without XCFF gives 54.1 / 53.0 dB at tt (63.5 / 61.0 dB with
it), so the drawing is now better than the schematic at tt. At ss_cold and
the dark current the X ripple is limited by the circuit: with every extracted
coupling removed it is 46.2 dB there. The largest coupling left is pb to
ground (7.9 fF). Couplings were found by removing one extracted capacitor at
a time in a copy of the extracted deck. Extracted poly resistors read 2 to
5 % above their schematic values (one contact head a segment), which LVS
accepts because it compares the merged lengths.

6 Range crossings
=================

Each block's shortest bench was run once at the crossings that the
specification's ranges allow, with the conveyor and row mux extracted. The
crossings are ss at 1.62 V and -40 C (ss_cold), ff at 1.62 V and 85 C with
VDDH at 2.97 V (ff_lowv), ss_cold with R and C low (ss_rclow), and ff_hot
with R and C high (ff_rchigh). The runs use the configuration that
scripts/crossings.sh writes (build/crossings/crossings.toml), one bench and
corner at a time, at commit ccf2462, and the slice's settle bench was run
there too. The results are given in the next table.

=========================  ==========  ==========  ==========  ==========
Figure                     ss_cold     ff_lowv     ss_rclow    ff_rchigh
=========================  ==========  ==========  ==========  ==========
Conveyor input (ohm)       1.50        2.46        1.23        2.58
Conveyor Z ripple (nA/mV)  0.163       0.072       0.023       0.142
CONV switch (ohm)          374         365         374         245
Column foot (ohm)          3.06        3.90        3.06        3.50
FD reset level (V)         1.672       1.672       1.671       1.672
RST high (V)               3.51        3.32        3.51        3.33
M5 margin at the bottom    0.052       0.216       0.052       0.216
OTA gain, dark (dB)        64.6        60.1        64.6        62.3
Replica offset (mV)        0.52        1.36        0.52        1.39
Conveyor loop (deg)        90.4        79.8        74.0        86.9
Replica loop (deg)         63.0        68.5        60.8        70.3
DDS loop (deg)             89.7        89.7        89.7        89.7
CMFB loop (deg)            88.6        88.5        88.4        88.6
DDS residual (%)           0.057       0.006       0.005       0.010
DDS plate settling (ns)    379         329         315         347
Row read settling (ns)     302         331         290         343
=========================  ==========  ==========  ==========  ==========

Every block works at every crossing, and every loop keeps its margin, the
replica loop with least at ss_rclow. On the design before the read-noise
changes the slice's row read settled in 418 ns at ff_lowv and 449 ns at
ff_rchigh. With two M5 fingers and the replica's Miller capacitor at 1.6 pF
it settled in 434 and 457 ns there, and at 1.25 pF (section 12) the row is
met at every crossing. The DDS block bench's plate settling is timed from
the start of its access, not from PRE opening, and its G step starts from
zero current, so it reads longer than the slice's row.

7 Device stress
===============

The stress bench runs the slice from power-up through the initial reset and
the first column read of both rows, in which every control switches, and
prints the largest voltage across any terminal pair of every 1.8 V and 5 V
device (scripts/stress.py reads ngspice's expanded listing and the run). Each
pair's record also carries the time of its peak and both node voltages
there, and the report lists the largest pair of the twelve most stressed
devices of each class. The figures below are from the schematic, with the
conveyor and row mux extracted (capacitance only), at ff_hot and reltol 1e-4.

Before any change the 1.8 V devices saw 2.087 V against 1.98 V, and 170 of
them more than 1.98 V (development run /work/exp/st/base_ff). The next table
gives the nodes behind the largest pairs. Every one is a CMOS output kicked
past its rail through the gate-drain capacitance of its own driver when the
driver's input switches, and the pair is that node against the other rail.

===============================  ===========================  ========  ========
Node                             Pair                         Peak (V)  At (us)
===============================  ===========================  ========  ========
scb, row mux                     XIN drain to ground          2.087     7.65
SAMPB, DDS core                  XNO1 drain to ground         2.040     9.80
PRD and PSD, DDS core            XIR3, XIS3 drain to ground   2.034     8.35
PAZD, DDS core                   XIA3 drain to ground         2.029     9.00
PAZB, OTA                        XMI1 drain to ground         2.022     4.25
scb, row mux                     XIP drain to VDD             2.016     10.40
PRD, PSD and SAMPB, DDS core     PMOS drain to VQ             2.013     7.80
DDS clock buffer outputs         output pfet drain to VDD     1.997     7.10
every buffer output              output nfet drain to ground  1.990     6.95
every input inverter             drain to ground              1.983     1.20
===============================  ===========================  ========  ========

Three design attempts were made, each run by ``signoff sim`` on the stress
bench at ff_hot. Their results are given in the next table, with the largest
pair inside the DDS core that is not the gate of a core input (those gates
sit on the clock buffers' outputs), on the row mux's scb node, and on any
1.8 V device of the slice.

=======  ======================================  ========  ========  ========  ==========
Attempt  Change                                  DDS core  scb       Slice     Run
=======  ======================================  ========  ========  ========  ==========
none     design before the attempts              2.040     2.087     2.087     base_ff
1        50 fF MIM load on each of the core's    1.931     2.087     2.087     a1_ff
         eight clock nodes and the OTA's PAZB,
         VQ held 2 % below VDD by a bleed
2        1, and 35 fF NMOS and PMOS gate         1.931     2.015     2.015     a2_ff
         capacitors on scb, drawn
3        2, with the scb capacitors at 70 fF     1.930     2.002     2.002     a3_ff
=======  ======================================  ========  ========  ========  ==========

The runs are development runs in /work/exp/st. Attempt 3 is kept. The bleed
(XRB, 780 um of res_xhigh_po) sets VQ 40 mV below VDD at ff_hot and 34 mV at
tt, and the loads keep every core output within about 10 mV of its rails.
The core's own pairs reach 1.930 V in the run, in which VQ has not yet
settled (1.916 V at 9 us), and an estimated 1.95 V with VQ at its final
1.94 V. The OTA's PAZ inverter runs from VDDS, and with its load its output
still passes the rails by 5 to 9 mV (1.989 V). The 5 V figure moved
from 4.234 to 4.150 V, because the loaded SAMP and SAMPB edges kick the level
shifter's latch less far below ground. The drawn row mux with its load
capacitors is 27.5 by 8.7 um and passes DRC, LVS and the extracted
input-resistance bench (``signoff run signoff/conveyor.toml``, 1.678 ohm at
ff_hot). The scb overshoot fell from 107 to 35 and 22 mV while the gate
capacitor on each rail grew from none to about 35 and 70 fF, less than the
gate-drain kick alone predicts, and the rest of it was not traced.

The kept design was checked on the rows that the DDS core's drivers and the
row mux's changeover can move, in development runs /work/exp/st/final_*
(readout at tt and ss_cold, psrr at tt, settle at ff_hot). The results are
given in the next table, against the CI run of 8c0278c. At ff_hot the stress bench gave 2.0021 and 4.1495 V at
reltol 1e-4 and 2.0025 and 4.1527 V at 1e-5 (run a3_ff_reltol1e-5, a copy of
the tree whose stress deck differs only in reltol), so both figures are
converged (section 11).

=========================  ========  ==========  ==========
Row                        Corner    Before      Attempt 3
=========================  ========  ==========  ==========
function (%FS)             tt        0.1395      0.1325
function (%FS)             ss_cold   0.1565      0.1540
power (mW)                 tt        0.9592      0.9623
psrr (dB)                  tt        69.19       72.15
psrr_vddh (dB)             tt        40.53       40.47
settling (ns)              ff_hot    353.6       354.1
=========================  ========  ==========  ==========

The row stays missed at 2.002 V. Every 1.8 V stage that runs from a pin
supply sets a floor for this figure: an output held at 1.98 V by its pfet
already puts 1.98 V across its nfet, and any edge at the stage's input
drives the output past the rail by a nonzero amount, however small. After
attempt 3, 148 devices still exceed 1.98 V. Ten of them are on scb. The
others are stages that run from a pin supply, or devices whose gate sits on
the output of one: the 1.8 V control buffers' outputs reach 1.990 V, the
OTA's PAZ inverter 1.989 V, and the first inverters of the buffers, boosts,
level shifters and the other rows' drivers 1.983 V, on the sequencer's 2 ns
edges through 1 kohm. The row can therefore only be met by running every 1.8 V
logic stage of the slice from a level some tens of mV below the pin supply,
as the DDS core now is, which is a change to the slice's supply architecture
and lowers every gate drive at 1.62 V. It has not been made.

With the readout's truncation tolerance (7), the same check read 3.6 V on
the inner node of the DDS sample gate's series PMOS, which floats while PR
rises. A bench of that gate alone at ff_hot shows the node at 0.38 V at its
lowest with a 50 ps step, at 0.40 V with the tolerance at 1 and the usual
step, and at -1.7 V with the tolerance at 7, so the jump is numerical. The
stress bench therefore runs with the tolerance at 1.

8 Model, sequencer and flow
===========================

The real-number model (rtl/safrix_slice_model.sv) is driven by the
sequencer's own control word. Pixels change state only at control edges: a
photodiode integrates its photocurrent on 15 fF while its transfer gate is
off, RST writes the column's VRST level into FD and into any photodiode whose
gate is open, and a transfer shares the charge of the photodiode and FD. The
buses, conveyors and DDS stages move in 2 ns steps. M5 follows the triode law
with a mobility term, beta (VGS - VT - VDS/2) VDS / (1 + theta (VGS - VT)),
with its source on the column bus (the foot and wire resistance times the
currents of the read row and the row on PRE) and its drain at XS less the
unsensed row-bus drop. The conveyor gives Z = standing error + gain X +
curve X^2, the replica inverts the same law with its own fit and its drain at XS plus the
amplifier's offset, G settles with one time constant, and the DDS output is
gain (G at PR - G at PS) + offset.

Every parameter comes from block runs that the command bench makes at its
corner through the netlist signoff gives it, so the conveyor and row mux are
extracted there too: M5 alone swept in FD at two drain levels, the row mux and
conveyor swept in row current, the two buses at 5 uA, and the DDS stage fed a
staircase of Z currents (replica law and time constant) and then read pairs
(DDS gain and offset). The bench ``model`` then runs the transistor slice over
the linearity bench's FD sweep and the model over the same FD pairs in Icarus,
and prints the largest output difference in % of the output span.
``model_card`` makes the fits and the model alone, for the card and the
project's full-scale row.

The first model took the conveyor as a straight line, Z = gain X + standing
error, fitted up to 9.2 uA. It agreed within 0.140, 0.135 and 0.401 %FS at
tt, ss_cold and ff_hot (CI run of a3c3d41), and at ff_hot the difference was
a bow over the sweep, the model 4.0 mV low at mid swing. The model was most
sensitive there to the conveyor's gain (0.70 % with the gain set to 1). The
conveyor's fit residual showed why: its copy gain is not constant but rises
with current, by 1.31 % from zero to 10 uA at ff_hot, 0.34 % at tt and
0.03 % at ss_cold, and the slice reaches 10.7 uA at the top of the swing at
ff_hot, beyond the fitted range. The conveyor's notes give Z equal to X. The
card now takes a quadratic term over a sweep to 13.2 uA, and the agreement is
given in the next table (CI run of f8d1eaf).

=========  ==========  ===========
Corner     Line        Quadratic
=========  ==========  ===========
tt         0.140 %FS   0.082 %FS
ss_cold    0.135 %FS   0.151 %FS
ff_hot     0.401 %FS   0.270 %FS
=========  ==========  ===========

What remains at ff_hot was not traced further. A fit of M5 at the lower
drain level alone moved the first model's figure by 0.06 %, and the column
resistance is the next largest sensitivity.

While building the model, the FD probe read 1.807 V at the reset sample at
tt, against the 1.7 V of VRH that the read sequence writes. A run of the
linearity deck's first 7 us shows why: FD falls to 1.642 V as RST releases
(58 mV of charge injection from M0), then rises 0.165 V as its row bus goes
from ground to 0.4 V, through the gate capacitance of M5 (0.42 of the bus
step). The reads see FD at that raised level, and the linearity and model
benches take FD as probed, so neither figure is affected. The same run traced
the output peaks that the linearity bench shows in its second settling pair
at ss_cold: those pairs start at 1 us, before the conveyor has started and
while the filtered CONV gate level is still rising, so the row bus falls to
ground with CONV on (0.03 V at 1.5 us at tt) and recovers by 3.4 us. The
measured pairs start at 6 us.

The self-checking sequencer bench (benches/safrix_sequencer_tb.sv) runs the
sequencer with the model through one frame. It checks every rule of the read
sequence (one-hot row mux apart from the one-tick PRE/CONV overlap, one-tick
breaks into and out of GND and between the feet, TX only on the selected
column, the sample windows after settling and PAZ low through each signal
sample, the read order and done) and reads a pattern of 16 photocurrents
through the model, each read against a straight line through its row within
2 % of full scale. It found the idle word's foot fault of section 2. The
reset test (benches/safrix_sequencer_reset_tb.sv) checks every output bit
for x or z after reset, with the clock running and with it stopped.

The flow script (scripts/flow.sh, flow/) takes the sequencer through the
stock OpenROAD flow on sky130_fd_sc_hd with CORNERS = slow fast, the 5 %
derate in the SDC and a 0.1 ns hold margin, because the SDC that the flow
writes between steps drops the derates. It then times the routed design at
each corner alone, with only that corner's Liberty loaded.

9 Supply rejection in the read order
====================================

The psrr bench now reads its dark pairs in the sequencer's order: one RST
before the reset read, the dark photodiode's TX pulse (300 ns) between the
reset read and the signal read, and RST with TX for 200 ns after the signal
read. The spacing, the 10 mV tone and the eight phases are as before. The
transient runs twice in one deck with the tone's sign flipped, and
scripts/psrr.py takes half the pair-by-pair difference of the two runs,
fitted as a sine, as the tone part, and prints the fitted sine of the shared
part beside it. The same deck with the tone on VDDH instead (the at-run of
the row psrr_vddh) prints the rejection from VDDH. The 1.8 V pins of the
slice enter by block group (section 2 of the datasheet), so ``make
psrr-split CORNER=C`` (scripts/psrr_split.py) can put the tone on one group
at a time, every other pin on a clean source at the same level.

Bench floor
   The two runs do not share time steps. At the default relative tolerance
   (1e-3) their step-to-step error did not cancel: at ff_hot, with the
   conveyors on the rail and the DDS core on its quiet level, the tone part
   read 237 uV for a 10 mV tone and 822 uV for 20 mV (runs in build/floor,
   development copies of the deck differing only in the tone), so it did not
   scale with the tone. At a relative tolerance of 1e-4 the same 10 mV run
   reads 2.2 uV, and the run time barely changes. The deck therefore runs at
   1e-4 and prints the output against the -0.5 V dark level, which gives
   echo's six digits 0.1 uV of resolution. With the tone doubled to 20 mV at
   1e-4 the tone part reads 17.7 uV against 2.1 uV at 10 mV (ff_hot, same
   copies), so it still does not scale: the bench's floor at 1e-4 is of the
   order of 20 uV, well under the 158 uV that 36 dB allows and the 50 uV of
   the stretch. A real entry does scale there: the VDDH tone part at ff_hot
   reads 1027.5 uV for 20 mV against 521.8 uV for 10 mV.

   Every transient split of this project before this bench, and the split
   that set the plan's changes, was made at the default tolerance. The same
   bench at the default tolerance and ff_hot, before any mend, gave the
   following split (``make psrr-split`` on the design of commit 7c3e04e with
   the new bench and the pins split by group; the shifters, row mux and gate
   groups ran after the conveyors had moved to the rail, which none of them
   touches).

   ================================  ==============  ===========
   Tone on                           Tone part (uV)  Shared (uV)
   ================================  ==============  ===========
   every 1.8 V pin                   983             52
   conveyors                         747             26
   RST and TX drivers                1442            52
   DDS stages and their buffers      134             34
   level shifters                    under 1         (none)
   row muxes and their buffers       870             54
   gate level and feet               110             152
   ================================  ==============  ===========

   The whole figure at this tolerance did not scale with the tone, so these
   figures say more about the tolerance than about the circuit. The driver entry of the plan
   (1213 uV) belongs with them: on a trace bench of one pixel, its RST and
   TX drivers and lines, stepped at 0.1 ns, the drivers' VDD entry is 16.8,
   30.8 and 12.1 uV at tt, ss_cold and ff_hot.

Conveyor rail
   The conveyors take their supply from safrix_rail, a regulator on VDDH
   referenced to VREG (1.2 V from the bench through 1 kohm): a native NMOS
   follower (40/2 um) as the pass device with its drain on VDDH, a one-stage
   error amplifier with a native input pair and PMOS loads on VDDH, 5 pF on
   the pass gate for the dominant pole, a divider of six 100 kohm units for
   1.5 x VREG, and 39 pF of MIM on the output. Its bias comes from VREG, so it
   needs no start-up circuit, and it has no 1.8 V device. The figures below
   are from benches rail and rail_startup, with both drawn conveyors and their
   row muxes (extracted) as the load (sim rail, sim rail_startup).

   ====================================  ========  =========  ========
   Figure                                tt        ss_cold    ff_hot
   ====================================  ========  =========  ========
   Rail, conveyors idle (V)              1.7988    1.7979     1.7997
   Quiescent current (uA)                10.4      9.5        11.6
   Loop margin, worst of 3 loads (deg)   72.9      73.6       72.1
   Crossover (MHz)                       0.76      0.81       0.78
   Rejection from VDDH at 1 MHz (dB)     46.4      43.7       45.8
   Step on a read of both rows (mV)      36.6      30.1       40.9
   X moved by that step (mV)             0.57      0.47       0.66
   Start-up, VDD first (us)              3.27      3.92       2.64
   Start-up, VDDH first (us)             2.10      2.47       1.81
   ====================================  ========  =========  ========

   The X node settles in 168 ns after the read step against 192 ns with the
   rows on a held supply (tt), so the rail does not slow the handover.
   Tried before the kept sizes (tt): a 20 um pass device with 3.2 pF and a
   2 uA tail gave a 65 mV read step; 1.6 pF on the gate with a 40 um pass
   device gave 56 degrees. On the slice at ff_hot, with the tone on VDDH at
   the default tolerance, the rail alone gave 3.8 uV at the output and every
   other VDDH pin 1413 uV (development copies of the slice with the rail's
   VDDH on its own pin).

RST and TX drivers
   The trace bench shows the path. A tone on the driver's VDD moves the
   delay of every falling edge by 21.6 ps per 10 mV at tt (16.7 ps of it in
   the input inverter, whose trip point and output rise follow VDD), while
   the fall time moves by 1 ps or less and the boosted level by 0.6 uV. On
   that trace bench the photodiode was left near 1.54 V against 1.70 V on
   FD, and the charge moved followed the pulse width (7 uV at FD per mV).
   The trace bench did not hold the read order, and the slice does not show
   this (below).

   1. The input inverter on a filtered copy of VDD inside the driver (two
      sections of 400 kohm and 2 pF): the trace bench's VDD entry fell to
      0.72, 0.49 and 0.52 uV at tt, ss_cold and ff_hot, with levels, timing
      and start-up in either supply order unchanged on that bench. In the
      whole slice at the tightened tolerance the transient stopped with
      "timestep too small" at node pd111 about 1.3 to 2 us after power-up,
      at tt and ff_hot. Not kept: the drivers' VDD entry is already inside
      its 40 uV share on the slice (below).

   The same trace bench gives the drivers' VDDH entry as 454, 385 and
   443 uV at tt, ss_cold and ff_hot for a 10 mV tone, and the boosted TX
   level follows VDDH at 0.96 V/V.

   The cause was first put on a transfer still running as TX falls. That is
   wrong for the slice. In the read order at tt the photodiode and FD are
   equal at the end of the TX pulse (1.7599 V each), so the transfer is
   complete. FD falls 198 mV as TX falls and, in a dark read, ends 79 mV
   below its level before TX. With VDDH 10 mV higher (DC) the boosted TX
   level rises 10 mV and that end level falls 0.54 mV (0.054 V/V). The VDDH
   entry is the charge of the TX falling edge (channel charge and overlap)
   into FD, which follows the boosted level. The RST edge comes before both
   samples and cancels. Section 10 gives the mend.

DDS stage
   A trace bench of the DDS stage alone, fed by a stand-in conveyor, put the
   stage's VDD entry almost wholly in the core's clock drivers (66.9, 59.8
   and 82.2 uV at tt, ss_cold and ff_hot), whose high level sets the charge
   that the reference-side and auto-zero switches inject, with PR and PS half
   a tone period apart. The OTA gave 2.5, 23.0 and 2.3 uV and the PAZ, PR and
   PS buffers under 1.3 uV.

   1. Every 1.8 V driver of safrix_ddscore, and the wells of the auto-zero
      PMOS switches, on VQ, VDD through 110 kohm and 10 pF inside the cell:
      the stage's entry fell to 10.2, 7.0 and 14.4 uV (core alone) at tt,
      ss_cold and ff_hot. VQ droops 2.7, 1.9 and 7.6 mV over a read, and the
      DDS block bench settles its first read after power-up in 226, 378 and
      323 ns. Kept. The OTA's entry at ss_cold (21 uV) was not traced
      further.

Split after the mends
   At the tightened tolerance the whole 1.8 V tone part is 27.4, 25.7 and
   2.1 uV at tt, ss_cold and ff_hot (CI run of f401b80), which is 51.3, 51.8
   and 73.7 dB, so the psrr row and its 46 dB stretch are met at every
   corner, and every figure lies at or near the bench's floor. The split by
   group on this design was started at every corner (``make psrr-split``)
   but only the DDS group at ff_hot finished, at 19.7 uV with a shared part
   of 42.3 uV, before the runs were stopped to free the machine for the CI
   run. The split at tt and ss_cold, and of the other groups at ff_hot, has
   not been run on this design.

   The rejection from VDDH is 26.7, 27.5 and 25.6 dB (464, 422 and 522 uV)
   at tt, ss_cold and ff_hot (sim psrr, the at-run of psrr_vddh), and it
   scales with the tone. On the slice at ff_hot the rail's VDDH pin alone
   gave 3.8 uV of it, so it enters through the drivers' boosted level, as the
   trace bench shows. Section 10 gives the mend.

Gain spread after the change
   The gain bench over the same 30 seeds at tt gave 0.718 % (sigma over
   mean; CI run of f401b80, read from its sample logs because the run was
   stopped before its verdict), against 0.607 % before. The rail and the DDS
   core's quiet level add devices, and every added device moves the mismatch
   draw of those after it in each sample, so the samples are new draws. With
   30 samples the spread itself is known to about 13 %, so the rise is within
   what a new draw can give, but the draw and the design have not been
   separated. Section 11 shows that most of the rise was the simulator's
   error at the default tolerance. Converged, the same design gives 0.558 %,
   and the row is met again.

10 Driver rail
==============

The RST and TX drivers (safrix_boost) take every supply they had on VDDH
from safrix_drvrail, a regulator on VDDH referenced to VREG. The boosted
level is 1.3 to 1.4 times the rail, so it no longer follows VDDH, and the TX
falling edge no longer carries a VDDH tone into FD. The rail and
safrix_rstload, which stands for the RST drivers and lines of the array's
other 48 rows, come after every other device of the slice, so that every
block above them keeps its mismatch draw. The rail is the slice's last
instance, and the other rows' load is placed by the benches (benches/slice.inc)
on the slice's VDRV pin.

Design
   The pass device is a 5 V PMOS (60/0.5 um, source on VDDH). A native
   follower cannot serve, because from VDDH at 2.97 V it reaches only about
   2.3 V. The error amplifier has a native input pair on a tail of twelve
   times the reference current and short PMOS loads on VDDH, so its gain
   stays low and its pole above the crossover. A native follower with a sink
   of five times the reference drives the pass gate.
   The output capacitor (310 pF of MIM) is the loop's dominant pole and
   holds the all-rows RST edge to a droop of about 0.1 V, which the loop
   returns within the 200 ns pulse. A divider of four 100 kohm units sets
   the rail at twice VREG, and VREG reaches the pair through 100 kohm and
   2 pF, because it is shared with the conveyor rail. The bias comes from
   VREG, so the cell needs no start-up circuit.

Level
   At ss_cold RST must pass VRH (1.7 V) hard through M0, whose threshold is
   near 1.35 V with its source at 1.7 V, so the boosted RST level must be at
   least about 3.15 V, or 2.25 V of rail at 1.4 times. At most the rail can
   be VDDH at 2.97 V less 0.2 V of pass overdrive, 0.2 V of saturation
   margin and the 10 mV tone, 2.56 V. The row drvrail_level holds the idle
   rail between 2.3 and 2.55 V.

Other rows
   safrix_rstload is the safrix_boost circuit with every device 48 times
   (1 pF of bootstrap capacitor a row) and 0.6 pF of RST line a row, driven
   by RST0. Its input inverters run from VDDB like the drivers'. It belongs
   to the rest of the array, so in the benches its rail and VDDB currents
   pass their own meters, and the slice's power leaves them out (below).

The block figures are given in the next table (``signoff sim
signoff/safrix.toml drvrail drvrail_reset drvrail_startup reset --corner C``,
schematic, runs in build/rail_block_C).

==========================================  ========  =========  ========
Figure                                      tt        ss_cold    ff_hot
==========================================  ========  =========  ========
Rail, drivers idle (V)                      2.4408    2.4304     2.4630
Quiescent current from VDDH (uA)            35.2      32.6       39.0
VDDH less pass gate (V)                     0.92      1.11       0.74
Loop margin, worst of 0, 50, 150 uA (deg)   71.0      65.2       76.1
Crossover at 0 and 150 uA (MHz)             0.71, 10  1.04, 12   0.19, 8.7
Rejection from VDDH at 1 MHz, worst (dB)    38.5      39.7       36.3
Droop on the all-rows RST edge (mV)         113       105        127
Droop left at the end of the pulse (mV)     0.57      0.48       -1.74
Boosted RST at the end of the pulse (V)     3.297     3.465      3.141
Boosted TX (V)                              3.264     3.448      3.104
FD short of VRH after RST (mV)              0.022     0.030      0.030
Photodiode against FD after TX (mV)         0.007     0.005      0.004
Start-up, VDD first (us)                    1.34      1.50       1.28
Start-up, VDDH first (us)                   0.27      0.31       0.27
VDDH charge of an all-rows RST pulse (pC)   185       208        163
==========================================  ========  =========  ========

At the fast and hot crossing with both supplies low (ff_hot devices,
VDD 1.62 V, VDDH 2.97 V) the rail sits at 2.446 V with 75.5 degrees of
margin, FD is reset to within 0.032 mV of VRH and the transfer ends within
0.004 mV (runs in build/rail_cross_fflow_a and build/rail_cross_fflow_b).
FD is reset from about 0.65 V below VRH in the reset figure. With VDDH up
and VDD still off, the drivers' inputs are undefined and the RST lines rise
to 1.6 to 1.8 V (bench drvrail_startup, VDDH first). That resets FD before
the sequencer's own initial reset and is harmless. The drivers on VDDH
before the rail were not run in this order.

FD window
   The RST step, the TX pedestal and the top of FD's swing (the dark level
   after TX) from bench drvrail_reset are given in the next table, with M5's
   threshold from bench reset. The margin is the bottom of a 1.0 V swing less
   that threshold and the 0.4 V of VDS that M5 needs to stay in triode.

   =======================================  ========  =========  ========
   Figure                                   tt        ss_cold    ff_hot
   =======================================  ========  =========  ========
   RST step below VRH (mV)                  52.4      51.5       53.1
   TX pedestal (mV)                         32.8      38.6       28.8
   Dark FD, top of the swing (V)            1.614     1.609      1.617
   Bottom of a 1.0 V swing (V)              0.614     0.609      0.617
   M5 threshold (V)                         0.134     0.219      0.056
   Triode margin at the bottom (V)          0.080     -0.010     0.161
   =======================================  ========  =========  ========

   The lower TX level halves the pedestal that the drivers on VDDH gave
   (79 mV at tt on the slice), but at ss_cold the bottom of the swing still
   sits 10 mV inside M5's saturation edge. The figures are from one super
   pixel with its own lines, not from the slice.

Rejection from VDDH
   The rail is the first attempt at the row psrr_vddh, and it meets the
   project's 36 dB at every corner. The whole slice with the earlier psrr
   deck (eight phases, ``signoff sim signoff/safrix.toml psrr --corner C
   --at on_vdd=0 --at on_vddh=1``, development runs in build/rail_psrrh1_C)
   gave the first three lines of the next table. The CI run of 8c0278c, with
   the deck of section 11, gives the last.

   =========================================  ========  =========  ========
   Figure                                     tt        ss_cold    ff_hot
   =========================================  ========  =========  ========
   VDDH tone part, 10 mV tone (uV)            93.0      76.2       130.0
   Rejection from VDDH (dB)                   40.6      42.4       37.7
   Shared part (uV)                           19.3      28.4       41.3
   Rejection from VDDH, CI (dB)               40.53     42.02      38.16
   =========================================  ========  =========  ========

   The rail passes 36 to 40 dB of a VDDH tone, the boosted TX level follows
   the rail at about 1.4 V/V, and FD follows the boosted level at
   0.054 V/V, so the drivers' share is estimated at about 10 uV. The rest
   (up to 130 uV at ff_hot) enters through the other VDDH blocks and was not
   split. With a 1 ns maximum step in the stress bench (at 2 ns its run
   stopped on a time reversal in the co-simulation) and reltol 1e-4, the
   largest voltage on a 5 V device at ff_hot is 4.234 V against 4.71 V
   before, and on a 1.8 V device 2.087 V (CI run of 8c0278c).

Power
   The sequencer pulses every row's RST twice in each access (the FD reset
   and the photodiode reset), about 17 times in the readout run, and each
   pulse of the other 48 rows draws 185 pC from VDDH at tt, which is
   0.25 mW. With that load counted, the readout bench at tt gave 1.211 mW
   (development run build/rail_readout_tt), against the 1.1 mW limit. That
   charge belongs to the rest of the array, as the other rows' bus currents
   do, and the array's 50 rows share it. The benches therefore feed the
   load through meters (benches/slice.inc), and the readout bench prints it
   as other_rows_mw beside the slice's power. The CI run of 8c0278c gives
   0.959 mW for the slice and 0.252 mW for the other rows' drivers at tt.
   The slice's figure is 0.113 mW above the 0.846 mW before the rail, which
   is the rail's own 35 uA from VDDH.

11 Converged benches and run budget
===================================

Two runs of one held switched-capacitor output at the default relative
tolerance (1e-3) can differ by hundreds of microvolts, and the error is a
sporadic step in some runs, not a smooth trend. Every transient bench that
carries a row therefore runs at a setting shown converged on that row's own
figure. Once, outside CI and with the decks as cut for the run budget, the
figure at each corner where the row is judged was taken at the bench's
setting and again with the relative tolerance ten times tighter. The two must
differ by less than a tenth of the distance to the limit or 1 % of the
limit, whichever is larger, and a row whose two figures fall on either side
of its limit counts as missed. The tighter runs were made with ``signoff
sim`` in copies of the tree whose decks differ only in reltol, with longer
run limits in their configuration (development runs, not committed).

Settings
   The benches run with the settings in the next table. A maximum step is
   set in every transient (rail_startup's 2 ns print step sets its cap).
   The decks that run the sequencer in Icarus hold it at 1 ns (startup at
   2 ns), because a longer step lets ngspice reject a time point that the
   digital side has already passed, and the bridge reports a time reversal,
   which voids the run. At 2 ns the readout deck at reltol 1e-4 logged such
   reversals and stopped with "timestep too small" at 18.2 us at tt (and at
   22.8 us at ss_cold on the design before the driver rail), and the settle
   deck at 1e-4 logged one to three of them at each corner. At 1 ns neither
   deck logs one at either tolerance, and the startup deck logs none at
   2 ns. The model's DDS block fit (a transient
   of the DDS stage alone) keeps the default tolerance with a 1 ns step.

   ===============================  ================  =========  =================
   Bench                            Tolerances        Max step   Slice
   ===============================  ================  =========  =================
   readout, settle                  1e-3              1 ns       whole
   startup                          1e-3              2 ns       whole
   stress                           1e-4, trtol 1     1 ns       whole
   psrr                             1e-6, trtol 30    10 ns      row 0's chain
   gain                             3e-4              10 ns      row 0's chain
   linearity, model's sweep         3e-4              10 ns      row 0's chain
   crosstalk                        3e-4              10 ns      row 0's chain
   model's DDS block fit            1e-3              1 ns       block
   rail, rail_startup               1e-3              2 ns       block
   drvrail, drvrail_startup         1e-4              10 ns      block
   drvrail_reset                    1e-4              5 ns       block
   ===============================  ================  =========  =================

Row 0's chain
   The gain and linearity benches, and the model's transistor sweep, read
   row 0 alone. They include build/cells/safrix_slice_row0.spice, which
   scripts/slice_row0.py makes from the slice at build time: row 1's
   conveyor, DDS stage and DDS buffers are replaced by the loads they
   present (20 uA on the conveyor rail, X held at VCX, the bias pins and
   the outputs terminated). Row 1's bus, row load and row mux stay. Every
   row-0 device comes before the replaced group, so each mismatch sample
   keeps its draws. On the design before the driver rail, the gain of 16
   samples at 3e-4 agreed with the whole slice within 0.016 %, and the
   spread over them was 0.5738 % against 0.5743 %. A sample of row 0 alone
   costs about 60 % of the whole slice. The crosstalk bench reads row 0's
   chain as well, because the row that waits on PRE needs only its pixel,
   bus, row load and row mux. The psrr bench reads row 0's chain too,
   which row 1, idle in that deck, does not move by more than 0.6 dB (see
   "Supply rejection" below).

Cuts for the budget
   The psrr deck reads four tone phases, 90 degrees apart, after two
   settling pairs (20.2 us a run, against eight phases and 33 us). The
   linearity deck writes eleven FD levels 0.1 V apart (33.5 us, against 21
   levels and 60 us), and the model compares its sweep with every second of
   them (21 us). The gain deck has one settling pair before the dark pair
   (8.6 us, against 11.1 us). Over ten samples its gains agreed with two
   settling pairs within 0.037 % (a development run against a .ci/run on a
   clean clone of commit a9adf4e), which is the bench's own scatter at that
   tolerance.

Run budget
   The next table gives the run minutes of each bench in the CI run of
   ccf2462 (from the file times of each run folder; signoff runs one
   ngspice thread a run, eight runs at a time), with each deck's simulated
   time and the part of it before the first read that a row measures. That
   part is power-up, the rails' start-up and the settling pairs that the
   held outputs need; start-up and stress measure from power-up. The whole
   run took 175.5 CPU minutes (user and system time of ``.ci/run``) and
   30.7 minutes of wall time on 8 cores. The rows of the table sum to
   186.8 minutes; the rest is the unit tests, the conveyor's sign-off
   and the planted faults. The CI run of 8c0278c, on the design with one M5
   finger and 0.55 pF SC capacitors, took 121.5 CPU minutes; the psrr runs
   cost most of the rise. A CI run of a9adf4e on another, busier machine,
   with the psrr deck at 1e-4, took 257 CPU minutes, so the same decks can
   cost several times more on a slower or shared host. The longest run here
   is 15.7 minutes, against the 20-minute limit of each bench.

   ==================  ======  ============  ============  =========  =========
   Bench               Runs    Sim a run     Before read   Minutes    Longest
   ==================  ======  ============  ============  =========  =========
   psrr                6       2 x 20.2 us   7.5 us        81.6       15.7
   readout             3       45 us         6.9 us        34.1       11.7
   gain                30      8.6 us        3.5 us        19.1       0.8
   settle              3       15.1 us       6.9 us        13.2       4.6
   linearity           3       33.5 us       6.0 us        8.3        2.8
   stress              1       11.5 us       none          6.9        6.9
   model               3       21 us         6.0 us        5.3        2.0
   crosstalk           3       20.2 us       4.2 us        4.1        1.6
   startup             3       6.85 us       none          4.0        1.3
   conveyor_rin        3       dc            -             2.3        1.0
   flow                1       -             -             2.2        2.2
   rail                3       10 us         -             1.5        0.5
   model_card          3       block fits    -             1.3        0.5
   rail_startup        3       2 x 14 us     none          1.2        0.4
   stability           3       ac            -             1.2        0.5
   noise               3       noise         -             0.2        0.1
   drvrail_reset       3       7.2 us        -             0.1        0.0
   drvrail_startup     3       2 x 10 us     none          0.1        0.0
   sequencer           1       Icarus        -             0.0        0.0
   drvrail             3       10 us         -             0.0        0.0
   ==================  ======  ============  ============  =========  =========

Tolerance check
   The next table gives each row's figure at the bench's setting, from the
   CI run of 8c0278c (the design with one M5 finger, before section 12),
   and with the relative tolerance ten times tighter
   (development runs on the same decks and design as that run), and the
   threshold between them. The column_crosstalk rows come from
   development runs at 3e-4 and 3e-5 on the design with the metal-4 column
   bus (section 4). The gain spread was compared over all 30
   samples, which moved by 0.071 % at most between the two settings. The
   tighter model and full-scale runs tighten the DDS block fit (to 1e-4) as
   well as the sweep (to 3e-5). The stability rows (ac), conveyor_rin (dc)
   and read_noise (noise) have no transient.

   ==========================  ========  ==========  ==========  =========  ==========
   Row                         Corner    Setting     Tighter     Threshold  Verdict
   ==========================  ========  ==========  ==========  =========  ==========
   function                    tt        0.1395      0.1329      0.1861     converged
   function                    ss_cold   0.1565      0.1565      0.1844     converged
   function                    ff_hot    0.1291      0.1312      0.1871     converged
   power                       tt        0.9592      0.9592      0.0141     converged
   linearity                   tt        0.0255      0.0268      0.0975     converged
   linearity                   ss_cold   0.0902      0.0870      0.0910     converged
   linearity                   ff_hot    0.0523      0.0513      0.0948     converged
   settling                    tt        333.0       332.9       6.7        converged
   settling                    ss_cold   336.4       335.6       6.4        converged
   settling                    ff_hot    353.6       353.9       4.6        converged
   gain_spread (%)             tt        0.5591      0.5595      0.0141     converged
   model                       tt        0.0654      0.0726      0.0935     converged
   model                       ss_cold   0.1219      0.1531      0.0878     converged
   model                       ff_hot    0.2016      0.2117      0.0798     converged
   full_scale                  tt        0.98915     0.98962     0.00900    converged
   full_scale                  ss_cold   0.98689     0.98684     0.00900    converged
   full_scale                  ff_hot    0.99241     0.99364     0.00924    converged
   startup                     tt        2.260       2.260       1.774      converged
   startup                     ss_cold   3.058       3.058       1.694      converged
   startup                     ff_hot    1.904       1.903       1.810      converged
   stress_1v8                  ff_hot    2.0871      2.0911      0.0198     converged
   stress_5v                   ff_hot    4.2337      4.2340      0.1266     converged
   psrr                        tt        69.19       68.95       3.32       converged
   psrr                        ss_cold   58.48       58.31       2.25       converged
   psrr                        ff_hot    63.17       63.00       2.72       converged
   psrr_vddh                   tt        40.53       40.49       0.45       converged
   psrr_vddh                   ss_cold   42.02       42.02       0.60       converged
   psrr_vddh                   ff_hot    38.16       38.13       0.36       converged
   rail_level                  tt        1.7988      1.7988      0.0170     converged
   rail_level                  ss_cold   1.7979      1.7979      0.0170     converged
   rail_level                  ff_hot    1.7997      1.7997      0.0170     converged
   rail_startup_vdd_first      tt        3.270       3.270       0.273      converged
   rail_startup_vdd_first      ss_cold   3.922       3.922       0.208      converged
   rail_startup_vdd_first      ff_hot    2.645       2.645       0.336      converged
   rail_startup_vddh_first     tt        2.096       2.096       0.390      converged
   rail_startup_vddh_first     ss_cold   2.470       2.470       0.353      converged
   rail_startup_vddh_first     ff_hot    1.815       1.815       0.419      converged
   rail_load_step              tt        0.570       0.569       0.143      converged
   rail_load_step              ss_cold   0.471       0.471       0.153      converged
   rail_load_step              ff_hot    0.664       0.665       0.134      converged
   drvrail_level               tt        2.4408      2.4408      0.0230     converged
   drvrail_level               ss_cold   2.4304      2.4304      0.0230     converged
   drvrail_level               ff_hot    2.4630      2.4630      0.0230     converged
   drvrail_startup_vdd_first   tt        1.341       1.341       0.066      converged
   drvrail_startup_vdd_first   ss_cold   1.501       1.501       0.050      converged
   drvrail_startup_vdd_first   ff_hot    1.283       1.283       0.072      converged
   drvrail_startup_vddh_first  tt        0.272       0.272       0.173      converged
   drvrail_startup_vddh_first  ss_cold   0.309       0.309       0.169      converged
   drvrail_startup_vddh_first  ff_hot    0.268       0.268       0.173      converged
   drvrail_reset               tt        0.0215      0.0229      0.0978     converged
   drvrail_reset               ss_cold   0.0297      0.0142      0.0970     converged
   drvrail_reset               ff_hot    0.0301      0.0298      0.0970     converged
   drvrail_transfer            tt        0.007       0.006       0.099      converged
   drvrail_transfer            ss_cold   0.005       0.004       0.100      converged
   drvrail_transfer            ff_hot    0.004       0.004       0.100      converged
   column_crosstalk            tt        0.0249      0.0256      0.0075     converged
   column_crosstalk            ss_cold   0.0284      0.0263      0.0072     converged
   column_crosstalk            ff_hot    0.0291      0.0297      0.0071     converged
   ==========================  ========  ==========  ==========  =========  ==========

   The stress rows were taken again after the attempts of section 7, on
   the design that keeps attempt 3 (development runs): stress_1v8 reads
   2.0021 V at 1e-4 and 2.0025 V at 1e-5 (threshold 0.0198 V, both missed),
   and stress_5v 4.1495 and 4.1527 V (threshold 0.1350 V). Both are
   converged. The function, power, psrr and settling rows were run again
   at the bench's setting alone and at the corners given in section 7, and
   no other row of the table was run again on that design.

Tolerance check on the design with two readout fingers
   The decks and their settings did not change with section 12, but the
   design under them did, so the check was repeated on commit ccf2462 with
   the same tighter copies of the decks, one run at a time beside the CI
   runs, as far as the time allowed. The next table gives the rows that were
   run again, against the CI run of ccf2462.

   ==========================  ========  ==========  ==========  =========  ==========
   Row                         Corner    Setting     Tighter     Threshold  Verdict
   ==========================  ========  ==========  ==========  =========  ==========
   settling                    ff_hot    257.4       257.2       14.3       converged
   ==========================  ========  ==========  ==========  =========  ==========

   Only the settle row at ff_hot finished before the final CI run. The
   other corners of settling, and function, power, linearity,
   gain_spread, model, full_scale, startup, both stress rows, both psrr
   rows, column_crosstalk, the conveyor rail's and the driver rail's
   rows were not run again at the tighter setting on this design, so
   their last check is the table above, on the design with one finger.
   These rows are listed in signoff/pending (tolerance_recheck) until
   the check is repeated.

Supply rejection
   Both psrr rows come from one bench, which runs the tone twice with its
   sign flipped and takes half the read-by-read difference. The two runs
   take their own time steps, and what their steps do not share reads as a
   tone part. The whole slice gave the next figures (dB) at four
   tolerances: 1e-4 from the CI run of 137b2c6, the rest from development
   runs.

   ==================  =========  ========  ========  ========  ========
   Row                 Corner     1e-4      1e-5      1e-6      1e-7
   ==================  =========  ========  ========  ========  ========
   psrr                tt         50.23     65.02     69.19     68.95
   psrr                ss_cold    50.36     57.65     58.48     58.31
   psrr                ff_hot     53.04     65.60     63.17     63.00
   psrr_vddh           tt         40.48     40.38     40.53     40.49
   psrr_vddh           ss_cold    45.07     41.89     42.02     42.02
   psrr_vddh           ff_hot     38.00     38.19     38.16     38.13
   ==================  =========  ========  ========  ========  ========

   At 1e-4 and 1e-5 the 1.8 V figure moves by more than the threshold
   against the next setting (4.2 dB at tt between 1e-5 and 1e-6, against
   2.9 dB), and at 1e-4 so does the VDDH figure at ss_cold (3.2 dB against
   0.9 dB). From 1e-6 to 1e-7 every figure moves by 0.25 dB or less, so the
   bench runs at 1e-6, at about three times the cost of a run at 1e-4.

   The earlier notes of this section put a 3 dB difference in the VDDH
   figure at ss_cold between row 0's chain (41.99 dB) and the whole slice
   (45.07 dB) down to the slice, and moved the psrr bench back to the whole
   slice. Both were taken at 1e-4, and the whole slice's figure was the one
   not converged: at 1e-5 and 1e-6 it reads 41.89 and 42.02 dB, and row 0's
   chain read 42.21 dB at 1e-5.

   On the design with the plate preset (section 13) the whole slice at
   1e-6 costs more than the budget allows, and the bench reads row 0's
   chain at 1e-6 with trtol 30. The next table gives the figures (dB) of
   the whole slice at 1e-6 (CI run of ebb585c), of row 0's chain at 1e-6
   with the default trtol and with trtol 30, and of row 0's chain at 1e-7
   with trtol 30 (development runs of ``signoff sim`` on copies of the
   tree at ebb585c whose psrr deck differs in the include and the
   tolerances only).

   ==================  =========  ===========  ===========  ===========  ===========
   Row                 Corner     Whole 1e-6   Row 0 1e-6   Row 0 1e-6   Row 0 1e-7
                                               trtol 7      trtol 30     trtol 30
   ==================  =========  ===========  ===========  ===========  ===========
   psrr                tt         68.83        68.26        68.27        68.22
   psrr                ss_cold    59.43        59.29        59.08        59.26
   psrr                ff_hot     67.04        66.70        65.70        66.60
   psrr_vddh           tt         42.66        42.67        42.67        42.67
   psrr_vddh           ss_cold    42.94        42.99        43.00        42.95
   psrr_vddh           ff_hot     40.36        40.37        40.37        40.37
   ==================  =========  ===========  ===========  ===========  ===========

   Row 0's chain reads within 0.57 dB of the whole slice at the same
   setting, and the last two columns differ by 0.90 dB at most, against
   thresholds of 2.3 dB or more for psrr and 0.44 dB or more for psrr_vddh
   (0.05 dB at most there), so the setting is converged. The CI run of
   210aecb printed the figures of the trtol 30 column. At tt the deck
   (both signs, tone on the 1.8 V pins) took 639 CPU seconds with trtol 30
   against 839 with the default, and 404 with trtol 200, which read 64.30
   dB against 68.14 (development runs by ngspice alone, outside signoff,
   with more than one thread a run, so the seconds compare with each other
   only).

Co-simulated decks
   At 2 ns the readout deck at reltol 1e-4 stopped with "timestep too
   small" at the branch of the row mux's supply-tone source (18.2 us at
   tt), after time reversals in the Icarus bridge, so the function rows had
   no tighter run to compare. With the step held at 1 ns, the readout and
   settle decks log no reversal at either tolerance at any corner. At 1 ns
   and 1e-3 the readout gave 0.1395, 0.1565 and 0.1291 %FS and 0.9592 mW in
   a development run, the same as the CI run, against 0.1279, 0.1514 and
   0.1383 %FS at 2 ns (CI run of 137b2c6). The stress bench went to reltol
   1e-4, which costs about a minute more (3.9 against 2.9 minutes in the CI
   runs of 8c0278c and 137b2c6): at 1e-3 its 1.8 V figure was 2.060 V
   against 2.087 V at 1e-4 and 2.091 V at 1e-5.

12 Read noise with two readout fingers
======================================

On the drawn design the read noise was 0.9996, 0.6765 and 1.2795 mV at tt,
ss_cold and ff_hot (CI run of 8c0278c). A current noise at Z or at the
replica's drain reaches FD divided by the gm of M5, which the replica
matches, so two M5 fingers with the replica following halve its power
referred to FD. They also double the pixel current (about 21 uA at the top
of the swing), the replica loop's gain where its own gds does not dominate,
and FD's capacitance. Runs named "dev" below are the noise or settle deck
of a ``signoff sim`` run, copied and run again by ngspice with cells
changed (schematic conveyor unless named); runs named "sim" are ``signoff
sim signoff/safrix.toml BENCH --corner C`` on the committed tree, with the
conveyor and row mux extracted.

Runs that set the plan
   These runs came before the plan was reviewed (design review, section
   6), on the noise and settle decks at ff_hot (dev). Two fingers of M5,
   the replica and the bus-load devices gave 1.109 mV, because the replica
   loop's bandwidth rose with them. With the replica's Miller capacitor
   doubled as well the figure was 0.888 mV, and with the SC capacitors
   doubled too 0.766 mV, but the row then settled in 564, 593 and 584 ns at
   ff_hot, ss_cold and tt: the larger capacitor halved the slew of G.
   Doubling the SC capacitors alone gave 1.172 mV and left settling where
   it was.

Attempts after the review
   1. The review's fix (Z1): the Miller capacitor kept at 1.6 pF and the
      replica's input resistor halved to 25 kohm, which keeps gm R at
      every current, M5 and the replica as two instances each (Z5). With
      the SC capacitors at two times the figure was 1.068 mV at ff_hot and
      the row settled in 353 ns there (dev). Capacitors at three and four
      times gave 0.989 and 0.933 mV (dev), more than their kT/C terms
      account for, because the plate's RC filters G's wideband noise
      (review case Z4; RG at 6 kohm with the capacitors at two times gave
      1.036 mV). At four times (2.1 pF) the plate lagged G at the top of
      the swing at ss_cold (436 ns), and the 5 V plate switch at twice its
      width brought that to 366 ns (dev). With the conveyor extracted this
      gave 0.646, 0.384 and 0.972 mV (sim noise), but the row settled in
      489 ns at ff_hot (sim settle): its first access overshot by 10 mV
      and came back over about 200 ns, because the conveyor's mirror
      devices (L 6 um) sat at 0.26 V of VSD against about 0.5 V of
      overdrive at 21 uA and left saturation. Missed.
   2. The conveyor for the new current. The mirror devices go to L 3 um
      (saturated at 24 uA, half the gate area on the drain node). The
      regulating amplifier's noise at X reaches G through the replica's
      input resistor, which the sense-node reference does not cancel (at
      ff_hot its loads were 26 % of the sampled power, dev), so its tail goes
      from 4 to 8 uA with loads twice as wide, the Miller capacitor from
      0.58 to 1.16 pF and its resistor from 34 to 17 kohm (34 kohm with the
      8 uA tail lost its margin above 12 uA at ss_cold, down to -31 degrees
      in the stability bench). The drawing follows, and signoff/conveyor.toml
      gives SIGNOFF PASS. The figures were 0.629, 0.402 and 0.826 mV (sim
      noise), settling 341, 372 and 348 ns (sim settle) and the conveyor's
      phase margin 70.2, 78.7 and 63.6 degrees (sim stability). Met at
      every corner, with 17 % margin at ff_hot.
   3. The range crossings then missed the settle row (section 6): 434 ns
      with ff devices at VDD 1.62 V and 457 ns with R and C high, where G
      itself came back with a 70 ns tail. The replica's Miller capacitor
      went from 1.6 to 1.25 pF, which gave 348 and 358 ns there (dev) and
      0.878 mV of read noise at ff_hot (dev, 8 % more than with 1.6 pF). The replica
      loop keeps 67 degrees or more (dev stability). The changes after
      it, below, are for matching, the saturated pixel and the rail.

   The gain spread over the 30 mismatch samples at tt then read 0.692 %
   against 0.7 % (sim gain, in ``make frame``). A fit of the gains against
   the offsets gives -0.40 %/mV for the replica amplifier's offset (1.49 mV
   sigma), which accounts for 0.60 % of it, and 0.33 % for the rest. The
   replica amplifier's input pair went from 40 to 80 um2 a side (W 80 um,
   L 1 um), which gave 0.577 % (sim gain on a copy of the tree, 30
   samples), 0.898 mV of read noise at ff_hot and settling within 337 ns
   at the ff crossings (dev). A pair at L 2 um gave the same matching in
   development runs but settled in 429 ns at ss_cold. The wider pair left the
   replica loop 58.8 degrees at 2 to 4 uA (sim stability), so its zero
   resistor went from 9 to 12.6 kohm: 67.3, 62.5 and 67.2 degrees at tt,
   ss_cold and ff_hot and 60.2 degrees at ss_rclow (dev), against 65.4 to
   69.7 degrees with the Miller capacitor at 1.46 pF, which settled in
   402 ns at ff_rchigh (dev).

   Tried and dropped: the replica's input resistor returned to XS instead
   of VCX, so that the amplifier's noise at X no longer drives it, gave
   0.858 mV at ff_hot (25 kohm) and 0.865 mV (50 kohm) with the SC
   capacitors at two times, but the row settled in 580 and 486 ns (dev),
   because the resistor then carries the difference of IN and XS into the
   sense node while G slews, and the replica and conveyor loops couple. Amplifier
   loads at L 8 um left the input pair 0.11 V of drain headroom at ff_hot
   and gave 1.231 mV (dev).

Figures
   The read noise in the CI run of ccf2462 is given in the next table with
   its shares (sim noise, conveyor and row mux extracted). The noise bench
   reads FD's capacitance at the reset level on a copy of the pixel held as
   in the read, and the conversion gain follows from it.

   ==================================  ========  =========  ========
   Figure                              tt        ss_cold    ff_hot
   ==================================  ========  =========  ========
   Read noise (mV)                     0.6532    0.4124     0.8672
   Read noise (electrons)              80.2      50.8       106.0
   FD capacitance (fF)                 19.67     19.74      19.59
   Conversion gain (uV per electron)   8.15      8.11       8.18
   Sampled noise at the plate (uV)     452.1     280.0      606.4
   Conveyor share (%)                  47.2      44.1       51.3
   Replica share (%)                   28.1      25.7       28.5
   SC stage share (%)                  14.8      19.0       11.9
   Pixel share (%)                     8.1       8.2        7.1
   ==================================  ========  =========  ========

   The second finger adds about 9 fF to FD (10.5 fF before, 15.2 uV per
   electron at tt on a development copy of the same deck with one finger).
   In volts at FD the read noise falls by 32 % at ff_hot, but in electrons it
   rises, from 65.7, 44.8 and 83.4 e- with one finger (CI run of 8c0278c
   and the one-finger capacitance) to the figures above. The charge that a
   1.0 V FD swing holds doubles with the capacitance, so the ratio of that
   charge to the read noise rises by 3.4 dB at ff_hot.

Column feet on their own gate level
   The six-finger foot of section 4 pulled the shared gate level down by
   104 to 187 mV as it turned on, and the CONV gates share that level. The
   feet now have a filtered level of their own (a second safrix_gatesupply).
   In the readout at tt the CONV gate level at the two samples of every
   read now differs by 3.4 mV at most (first read after power-up) and by
   0.4 to 3.1 mV afterwards, against about 30 mV on a shared level (dev
   copy of the readout deck of the design before the replica's capacitor
   changed, with the gate levels saved).

13 Plate preset before the reset read
=====================================

The settle bench now starts settled: supplies, references and bias currents
hold their levels from time zero, the transient starts from the operating
point, and the sequencer is released at 1 us. Pixel (0, 0) is lit through
its transfer so that its FD reaches ground, and the reset read of column 1
on row 0 follows that read. Runs named "sim" below are ``signoff sim
signoff/safrix.toml settle`` on a committed tree, and runs named "dev" are
the same command on a development copy of the tree with the change named.
The conveyor and row mux are extracted in every run, and every run is at
the bench's setting (reltol 1e-3, 1 ns step) unless stated.

Fault
   On the design before the preset (sim settle on commit 6c4ddf2) the first
   reset read of each row settled in 425.4 and 428.1 ns at tt and in 424.1
   and 423.1 ns at ff_hot, and the reset read after the saturated pixel in
   376.9 and 364.4 ns. At ss_cold the first reads took 323.7 and 316.7 ns,
   because the start-up left the plate at 1.41 V there. Nothing set the
   plate before a reset read, so it held what the start-up or the last
   signal read and the auto-zero's return had left (0.35 V at tt and
   -0.28 V at ff_hot from a settled start, 0.62 V after the saturated
   pixel). The reset window opens 100 ns after PRE, while G is still
   slewing (1.2 V at tt), and the 2.1 pF plate pulled G down to about
   1.0 V. The replica amplifier wound
   up, drove G to 2.03 V against the 1.842 V it settles to, and the plate
   entered the 9 mV band only 425 ns after PRE opened. A plate already near
   G (1.52 V, in the reset read after an ordinary signal read) gave no
   overshoot and 250 ns.

Attempts
   1. The reset window opened two ticks before PRE opens, so that the plate
      rides G up from its idle level (sequencer change, dev, without the
      saturated pixel). G then slewed with the plate's load at about 8 V/us
      and still overshot to 2.02 V: 424.9 and 427.1 ns at tt, and 391.9 and
      393.1 ns for the later reset reads. Dropped.
   2. The plate preset to VDD through a 5 V PMOS (W 1 um, well on VDDH),
      enabled inside the DDS core by PAZ, not PR and not HOLD, where the
      latch HOLD is set by PR and cleared as PAZ falls (dev). The first
      reads took 280.2 and 273.6 ns at tt and 319.0 and 312.6 ns at
      ss_cold, and the read after the saturated pixel 257.1 and 277.6 ns.
      The ff_hot run had not finished after 14 CPU minutes: the pixel was
      then lit for its whole integration, and 7 us of a photodiode held at
      its clamp slowed the step. The light now stays on only through the
      transfer, and a bright part that stops at 0.2 V keeps the photodiode
      out of forward bias (2.6 minutes at ff_hot).
   3. The PMOS at W 2 um, so that the plate reaches VDD within 0.5 us at
      ss_cold (dev): 279.8 and 273.3 ns at tt, 319.1 and 312.6 ns at
      ss_cold, 269.1 and 265.1 ns at ff_hot, and after the saturated pixel
      257.0, 277.6 and 263.0 ns. This plan was reviewed (design review,
      section 7).
   4. The review's fix: the PMOS well on VDD instead of VDDH, and no MIM
      load on PSET and PSETB (dev). The first reads took 279.3 and 271.7 ns
      at tt, 319.2 and 312.6 ns at ss_cold and 267.9 and 264.9 ns at
      ff_hot, and the read after the saturated pixel 257.0, 276.7 and
      263.0 ns. Met, but the CI run of 406f5ea took 203.4 CPU minutes,
      over the budget of 200. The same psrr run at tt beside the design
      before the preset cost 1561 against 1374 CPU seconds, and the stress
      run 394 against 293 s: the level shifter's fast, kicked nodes (MA
      went to -0.58 V as PSET fell) forced short steps. In that run the
      column_crosstalk figure at ss_cold rose from 0.0344 to 0.0518 %FS/V,
      with the two quiet reads 0.32 mV apart against 0.05 mV before, and
      at reltol 3e-5 the same deck gave 0.0407, so the figure at the
      bench's 3e-4 was not converged.
   5. The level shifter replaced by a two-device gate driver: a 5 V NMOS
      pulls the switch's gate PG to ground while PSET is high, against a
      weak 5 V PMOS (0.42/20 um, gate at ground) that holds PG at VDDH
      otherwise (1.3 to 2.0 uA while the preset runs). Driving the switch
      from PSET's complement on VQ alone was tried first and dropped: with
      its gate only 0.26 V below a plate that sits above VDD, the switch
      leaks 0.41 nA at ff, 85 C and VDD 1.62 V (6 mV over the 32.5 us of a
      full array's hold), against 3.5 pA with the gate at VDDH (dev
      operating points of the switch alone). With the driver (dev), the
      first reads take 279.5 and 270.9 ns at tt, 319.5 and 313.2 ns at
      ss_cold and 268.0 and 265.0 ns at ff_hot, and the read after the
      saturated pixel 257.6, 276.8 and 263.7 ns. The psrr run at tt costs
      1398 CPU seconds and the stress run 309 s, the stress figures are
      2.0022 and 4.148 V, and column_crosstalk at ss_cold reads 0.0438
      %FS/V with the quiet reads 0.13 mV apart. Met, and kept.

Crossings and review cases
   The settle bench was run on attempt 5 at the range crossings of section
   6 and at the review's case of ss at VDD 1.62 V, VDDH 3.63 V and -40 C
   (dev, one run each). The worst reset read took 345.6 ns at ff_lowv,
   202.1 ns at ss_rclow, 364.5 ns at ff_rchigh and 216.5 ns at the review's
   case. At ff_lowv the preset level (1.62 V) sits 0.22 V below G's reset
   level, and the read still meets the row with 54 ns to spare. With 50 fF
   on PSET and PSETB (attempt 3) the 50 PAZ toggles of the initial reset
   took VQ down to 1.209 V at ss_cold, against 1.382 V before the preset,
   and VQ stood at 1.413 V when the first reset window opened, against
   1.495 V. On attempt 5 the figures are 1.370 and 1.490 V (dev runs with
   VQ saved).

Tolerance
   The settle row and the column_crosstalk row on attempt 5 at the
   bench's setting and ten times tighter (dev, the decks with only the
   tolerance changed) are given in the next table, with the threshold of
   section 11. Settling runs at reltol 1e-3 against 1e-4, crosstalk at
   3e-4 against 3e-5.

   ================  ==========  ===========  ===========  =========  ==========
   Row               Corner      Setting      Tighter      Threshold  Verdict
   ================  ==========  ===========  ===========  =========  ==========
   settling          tt          279.46       279.04       12.1       converged
   settling          ss_cold     319.49       319.39       8.1        converged
   settling          ff_hot      268.02       267.49       13.2       converged
   column_crosstalk  tt          0.0323       0.0309       0.0068     converged
   column_crosstalk  ss_cold     0.0438       0.0405       0.0056     converged
   column_crosstalk  ff_hot      0.0249       0.0322       0.0075     converged
   ================  ==========  ===========  ===========  =========  ==========

   The crosstalk figure at ff_hot moves by 0.0073 against a threshold of
   0.0075, so it is converged with little to spare.

   The signal read of the saturated pixel is printed as clipped_ns and not
   judged. G sits at the replica amplifier's floor there (about 50 mV at
   tt), so 0.5 % of the plate's value is under 0.3 mV and the plate creeps
   through that band for the whole window (631, 638 and 600 ns at tt,
   ss_cold and ff_hot). At tt it stays within 30 mV of its final value
   from 108 ns after the window opens, with or without the preset, which
   is off through a signal read.

Run budget
   The CI run of aaab11e, on a clean clone with the plate preset of
   attempt 5, took 191.2 CPU minutes (user and system time of ``.ci/run``)
   and 31.3 minutes of wall time on 8 cores, against 203.4 minutes for the
   CI run of 406f5ea (attempt 4). The readout deck ends at 43.3 us, 0.25 us
   after the sequencer's done, instead of 45 us.

   Fault: the CI run of ebb585c (the same benches) on another host failed
   the slice's spec check, and the part of its log that was kept does not
   name the item. The CI run of that commit here took 220.7 CPU minutes,
   over the budget of 200, and its longest run, psrr at ss_cold, took 18.4
   of the bench's 20 minutes (file times of the run folder); the six psrr
   runs took 99.5 minutes between them. A run that passes its limit fails
   its row, and a host a tenth slower puts that run past it. Fix: the psrr
   bench reads row 0's chain at reltol 1e-6 with trtol 30 (section 11,
   "Supply rejection"). Two other cuts of the psrr deck were tried at tt
   and dropped (development runs on row 0's chain):

   1. Both tone signs as two copies of the chain in one transient, so that
      they share their time steps. The 1.8 V figure read 55.14 dB at 1e-4
      and 66.74 dB at 1e-5, against 68.27 dB from two runs at 1e-6, and the
      run at 1e-5 took 798 CPU seconds against 839 for the two runs at 1e-6
      (ngspice alone, more than one thread a run). Shared steps do not
      remove the tone part that the tolerance leaves.
   2. A settled start (operating point, no uic) with one settling pair,
      16.95 us a run: 572 against 669 seconds a run at tt and 67.37 against
      68.26 dB. At ff_hot the operating point leaves the DDS stage's held
      charge far from its level, and the first two measured pairs read
      0.438 and 0.064 V against 0.013 V, which gave 16.3 dB.

   The CI run of 210aecb, on a clean clone, took 132.0 CPU minutes and 19.8
   minutes of wall time on 8 cores, and only its psrr figures differ from
   the CI run of ebb585c. The next table gives the run minutes of the larger
   benches in both runs, from the file times of each run folder, so they
   include the share of the cores that eight parallel runs leave each run.

   ==================  ======  ===================  ===================
   Bench               Runs    ebb585c (longest)    210aecb (longest)
   ==================  ======  ===================  ===================
   psrr                6       99.5 (18.4)          35.4 (6.4)
   readout             3       38.2 (13.0)          26.0 (8.9)
   gain                30      24.4 (1.1)           16.3 (1.0)
   settle              3       12.6 (4.3)           11.5 (4.0)
   stress              1       7.8 (7.8)            6.3 (6.3)
   linearity           3       7.4 (2.5)            7.1 (2.6)
   startup             3       4.8 (1.9)            4.3 (1.5)
   crosstalk           3       4.7 (1.8)            4.4 (1.7)
   ==================  ======  ===================  ===================

   The readout, gain and settle decks did not change between the two
   runs; their runs took longer in the run of ebb585c, whose psrr runs
   kept the cores busy for longer.
