=====================================
Safrix current-mode readout slice
=====================================

1 Design
========

Safrix reads a 1.5T current-mode pixel array on SKY130. Four photodiodes
share one floating diffusion (FD), one reset device M0 and one readout device
M5, with no select switch. M5 works in triode between the row drain bus, which
the row current conveyor holds at VCX = 0.4 V, and the column source bus,
which the column foot holds at ground, so its current is linear in FD. The
conveyor copies that current to its Z output, and the row's DDS stage turns it
back into a voltage with a native replica of M5 whose gate then follows FD.
A fully differential switched-capacitor stage takes the difference of a reset
sample and a signal sample.

The slice is two by two super pixels with two conveyors and two DDS stages.
The other 126 super pixels of each row and 48 rows of each column are lumped
bus loads with real native devices. The readout sequencer is synthesisable
SystemVerilog on a 20 MHz clock.

.. code-block:: text

   PD1..4 -TX- FD -- M5 (native, triode) -- ROW ---- row mux ---- conveyor X       Z
                |          |                 |      GND PRE CONV    (XS senses      |
              M0 reset    COL              row load                 the bus side)   |
                |          |             (126 SP)                                   v
   VRST -- column mux    foot: GND or VCX                 replica M5R (triode, drain at VCX)
          (VRH | GND)    col load (48 rows)                 gate G ~ FD --> SC DDS --> OUTP/OUTN
   RST, TX from bootstrapped drivers (about 1.35 x VDDH)

2 Supplies, references and device split
=======================================

The slice runs from two supplies, and every reference and bias comes from
outside. They are listed in the next table.

=========  ==============  ===========================================================
Name       Value           Use
=========  ==============  ===========================================================
VDD        1.8 V +-10 %    conveyors, OTAs, switches, buffers and logic
VDDH       3.3 V +-10 %    replica amplifiers, 5 V DDS input switches, level shifters,
                           bootstrapped RST and TX drivers
VRH        1.7 V           FD reset level on the column reset-drain bus
VCX        0.4 V           conveyor reference and replica drain level
VCS, PRE   0.4 V           unselected column sources, row precharge
VCM        0.9 V           DDS output common mode
VREF       0.5 V           DDS charge step that centres the output
IBC        3 uA            conveyor bias, one a row
IBD        10 uA           DDS bias, one a row
=========  ==============  ===========================================================

The devices are split by the voltage they see. M5 and the replica are the
kit's native 5 V NMOS (nfet_05v0_nvt), so M5 conducts across the whole FD
swing. M0 and the transfer gates are 5 V NMOS with gates driven to about
1.35 x VDDH, because M0 passes 1.7 V hard only with its gate above 3.3 V at
ss_cold. The replica's gate reaches VRH, above VDD at ss_cold, so the replica
amplifier and the CS_P sampling switch are 5 V devices on VDDH. The conveyors,
row muxes, feet and the OTA behind the sampling capacitors are 1.8 V devices.

The CONV switch gates and the column foot gates are static through a read,
so their buffers run from a filtered copy of VDD (safrix_gatesupply, 80 kohm
and 10 pF, then 400 kohm and 2 pF), which keeps supply ripple off the row bus
and the column source. The filtered level reaches 1.78 V about 10 us after
power-up at tt, and the first access starts after 6.9 us.

3 Why the DDS is differential
=============================

The DDS subtracts two samples taken up to 32.5 us apart in the full array, on
capacitors that hold them against switch charge injection, supply ripple and
leakage. The fully differential stage turns each of these into a common-mode
error that the SC common-mode feedback removes, and it doubles the output
swing that fits in VDD at ss_cold. The CS_N side samples VREF at the reset
sample and ground at the signal sample, which puts the dark output near
-0.5 V and a 1.0 V FD swing near +0.5 V.

4 Read sequence
===============

A read of column c and photodiode k runs as follows, with one 50 ns tick as
the unit.

1. VRST of column c goes to VRH and every other VRST to ground. The foot of
   column c goes to ground and every other foot to VCS, break before make.
   RST pulses on every row, so every FD of column c is reset and every other
   FD is at ground.
2. Each row in turn is precharged, then connected to its conveyor one tick
   before PRE opens. The sample window opens 100 ns after PRE opens, so the
   CS plate tracks G while the row settles, and the reset sample is taken
   when the window closes, 650 ns after PRE opens. The row returns to ground
   one tick later.
3. TXk of column c pulses, transferring photodiode k of that column in every
   row.
4. Each row is read again, and the DDS takes the signal sample in the same
   window. PAZ falls as PRE opens, before the plate connects, and the
   difference is held until the next read.
5. RST pulses again with TXk high, which resets photodiode k.

One access takes 700 ns (14 ticks), so a frame of 512 column reads by 100
accesses takes 36 ms, which is 28 frames per second for the full array. The
slice reads its 16 photodiodes in 37 us after a 5.2 us initial reset, in
which the DDS auto-zero toggles 50 times so its common-mode feedback settles
before the first read.

5 Bus loading and column-bus crosstalk
======================================

The bus loads are wire estimates with the kit's resistor models and MIM
capacitors, and the devices of the rest of the array. The row bus is metal 3,
2 um wide (the kit's res_generic_m3, 54.5 to 59.6 ohm over the corners), so a
pixel at the far end of the bus has 0.012 % less gain than one at the near
end at ff_hot. The other wires are poly estimates. They are given in the next
table.

=======  ========  =========  ========  ================================================
Bus      Length    R          C         Load devices
=======  ========  =========  ========  ================================================
ROW      2.56 mm   60 Ohm     0.6 pF    126 M5 drains, FD at ground, sources at VCS
COL      1.0 mm    0.2 kOhm   0.3 pF    48 M5 sources, gates on the column's VRST
VRST     1.0 mm    0.2 kOhm   0.25 pF   (49 M0 drains not modelled)
TX       1.0 mm    0.4 kOhm   0.2 pF    two super pixels
RST      2.56 mm   0.55 kOhm  0.4 pF    two super pixels
=======  ========  =========  ========  ================================================

While a row is read, the next row waits on PRE, so the selected column carries
two pixel currents through its source bus and foot. The drop that the second
current makes across the shared 0.2 kOhm wire and the foot appears at the read
pixel's source, which is column-bus crosstalk. By hand it is about 3 mV at the
top of the swing (12 uA through about 0.24 kOhm); it is part of every
transistor run of the slice but has not been measured on its own. The feet of unselected
columns hold their source buses at VCS, so unselected M5 on the read row have
no drain-source voltage and add neither current nor shot noise to the
conveyor. In the full array at ff_hot the leakage of the GND rows into those
buses is estimated by hand at about 0.14 mA (6,200 devices at about 22 nA),
which VCS must supply; the slice's own VCS current is part of its power
figure.

6 Drawn conveyor and row mux
============================

The row conveyor and its row mux are drawn by one klayout.db script
(layout/safrix_core.py), and every slice bench simulates them from their
extracted layout (capacitance only). Conveyors alternate on the two sides of
the array, so the cell fits within two super-pixel rows. The drawn cells are
given in the next table.

===============  =================  ==================================================
Cell             Size               Matching
===============  =================  ==================================================
safrix_conveyor  402.9 x 36.7 um    input pair and mirror common-centroid with
                                    dummies, cascodes interdigitated, sinks beside
                                    their reference, serpentine res_high_po with
                                    dummies, XS between ground tracks under a
                                    metal-3 cover, PMOS bias beside its mirror
safrix_rowmux    17.2 x 8.7 um      six nfet switches in one row, the changeover
                                    inverter's pfet in its own well
===============  =================  ==================================================

.. image:: safrix_core.png
   :width: 100%

Both cells pass the kit's KLayout rules, Magic's full rules and LVS. The
extracted poly resistors read 2 to 5 % above their drawn values, one contact
head for each serpentine segment. The cancellation capacitor at the mirror
(XCAN) is tuned on the extracted netlist, and the feed-forward capacitor into
the first stage of the schematic was removed, because the drawing couples as
much from VDD by itself.

7 Performance
=============

The figures below come from the CI run of the whole sign-off (``signoff run``
on each configuration in signoff/, in ``.ci/run`` on a clean clone of commit
d70f86b). The conveyor and row mux are simulated from their extracted layout
(capacitance only) and every other block from its schematic. No figure comes
from the model. The corners are given in the next table.

=========  ======  =======  =====  ==================
Corner     VDD     VDDH     Temp   Process, R and C
=========  ======  =======  =====  ==================
tt         1.80 V  3.30 V   27 C   typical
ss_cold    1.62 V  2.97 V   -40 C  slow, high
ff_hot     1.98 V  3.63 V   85 C   fast, low
=========  ======  =======  =====  ==================

The results against the specification's limits are given in the next table.
Rows marked open are listed with their reasons in signoff/pending.

==========================  ============  ========  =========  ========  ========
Row                         Limit         tt        ss_cold    ff_hot    Status
==========================  ============  ========  =========  ========  ========
Readout pattern error       <= 2 %FS      0.125     0.146      0.132     met
Linearity residual          <= 1 %FS      0.023     0.094      0.104     met
Conveyor input resistance   <= 500 ohm    1.20      1.01       1.68      met
Row read settling           <= 400 ns     332       346        351       met
Supply rejection, 1 MHz     >= 36 dB      28.5      39.6       22.5      open
Gain spread (30 samples)    <= 0.7 %      0.61                           met
Read noise (estimate)       <= 1.0 mV     1.001     0.676      1.277     open
Power                       <= 1.1 mW     0.731                          met
Conveyor loop margin        >= 60 deg     70.1      78.3       62.3      met
DDS loop margin             >= 60 deg     89.4      89.5       89.4      met
CMFB loop margin            >= 45 deg     86.9      87.0       86.9      met
Replica loop margin         >= 60 deg     67.5      65.3       68.5      met
Start-up                    <= 20 us      1.91      2.28       2.00      met
1.8 V device stress         <= 1.98 V                          2.09      open
5 V device stress           <= 5.5 V                           4.71      met
==========================  ============  ========  =========  ========  ========

The linearity stretch target of 0.7 % is met at every corner, and the
supply-rejection stretch target of 46 dB is missed at every corner. The two
device stress rows are the project's own and are judged at ff_hot. The
model, the sequencer bench and the sequencer's flow are not built yet.

At typical the slice draws 0.731 mW over the read sequence. Supply rejection
is limited by the drawn conveyor's own supply entry, and read noise at ff_hot
by the conveyor's mirror, loads and standing-current sinks (design notes).

8 Verification
==============

Every figure comes from ngspice with the kit's models, run by signoff. The
conveyor and row mux are simulated from their extracted layout (capacitance
only) in every slice bench, and the other blocks from their schematics, with
junction areas on every device and estimated wire loads. No figure comes from
the model, which is not built yet. The slice benches start from power-up with
every node at zero, and the photocurrents start after the initial reset. The
read noise is an estimate from .noise across the sampling capacitor, with the
SC stage's kT/C terms added, because ngspice has no periodic noise analysis.
The noise, stability and supply benches hold the SC common-mode node at its
operating point with a 1 Gohm servo, because the SC common-mode feedback
holds it only by charge. The benches are listed in the next table.

=============  ===========================================================================
Bench          What it runs
=============  ===========================================================================
readout        the whole slice with the sequencer in Icarus through d_cosim, 16 reads,
               and the largest voltage across every 1.8 V and 5 V device from power-up
linearity      21 FD levels written through M0 from the VRST bus, FD probed directly
settle         sequencer timing, eight accesses at the top and bottom of the swing,
               precharge 5 mV above and below VCX, judged at the CS plate
psrr           10 mV at 1 MHz on VDD, eight read pairs 1.5 us apart, fitted sine
gain           30 mismatch samples, pixel beta divided out, X and replica offsets printed
noise          .noise of one row across CS in the reset sample, two samples plus kT/C
stability      conveyor loop with the row mux and bus, replica, DDS and CMFB loops
startup        supplies ramped from zero, conveyor input and output common mode
conveyor_rin   conveyor input resistance at 5 uA through the row mux, X and Z ripple
supply         ripple at G per volt of VDD at 1 MHz, one supply entry at a time
m5, reset,     M5 alone, FD reset through the bootstrapped drivers, row mux sense
rowmux         changeover and foot resistance
=============  ===========================================================================

Settling is timed from PRE opening, the edge at which the row bus switches
from precharge to the conveyor, to the last time the CS plate leaves 0.5 % of
the value it holds when the sample window closes.
