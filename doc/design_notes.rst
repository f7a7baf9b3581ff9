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

3 Rows not met and the attempts on them
=======================================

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
