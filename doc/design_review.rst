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
     - RESULT_R1
   * - R2
     - A bare M5 with W/L near 0.1 has 0.9 % (ss_cold) to 1.4 % (ff_hot)
       residual over the swing from mobility degradation.
     - serious
     - A native replica of M5 in the DDS converts the Z current, so the
       degradation cancels to first order.
     - benches/m5_sweep.sp (bench m5) at three corners; linearity bench.
     - RESULT_R2
   * - R3
     - ff_hot: the 127 unselected M5 on the read row leak about 3 uA with
       its shot noise, and gm of M5 falls to 2.7 uA/V, so read noise reaches
       1.2 to 1.5 mV.
     - serious
     - Column feet hold unselected source buses at VCX. M5 is W/L 0.2
       (gm 6.2 uA/V at ff_hot).
     - noise bench prints the row load's share.
     - RESULT_R3
   * - R4
     - A 1 MHz tone appears in the DDS difference scaled by 2 sin(pi f dt),
       up to 2 at the worst phase.
     - serious
     - X and replica-drain ripple budgeted below 1/700 of the supply ripple.
     - psrr bench, eight tone phases, fitted sine amplitude.
     - RESULT_R4
   * - R5
     - ss_cold: conversion gain rises 1.4 to 1.7 times and the output clips.
     - serious
     - Replica conversion sets the gain near 1 at every corner, and a charge
       step from VREF at the reset sample centres the output.
     - linearity and readout benches print the peaks of OUTP, OUTN and Z.
     - RESULT_R5
   * - R6
     - A floating row bus between PRE and CONV droops 0.1 to 0.3 V.
     - serious
     - PRE and CONV overlap by one tick; only GND transitions break first.
     - settle bench, sequencer timing, row bus minimum through the overlap.
     - RESULT_R6
   * - R7
     - ss_cold: 1.35 kohm of drain-side resistance adds 0.36 to 0.39 % of
       residual.
     - moderate
     - The conveyor senses XS on the bus side of the CONV switch.
     - linearity at ss_cold.
     - RESULT_R7
   * - R8
     - Gain is proportional to the VDS of M5, so the X offset is a gain
       error, 1 % for a 4 um2 input pair.
     - moderate
     - About 40 um2 per input device of the regulating amplifier.
     - gain bench, 30 mismatch samples through a super pixel, VX printed.
     - RESULT_R8
   * - R9
     - tt, bottom of swing: the X pole sits at 5.5 to 7.5 MHz with 1 uA in
       the input device, so the loop has 51 to 56 degrees.
     - serious
     - A standing current of at least 3 uA in the input device, subtracted
       at Z.
     - stability bench swept over the input current at every corner.
     - RESULT_R9
   * - R10
     - The frame-time claim relied on an overlap that the sequence forbids.
     - moderate
     - One access is 700 ns serial (400 ns settling, 250 ns sampling, one
       tick of hold).
     - Datasheet arithmetic, no bench.
     - RESULT_R10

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
     - RESULT_S1
   * - S2
     - The psrr bench can cancel its own tone: the DDS difference scales a
       tone by 2 sin(pi f T), which is zero for T = 2 us at 1 MHz, and four
       phases 90 degrees apart can all lie 45 degrees off the peak, reading
       0.71 of the amplitude.
     - serious
     - Samples 1.5 us apart (an odd multiple of 500 ns), eight tone phases,
       and the rejection from the sine amplitude fitted over the phases.
     - psrr bench; the script test of four phases 45 degrees off the peak.
     - RESULT_S2
   * - S3
     - The conveyor's mirror and standing-current sinks give about 1.2 mV at
       FD with M5 at 3 uA/V, more than the whole read-noise limit.
     - serious
     - M5 is W/L 0.2, 6.2 uA/V at ff_hot; the noise bench prints each
       block's share.
     - noise bench at every corner.
     - RESULT_S3
