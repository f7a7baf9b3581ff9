==============================
Safrix design review findings
==============================

1 Plan review
=============

The plan was broken by reading it against the specification, working concrete
cases through it by hand from the SKY130 model cards. Each finding changed the
plan, and no limit was eased. The table gives each failing case, its severity,
the fix, the test or run that covers it and the result so far, with the run
that made each figure.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 17 15

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R1
     - ss_cold, VDDH 2.97 V: M0 passes at most 1.5 V with a 3.3 V gate, while
       M5 needs VRH of at least 1.65 to 1.7 V to stay in triode at the bottom
       of the swing, so FD only soft-resets and M5 saturates.
     - serious
     - RST and TX come from safrix_boost at about 1.35 x VDDH. VRH is 1.7 V.
     - benches/reset.sp at the three corners, then linearity and readout at
       ss_cold.
     - Met on the schematic (bench reset): FD resets to 1.642, 1.646 and 1.638 V at tt, ss_cold and ff_hot; a second pulse moves it by under 0.13 mV; M5's margin at the bottom of the swing, from the measured reset level, is 109, 26 and 183 mV. Readout at ss_cold 0.18 %.
   * - R2
     - A bare M5 with W/L near 0.1 has 0.9 % (ss_cold) to 1.4 % (ff_hot)
       residual over the swing from mobility degradation.
     - serious
     - A native replica of M5 in the DDS converts the Z current, so the
       degradation cancels to first order.
     - benches/m5_sweep.sp (bench m5) at three corners; linearity bench.
     - Bare M5 (W/L 0.2): 1.01, 0.87 and 1.20 % (bench m5). With the replica: 0.28, 0.44 and 0.87 % (linearity), so the linearity row is met and its 0.7 % stretch is missed at ff_hot.
   * - R3
     - ff_hot: the 127 unselected M5 on the read row leak about 3 uA with
       its shot noise, and gm of M5 falls to 2.7 uA/V, so read noise reaches
       1.2 to 1.5 mV.
     - serious
     - Column feet hold unselected source buses at VCX. M5 is W/L 0.2
       (gm 6.2 uA/V at ff_hot).
     - noise bench prints the row load's share.
     - Row load share of the read noise 0.05 % at ff_hot (noise bench). A
       side run of the same bench at ff_hot with every foot at ground (the
       row load's sources on ground instead of VCS) gives a row load share of
       4.9 % and 1.395 mV against 1.359 mV, both on the noise bench of the
       first slice with the replica referenced to XS (schematic).
   * - R4
     - A 1 MHz tone appears in the DDS difference scaled by 2 sin(pi f dt),
       up to 2 at the worst phase.
     - serious
     - X and replica-drain ripple budgeted below 1/700 of the supply ripple.
     - psrr bench, eight tone phases, fitted sine amplitude.
     - Open: 29.3 dB at tt against 36 dB; listed in signoff/pending.
   * - R5
     - ss_cold: conversion gain rises 1.4 to 1.7 times and the output clips.
     - serious
     - Replica conversion sets the gain near 1 at every corner, and a charge
       step from VREF at the reset sample centres the output.
     - linearity and readout benches print the peaks of OUTP, OUTN and Z.
     - Met: OUTP and OUTN peak at 1.03 and 1.07 V at tt and 1.00 and 1.07 V at ss_cold over the readout; the DDS block bench keeps each side within 0.62 to 1.13 V.
   * - R6
     - A floating row bus between PRE and CONV droops 0.1 to 0.3 V.
     - serious
     - PRE and CONV overlap by one tick; only GND transitions break first.
     - settle bench, sequencer timing, row bus minimum through the overlap;
       sequencer bench, one overlap tick at every PRE-to-CONV change.
     - Met: settling 332, 346 and 351 ns at tt, ss_cold and ff_hot, with a 67 mV bus dip at tt (CI run of 8f9e2a3). The sequencer bench checks the overlap tick in every access, and the planted fault that drops it (sequencer_overlap) gives 32 failures.
   * - R7
     - ss_cold: 1.35 kohm of drain-side resistance adds 0.36 to 0.39 % of
       residual.
     - moderate
     - The conveyor senses XS on the bus side of the CONV switch.
     - linearity at ss_cold.
     - Met: linearity 0.44 % at ss_cold with XS sensing (first slice). On
       the changed design the linearity bench at ss_cold gives 0.094 %, and
       0.019 % with the ROW and COL bus resistors shorted, so the bus
       resistance left unsensed costs 0.075 % (sim linearity and a copy).
   * - R8
     - Gain is proportional to the VDS of M5, so the X offset is a gain
       error, 1 % for a 4 um2 input pair.
     - moderate
     - About 40 um2 per input device of the regulating amplifier.
     - gain bench, 30 mismatch samples through a super pixel, VX printed.
     - Open: 0.763 % over 30 samples (first cut), with 2.1 mV sigma of X offset; listed in signoff/pending.
   * - R9
     - tt, bottom of swing: the X pole sits at 5.5 to 7.5 MHz with 1 uA in
       the input device, so the loop has 51 to 56 degrees.
     - serious
     - A standing current of at least 3 uA in the input device, subtracted
       at Z.
     - stability bench swept over the input current at every corner.
     - Met: 68.7 to 88.9 degrees over 2 to 16 uA at the three corners (stability bench, with the real row mux and bus).
   * - R10
     - The frame-time claim relied on an overlap that the sequence forbids.
     - moderate
     - One access is 700 ns serial (400 ns settling, 250 ns sampling, one
       tick of hold).
     - Datasheet arithmetic, no bench.
     - Met by arithmetic: 14 ticks of 50 ns an access, so 512 column reads
       of 100 accesses take 36 ms, which is 28 frames per second.

2 Second review
===============

A second reading of the plan found three more cases. Each was run on the
shortest bench that shows it, and each that held is kept in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 17 15

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - S1
     - A row waiting on PRE leaves the conveyor's loop open, because the
       amplifier senses the bus through XS while X is disconnected. The
       amplifier rails, and CONV then connects a saturated amplifier.
     - serious
     - The row mux connects XS to X while SC is low and to the bus side of
       the CONV switch while SC is high, through two sense switches and an
       inverter inside safrix_rowmux, so the loop is always closed.
     - bench rowmux (the sense node on each side of the changeover); settle
       bench from the real GND-PRE-CONV sequence with the precharge 5 mV
       above and below VCX.
     - Fixed: the row mux bench shows XS on X while waiting and on the bus while reading. The settle bench runs both precharge offsets; its figure is open (signoff/pending).
   * - S2
     - The psrr bench can cancel its own tone: the DDS difference scales a
       tone by 2 sin(pi f T), which is zero for T = 2 us at 1 MHz, and four
       phases 90 degrees apart can all lie 45 degrees off the peak, reading
       0.71 of the amplitude.
     - serious
     - Samples 1.5 us apart (an odd multiple of 500 ns), eight tone phases,
       and the rejection from the sine amplitude fitted over the phases.
     - psrr bench; the script test of four phases 45 degrees off the peak.
     - Fixed in the bench and its script, with a test of four phases off the peak. The psrr row itself is open at 29.3 dB.
   * - S3
     - The conveyor's mirror and standing-current sinks give about 1.2 mV at
       FD with M5 at 3 uA/V, more than the whole read-noise limit.
     - serious
     - M5 is W/L 0.2, 6.2 uA/V at ff_hot; the noise bench prints each
       block's share.
     - noise bench at every corner.
     - Still open: 1.44 to 1.72 mV over the corners, with the conveyor 64 to 88 % of it; listed in signoff/pending.

The fixes of S1 and S3 are the ones the second reading proposed, and they
change blocks (the row mux's sense changeover, the size of M5) rather than
the plan's signal path. No further review of those block changes was run.

3 Review of the changes after the first slice
=============================================

The changes to the plan after the first slice (sense-node reference for the
replica, sampled path with one dominant pole, filtered gate level, replica
cascodes on a bias, metal-3 row bus, drawn core) were reviewed by reading,
with two small DC runs, against the specification and the plan. Each finding
changed the plan, and no limit was eased. The table gives each failing case,
the fix, the test or run that covers it and the result, with the run that made
each figure. Runs named "sim" are ``signoff sim signoff/safrix.toml BENCH``
with the conveyor and row mux extracted and the rest schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 17 15

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - V1
     - While a row waits, G collapses to about 0.1 V. A plate connected from
       CONV closing loses the reset sample in auto-zero, and with PAZ moved
       ahead the 1.65 V step drives OUTP past VDD.
     - serious
     - The replica loop's closed-loop bandwidth is the one slow pole, the
       plate sees G through a few-ns RC (RG 2 kohm) and is connected only in
       the window, which opens 100 ns after PRE opens and after PAZ falls.
     - settle bench at the plate at every corner; readout at every corner;
       noise bench at every corner.
     - Met: settling 332, 346 and 351 ns and readout pattern error 0.125,
       0.146 and 0.132 % at tt, ss_cold and ff_hot (CI run of d70f86b); output
       peak 1.10, 1.06 and 1.15 V on the settle bench (sim settle). At the
       two ff range crossings the row settles in 418 and 449 ns, which is
       listed in signoff/pending.
   * - V2
     - A 53 ns plate pole behind a 60 ns G pole settles the plate about
       480 ns after PRE opens, and a bench probing G would not show it.
     - serious
     - One dominant pole; the settle row is judged at the plate against its
       value when the window closes, from PRE opening.
     - settle bench at the plate at every corner.
     - Met, as V1 (sim settle). The DDS block bench settles the plate in 313
       to 339 ns at the reset level (bench dds).
   * - V3
     - The selected foot's gate on VDD adds 0.0014 V/V at G at ss_cold, and
       the entries then sum past the 0.0079 V/V that 36 dB allows.
     - moderate
     - The CONV gate and the selected foot's gate come from a filtered level
       (safrix_gatesupply).
     - psrr bench at every corner; the ac breakdown by entry (bench supply)
       in the design notes.
     - The foot entry falls from 0.00041 to 0.00076 V/V to under 2e-5 and the
       CONV gate entry from about 0.009 to under 0.0005 (sim supply). The
       psrr row is still open at 28.5, 39.6 and 22.5 dB (CI run of d70f86b):
       the drawn conveyor's own entry dominates. Listed in signoff/pending.
   * - V4
     - The noise arithmetic stops at G and leaves out the auto-zero kT/C on
       XP and XN and the CS_N side's kT/C.
     - moderate
     - The noise bench takes .noise across CS with the plate connected, and
       scripts/noise.py adds the plate, CS_N and auto-zero kT/C terms.
     - noise bench and its script at every corner, with the script's tests of
       each term (unequal capacitors, so a factor of 2 or a swapped term
       fails).
     - Counted: 147, 147 and 208 uV at ff_hot. Read noise 1.001, 0.676 and
       1.277 mV at tt, ss_cold and ff_hot (CI run of d70f86b), so the row is
       still open at tt and ff_hot and listed in signoff/pending.
   * - V5
     - A 0.55 kohm unsensed row bus gives a far-end pixel about 2.3 % less
       gain at the top of the swing than a near-end one.
     - moderate
     - The row bus is metal 3, 2 um wide, about 60 ohm end to end.
     - One linearity run at ff_hot with the pixel at the near and at the far
       end of the bus, in the design notes.
     - Met: 54.5 to 59.6 ohm over the corners. At ff_hot the gains are
       0.98915 (near) and 0.98903 (far), 0.012 % apart, with residuals of
       0.325 and 0.217 % (linearity bench and a copy with the pixel moved).

4 Review of the changes after the drawn core
============================================

The changes to the plan after the drawn core (the psrr bench in the read
order with the tone's sign flipped, the split by supply group, the conveyor
rail, the driver and DDS entries, the read-noise levers and per-row
calibration) were reviewed by reading, against the specification and the
plan, with no simulation. Each finding changed the plan, and no limit was
eased. W1 and W3 belong to the read-noise work and W4 to the calibration,
which follow, so their tests have not been run yet. Runs named "sim" are
``signoff sim signoff/safrix.toml BENCH`` with the conveyor and row mux
extracted and the rest schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 17 15

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - W1
     - Degenerating the Z mirror for noise multiplies its node's time
       constant by 1 + gm R, so at gm R near 3 the row settles in 0.7 to
       1.1 us, and the drop exceeds the rail's extra headroom at ss_cold.
     - serious
     - Degeneration near gm R = 1 with the mirror's gate area cut by the
       same factor; drop checked at ss_cold, top of swing, resistors high.
     - settle bench at every corner and at the ff crossing with R and C
       high; gain bench (30 samples).
     - Not run: belongs to the read-noise work.
   * - W2
     - The psrr bench reset FD before the signal read and never pulsed TX,
       so the driver entry it showed was one RST edge doubled, and the TX
       edge that reaches a real read was never exercised.
     - serious
     - The bench reads dark pairs in the read order with the tone's sign
       flipped between two runs, and the split is redone on it.
     - psrr bench at every corner; the 10 and 20 mV runs; the split by
       supply group (design notes, section 9).
     - Done. The 10 and 20 mV runs showed that the bench's figure at the
       default tolerance was mostly step-to-step error (237 and 822 uV at
       ff_hot), so the deck runs at a relative tolerance of 1e-4, where the
       tone part reads 2.1 and 17.7 uV, a floor of about 20 uV. In the read order the psrr row is met: 51.3, 51.8 and 73.7 dB at tt, ss_cold and ff_hot (CI run of f401b80), so the 46 dB stretch is met too. The rejection from VDDH, a row of the project's own, is 26.7, 27.5 and 25.6 dB and stays open.
   * - W3
     - The conveyor's sinks and loads sit under X at 0.4 V, which the rail
       does not raise, and a lower standing current leaves a saturated
       pixel's conveyor loop at 51 to 56 degrees.
     - serious
     - The 3 uA standing current stays; the noise budget combines the other
       levers.
     - noise bench at every corner; stability bench with a saturated pixel.
     - Not run: belongs to the read-noise work.
   * - W4
     - A trim that equalises the CAL gain puts the conveyor's X offset back
       into the read gain, so the rows leave calibration at 0.53 to 0.60 %.
     - serious
     - While CAL is read, the replica amplifier takes VCX as its reference.
     - calibration bench over the mismatch samples.
     - Not run: belongs to the calibration work.
   * - W5
     - The plan changed nothing in the DDS stage, whose 139 uV at ff_hot
       with the other groups at 50 uV in phase gives 34.5 dB.
     - serious
     - The DDS core's switch drivers run from a filtered level, and the
       OTA's entry is traced; each group is held to 40 uV.
     - psrr bench at every corner and the split by supply group.
     - The DDS core's clock drivers run from VQ inside the cell. On a trace
       bench of the stage alone its entry fell from 66.9, 59.8 and 82.2 uV
       to 10.2, 7.0 and 14.4 uV at tt, ss_cold and ff_hot. In the slice split
       at ff_hot the DDS group gives 19.7 uV, at the bench's floor; the split
       at tt and ss_cold was not run. The OTA's own entry at ss_cold (21 uV
       on the trace bench) was not traced, and is listed in signoff/pending.

5 Review of the supply-rejection changes and of the run budget
==============================================================

The slice with its conveyors on their own rail was reviewed from its CI run
(X1 to X5) and the plan for the next changes was broken by reading (Y1 to
Y6). The table gives each failing case, its severity, the fix, the test or
run that covers it and its result, with the run that made each figure.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 17 15

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - X1
     - The gain bench's 30 samples at tt at reltol 1e-3 and 1e-4: eight
       move up by more than 0.1 % and the spread falls from 0.730 to
       0.560 %. Every slice figure was taken at the default tolerance.
     - serious
     - Every transient bench with a row runs at a tolerance shown converged
       on that row (Y1).
     - Tolerance table, design notes section 11.
     - Done for every transient row at every judged corner (design notes,
       section 11). Every row passes the check at the settings of the CI
       run of 8c0278c. The psrr bench needed reltol 1e-6 (at 1e-4 and 1e-5
       its figures moved by more than the threshold), the readout and
       settle decks a 1 ns step (at 2 ns the tighter readout stopped), and
       the stress bench 1e-4.
   * - X2
     - gain_spread, met at 0.607 %, rose to 0.730 % with the rail and the
       quiet level and was listed in signoff/pending.
     - serious
     - The row leaves the list and is measured converged.
     - gain bench in CI, 30 samples.
     - 0.559 % over the 30 samples in the CI run of 8c0278c, met and absent
       from signoff/pending. The same seeds gave 0.5595 % at 3e-5, with
       no sample moving by more than 0.071 %.
   * - X3
     - The CI run took 424 CPU minutes, over 210 minutes on two cores.
     - serious
     - At most 200 CPU minutes and no run over 20 minutes, every row, corner
       and sample kept (Y2).
     - CPU table from the CI run, design notes section 11.
     - 121.5 CPU minutes and 20.8 minutes of wall time on 8 cores
       (CI run of 8c0278c), with every row, corner and sample kept. The
       longest run took 9.8 minutes.
   * - X4
     - The design notes put the VDDH entry on a transfer still running as
       TX falls. In the read order the transfer is complete, and 10 mV more
       VDDH lowers the dark FD by 0.54 mV through the TX falling edge.
     - serious
     - The drivers' boosted level comes from a driver rail regulated from
       VDDH (Y3, Y5). The design notes are corrected (section 9).
     - psrr_vddh at every corner; drvrail_transfer at every corner.
     - psrr_vddh 40.5, 42.0 and 38.2 dB at tt, ss_cold and ff_hot
       (CI run of 8c0278c), against 26.7, 27.5 and 25.6 dB with the drivers
       on VDDH, at the first attempt. The photodiode ends within 0.004 to
       0.007 mV of FD after TX at every corner.
   * - X5
     - The README's table showed psrr missed at 22.5 dB from a run before
       the rail, and the datasheet mixed three runs.
     - moderate
     - Both come from one complete CI run of the final commit, named.
     - README and datasheet section 10.
     - Both give the CI run of 8c0278c.
   * - Y1
     - A convergence check on one case picks a well-behaved sample seven
       times in eight, and a tenth of a negative margin is no threshold.
     - serious
     - The row's own figure over every sample at each judged corner, at the
       setting and at a tenth of its relative tolerance, within a tenth of
       the distance to the limit or 1 % of the limit. A straddle is a miss.
     - Tolerance table, design notes section 11.
     - Done. The table gives both figures and the threshold for every
       judged corner. The gain spread was compared over all 30 samples on
       the final design.
   * - Y2
     - With the tighter tolerance and 25-minute psrr runs the named levers
       leave the run near 300 CPU minutes.
     - serious
     - CPU table first, then the cuts: a maximum step where the bench allows
       one, four psrr phases, eleven linearity levels, row 0's chain alone
       for gain and linearity, one settling pair for gain, a shorter sweep
       for the model. The psrr bench went back to the whole slice.
     - CPU table from the CI run.
     - 121.5 CPU minutes in the CI run of 8c0278c (design notes,
       section 11, with the table by bench).
   * - Y3
     - Step 1 pulses every row's RST together. A driver rail sized on the
       slice's two RST lines collapses to about 1.1 V in the array.
     - serious
     - The rail in every slice bench carries safrix_rstload, the other 48
       rows' drivers, bootstrap capacitors and lines, switched with RST0.
     - drvrail_reset at every corner (FD reset on the all-rows edge).
     - FD reset within 0.022 to 0.030 mV of VRH on the all-rows edge;
       the rail droops 105 to 127 mV and returns within 2 mV by the end
       of the 200 ns pulse (drvrail_reset, CI run of 8c0278c).
   * - Y4
     - Twice the mirror's gate area for matching moves its pole from 49 to
       about 98 ns at ff_hot, and the row settles in about 600 ns.
     - serious
     - Matching only from degeneration and DDS capacitors, kept only once
       settle passes at the ff crossing with R and C high.
     - settle at every corner; gain spread.
     - Not needed: the converged spread meets the row without a resize, and
       no device was resized.
   * - Y5
     - A native follower from VDDH at 2.97 V reaches about 2.3 V, under
       what RST needs to pass VRH.
     - minor
     - 5 V PMOS pass device, the level window at ss_cold stated.
     - drvrail_level at every corner; psrr_vddh at ss_cold.
     - The rail sits at 2.430 to 2.463 V against its 2.3 to 2.55 V
       window, and psrr_vddh is 42.0 dB at ss_cold.
   * - Y6
     - After RST FD sits 59 mV below VRH and the TX pedestal is 79 mV, so a
       1.0 V swing ends near 0.56 V at ss_cold.
     - minor
     - The datasheet reports the RST step, the pedestal and FD's window at
       each corner.
     - linearity at every corner; drvrail_reset.
     - Datasheet section 6. The RST step is 51.5 to 53.1 mV and the
       pedestal 28.8 to 38.6 mV. At ss_cold the bottom of a full swing
       sits about 10 mV past M5's triode edge, and the linearity residual
       there is 0.090 %FS.

6 Review of the read-noise, crosstalk and device-stress changes
==============================================================

The plan for the read-noise work (two M5 fingers with the replica following,
the replica's compensation retuned for the doubled gm, larger SC capacitors,
a metal column return, the 1.8 V stress attempts and the crossings) was broken
by one reviewer who had no part in it and saw only the specification and the
plan. The reviewer ran small decks of its own on the kit (the native device's
gm, gds and capacitance at VDS 0.4 V, a replica loop with a behavioural
amplifier, two fingers on one source return, a 60-sample mismatch deck, the Z
mirror's operating points and the MIM units) and worked the rest by hand. The
table gives each failing case, its severity, the fix, the test or run that
covers it and its result, with the run that made each figure.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 17 15

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - Z1
     - Doubling the replica's Miller capacitor does not hold the loop's
       crossover at the top of the swing, where the replica's triode gds
       (12 to 20 uS) sits beside the 50 kohm and doubles with the fingers.
       The crossover falls from 3.95 to 2.89 MHz at ff and from 5.16 to
       3.45 MHz at ss, and the row settles in about 484 ns at ff_hot and
       503 ns at ss_cold.
     - serious
     - Keep the capacitor at 1.6 pF and halve the input resistor to
       25 kohm, which keeps gm R at every current.
     - replica stability over 2 to 24 uA; settle at every corner and at
       the crossings.
     - Done: 25 kohm with two instances, and the capacitor later cut to
       1.25 pF for the crossings (design notes, section 12). Replica loop
       margin 63.0 degrees at worst over 2 to 24 uA and settling
       280.0, 302.2, 257.4 ns (CI run of ccf2462).
   * - Z2
     - With the capacitor doubled the first stage slews at 7.5 V/us and the
       output stage at 7.5 V/us, against 15 and 12.7 V/us, so each volt of
       G step takes 54 ns longer against a 46 ns margin at ff_hot.
     - serious
     - As Z1. A faster output stage only if the crossings still miss.
     - settle at every corner and at the crossings.
     - The capacitor was not doubled, and at 1.25 pF the slew is faster
       than before. The ff crossings settle in 331 and 343 ns at ff_lowv and ff_rchigh (make
       crossings, section 6 of the design notes), so the output stage keeps
       its 40 uA.
   * - Z3
     - With two fingers a few tens of ohms of column return misses
       0.1 %FS/V. At ss with FD at 1.31 V (21 uA) the step is 1.08 %FS/V at
       200 ohm, 0.17 at 30 ohm and 0.089 at 16 ohm, so bus and foot need
       about 14 ohm. Metal 3 carries the row buses.
     - moderate
     - Bus and foot at about 12 ohm or less, the return on metal 4.
     - crosstalk at every corner in CI, converged.
     - Metal 4, 6 um wide (6.9 to 7.7 ohm), and a foot of six 20 um
       fingers (6.1 to 7.0 ohm), 12.8 to 14.7 ohm in all. column_crosstalk
       reads 0.0308, 0.0344, 0.0309 %FS/V (CI run of ccf2462), converged against 3e-5.
   * - Z4
     - The dev figures of the doubled SC capacitors fall further than their
       kT/C terms allow, so part of the gain is the plate's RC filtering
       wideband noise at G.
     - moderate
     - Find the cause before the mirror is redesigned, and count the plate's
       RC as a filter at every corner.
     - noise at every corner with the capacitors at two and four times.
     - Confirmed by the capacitor steps (1.068, 0.989 and 0.933 mV at
       two, three and four times, dev). The noise bench integrates across
       the plate, so its RC is in every corner's figure. The band split
       proposed was not run.
   * - Z5
     - The kit's native device draws one mismatch sample an instance, so
       m = 2 gives both fingers the same offset (0.39 % of current against
       0.28 % for two instances, 60 samples at tt).
     - minor
     - M5 and the replica as two instances each.
     - gain spread over 30 samples.
     - Done: XM5A and XM5B, XMRA and XMRB, each drawing its own
       mismatch. Gain spread 0.538 % over 30 samples at tt (CI run of
       ccf2462).
   * - Z6
     - The second finger adds 8.7 fF to FD at the reset level (3.1 fF at
       the bottom), so a photocurrent pattern sized for the old FD swings
       less than 1.0 V.
     - minor
     - Rescale the pattern, or judge over the real swing.
     - linearity and readout at every corner; FD capacitance in the noise
       bench.
     - The linearity bench writes FD through M0 from the VRST bus, so
       its 1.0 V swing does not depend on FD's capacitance, and the readout
       judges every read against the swing it made. FD's capacitance is
       19.7 fF at the reset level (noise bench), and the datasheet gives
       the conversion gain.

7 Review of the plate preset
============================

The plate preset of the DDS core was broken by one reviewer who saw only the
specification and the changed plan and ran small decks of its own on the kit.
Its three findings are given in one row of the next table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 17 15

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - P1
     - Preset PMOS well on VDDH leaves 0.13 V overdrive at ss, -40 C, VDDH 3.63 V, forward-biases if VDD leads. PSET loads sag VQ.
     - moderate
     - Well on VDD, PSET unloaded.
     - settle, corners and crossings
     - Met, 364.5 ns worst (dev).
