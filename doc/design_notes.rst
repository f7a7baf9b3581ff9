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

ATTEMPTS
