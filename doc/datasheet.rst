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
bus loads with real native devices. A synthesisable SystemVerilog sequencer
on a 20 MHz clock drives every control, and a real-number SystemVerilog model
of the slice, fitted from block runs at each corner, carries the records that
are too long for transistor runs.

.. code-block:: text

   PD1..4 -TX- FD -- M5 (native, triode) -- ROW ---- row mux ---- conveyor X       Z
                |          |                 |      GND PRE CONV    (XS senses      |
              M0 reset    COL              row load                 the bus side)   |
                |          |             (126 SP)                                   v
   VRST -- column mux    foot: GND or VCX                 replica M5R (triode, drain at XS)
          (VRH | GND)    col load (48 rows)                 gate G ~ FD --> SC DDS --> OUTP/OUTN
   RST, TX from bootstrapped drivers (about 1.4 x the 2.44 V driver rail)

2 Pins
======

The slice (cells/safrix_slice.spice) has the pins in the next table. Controls
are 1.8 V logic levels from the sequencer; the slice buffers, level-shifts or
bootstraps each of them.

=====================================  =========  ==========================================
Pin                                    Kind       Function
=====================================  =========  ==========================================
VDDB, VDDS, VDDL, VDDM, VDDG           supply     1.8 V by block group, joined at the pad
VDDH, VSS                              supply     3.3 V and ground
VREG, VRH, VCX, VCS, PRE, CAL, VCM,    reference  see section 3
VREF
IBC0, IBC1, IBD0, IBD1                 bias       conveyor and DDS bias currents, one a row
COLSEL0, COLSEL1                       control    column c's reset-drain bus to VRH, else ground
FOOT0, FOOT1, FOOTB0, FOOTB1           control    column source bus to ground or to VCS
RST0, RST1                             control    reset of every FD on a row (bootstrapped)
TX01 .. TX04, TX11 .. TX14             control    transfer gate k of column c (bootstrapped)
SG, SP, SC, SK (0 and 1)               control    row bus to ground, precharge, conveyor or CAL
PAZ, PR, PS (0 and 1)                  control    DDS auto-zero, reset sample, signal sample
PD001 .. PD114                         analog     photodiode nodes (bench photocurrents)
OUTP0, OUTN0, OUTP1, OUTN1             output     DDS outputs of rows 0 and 1, 0.5 pF next stage
=====================================  =========  ==========================================

3 Supplies, references and power
================================

The slice runs from two supplies, and every reference and bias comes from
outside. They are listed in the next table.

=========  ==============  ===========================================================
Name       Value           Use
=========  ==============  ===========================================================
VDD        1.8 V +-10 %    OTAs, switches, buffers and logic, by group (next table)
VDDH       3.3 V +-10 %    conveyor and driver rails, replica amplifiers, 5 V DDS input
                           switches, level shifters
VREG       1.2 V           reference of both rails, gates only (conveyor rail at
                           1.5 x VREG, driver rail at 2 x VREG)
VRH        1.7 V           FD reset level on the column reset-drain bus
VCX        0.4 V           conveyor reference
VCS, PRE   0.4 V           unselected column sources, row precharge
CAL        0.4 V           calibration input, off in normal reads
VCM        0.9 V           DDS output common mode
VREF       0.5 V           DDS charge step that centres the output
IBC        3 uA            conveyor bias, one a row
IBD        10 uA           DDS bias, one a row
=========  ==============  ===========================================================

The 1.8 V supply enters the slice by block group, so that a supply tone can
be traced to the group it enters by. The pins are joined at the pad, and every
bench ties them to one source. The groups are given in the next table.

=====  ==================================================================
Pin    Blocks
=====  ==================================================================
VDDB   input inverters of the bootstrapped RST and TX drivers
VDDS   DDS stages (OTA, clock drivers through their own filter) and their
       PAZ, PR and PS buffers
VDDL   column level shifters
VDDM   row muxes and their SG, SP and SK buffers
VDDG   filtered gate level (CONV and foot buffers) and the column feet
=====  ==================================================================

The conveyors never see the 1.8 V supply. They run from safrix_rail, a
regulator on VDDH whose native NMOS pass device holds the conveyors at
1.5 x VREG (1.80 V at every corner, 1.798 to 1.800 V under load) with about
45 dB of rejection from VDDH at 1 MHz and 10 uA of its own current.

The bootstrapped RST and TX drivers run from safrix_drvrail, a second
regulator on VDDH with a 5 V PMOS pass device and 310 pF of MIM on its
output. It holds the drivers at 2 x VREG (2.43 to 2.46 V at the corners) with
36 to 40 dB of rejection from VDDH at 1 MHz and 33 to 39 uA of its own
current, so the boosted levels no longer follow VDDH. Step 1 of a read pulses
the RST line of every row, so in every slice bench the rail also carries
safrix_rstload, the drivers, bootstrap capacitors (1 pF a row) and RST lines
(0.6 pF a row) of the array's other 48 rows, switched with RST0 on the
slice's VDRV pin. That edge pulls the rail down by 105 to 127 mV, and the
rail is back within 2 mV by the end of the 200 ns pulse.

At typical the slice draws 1.039 mW averaged over its read sequence, from
both supplies and every reference (bench readout, CI run of 210aecb, schematic
with the conveyor and row mux extracted). The figure is the slice's own. The
other 48 rows' RST drivers and lines take 0.252 mW more from VDDH and VDDB
through the driver rail. They are fed through their own meters and printed
apart (other_rows_mw), because in the array that charge is shared by all 50
rows. The slice drew 0.846 mW before the driver rail, whose own 35 uA from
VDDH accounts for the rise. The split by block in the next table comes from
the model card's block runs at each corner (bench model_card, CI run of 210aecb): one conveyor and its row mux with 5 uA of row current on the
conveyor rail (the rail's own current included), and the DDS stage averaged
over its read pairs. The block runs hold each block in one state, so the
split is an estimate. The driver rail is not in the split.

================================  ========  =========  ========
Block, one a row                  tt        ss_cold    ff_hot
================================  ========  =========  ========
Conveyor and rail, VDDH (uW)      145.2     126.5      165.5
DDS stage, VDD (uW)               96.8      79.9       111.7
DDS stage, VDDH (uW)              207.8     164.7      248.6
================================  ========  =========  ========

In the full array at ff_hot, VCS also supplies the leakage of the grounded
rows into the unselected column buses, estimated by hand at about 0.14 mA
(6,200 devices at about 22 nA).

4 Device split
==============

The devices are split by the voltage they see. M5 and the replica are the
kit's native 5 V NMOS (nfet_05v0_nvt), so M5 conducts across the whole FD
swing. M0 and the transfer gates are 5 V NMOS with gates driven to about
1.4 x the driver rail (3.14 to 3.47 V at the corners), because M0 passes
1.7 V hard only with its gate above about 3.15 V at ss_cold. The replica's gate reaches VRH, above VDD at ss_cold, so the replica
amplifier's tail, cascodes and output stage and the CS_P sampling switch are
5 V devices on VDDH, while its input pair and loads stay below 1.7 V and are
1.8 V devices. The conveyors, row muxes, feet and the OTA behind the sampling
capacitors are 1.8 V devices. The conveyor rail sits across VDDH, so it is
built of 5 V and native devices only, and its output at 1.80 V keeps the
conveyors inside their rating at ff_hot and above 1.62 V at ss_cold.

The CONV switch gates and the column foot gates are static through a read,
so their buffers run from a filtered copy of VDD (safrix_gatesupply, 80 kohm
and 10 pF, then 400 kohm and 2 pF), which keeps supply ripple off the row bus
and the column source. The filtered level reaches 1.78 V about 10 us after
power-up at tt, and the first access starts after 6.9 us. The DDS core's
clock drivers run from their own filtered copy of VDDS (110 kohm and 10 pF
inside the cell), because their high level sets the charge that the sampling
and auto-zero switches inject.

5 Why the DDS is differential
=============================

The DDS subtracts two samples taken up to 32.5 us apart in the full array, on
capacitors that hold them against switch charge injection, supply ripple and
leakage. The fully differential stage turns each of these into a common-mode
error that the SC common-mode feedback removes, and it doubles the output
swing that fits in VDD at ss_cold. The CS_N side samples VREF at the reset
sample and ground at the signal sample, which puts the dark output near
-0.5 V and a 1.0 V FD swing near +0.5 V.

The runs show it in two figures. Over the linearity bench at tt the
difference stays within 0.045 % of a straight line (bench linearity), and the
DDS stage alone gives a differential offset of -0.4996 V against the designed
-0.5 V charge step and a gain of 0.9998 from G (bench model_card), both from
the CI run of 210aecb.

6 Read sequence and frame rate
==============================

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
   one tick later. The plate waits for the window at VDD (see below).
3. TXk of column c pulses, transferring photodiode k of that column in every
   row.
4. Each row is read again, and the DDS takes the signal sample in the same
   window. PAZ falls as PRE opens, before the plate connects, and the
   difference is held until the next read.
5. RST pulses again with TXk high, which resets photodiode k.

The DDS core presets each CS plate to VDD before its reset window opens,
through a 5 V PMOS whose well sits on VDD and whose gate is held at VDDH
while it is off, so a plate above VDD does not leak through it. A latch in the core is set by PR
and cleared as PAZ falls, and the preset runs while PAZ is high and neither
PR nor the latch is, which is from the auto-zero after a signal read (or the
end of the initial reset) until the reset window opens. A held reset sample
and a held output are never touched. VDD sits within 0.23 V of G's reset
level at every corner, so the window no longer opens on a plate far below G,
which held G back while it slewed and made the replica loop overshoot.
The sequencer needs no extra phase.

One access takes 700 ns (14 ticks), so a frame of 512 column reads by 100
accesses takes 36 ms, which is 28 frames per second for the full array. The
slice reads its 16 photodiodes in 37 us after a 5.2 us initial reset, in
which the DDS auto-zero toggles 50 times so its common-mode feedback settles
before the first read.

Note that FD does not sit at VRH during a read. It falls 58 mV as RST
releases, from M0's charge injection, and rises 0.165 V as its row bus goes
from ground to 0.4 V, through the gate capacitance of M5, so the reset sample
sees about 1.807 V at tt (linearity deck, first 7 us). The linearity and
model benches take FD as probed.

The sequencer (rtl/safrix_sequencer.sv) drives a 30-bit control word,
registered on the clock, in the order of the next table.

==========  =======  ====================================================
Bits        Field    Meaning
==========  =======  ====================================================
0 to 1      COLSEL   column reset-drain bus to VRH
2 to 3      FOOT     column source bus to ground
4 to 5      FOOTB    column source bus to VCS
6 to 7      RST      row reset
8 to 15     TX       transfer gate, column times 4 plus photodiode
16 to 17    SG       row bus to ground
18 to 19    SP       row bus to precharge
20 to 21    SC       row bus to the conveyor
22 to 23    SK       row bus to CAL
24 to 25    PAZ      DDS auto-zero
26 to 27    PR       reset sample window
28 to 29    PS       signal sample window
==========  =======  ====================================================

Through the stock OpenROAD flow on sky130_fd_sc_hd (scripts/flow.sh), the
sequencer synthesises to 350 cells and routes with no violation, with
3,406 um2 of cells at 50 % utilisation. Its
worst setup or hold slack with a 5 % derate is 0.750 ns at the slow corner
(ss, 100 C, 1.60 V) and 0.237 ns at the fast corner (ff, -40 C, 1.95 V),
against a 50 ns clock (bench flow, CI run of 210aecb). The sequencer is
parameterised in rows, columns and photodiodes, and its tick counter spans
the longest phase, so it also sequences a full column of 50 super-pixel rows.

FD does not sit at VRH when it is read. The RST edge leaves it a few tens
of millivolts below VRH, and a dark read's TX edge takes it lower still.
With the drivers on their rail these steps no longer follow VDDH. They are
given at each corner in the next table (bench drvrail_reset, one super pixel
with its lines and drivers, CI run of 210aecb). The bottom of a 1.0 V swing
must stay at least M5's threshold (bench reset, a development run) and the
0.4 V of VCX above ground, so that M5 stays in triode.

=======================================  ========  =========  ========
Figure                                   tt        ss_cold    ff_hot
=======================================  ========  =========  ========
RST step below VRH (mV)                  29.1      28.9       29.2
Dark pedestal, TX edge (mV)              13.3      15.8       12.0
Dark FD, top of the swing (V)            1.657     1.655      1.658
Bottom of a 1.0 V swing (V)              0.657     0.655      0.658
M5 threshold (V)                         0.134     0.219      0.056
Margin to M5's triode edge (V)           0.123     0.036      0.202
=======================================  ========  =========  ========

With two M5 fingers the RST step and the TX pedestal are about half what
they were with one, so at ss_cold the bottom of a full 1.0 V swing sits
36 mV inside M5's triode edge, where it sat 10 mV past it before. The
linearity residual at ss_cold is 0.020 %FS (CI run of 210aecb).

7 Bus loading and column-bus crosstalk
======================================

The bus loads are wire estimates with the kit's resistor models and MIM
capacitors, and the devices of the rest of the array. The row bus is metal 3,
2 um wide (the kit's res_generic_m3, 54.5 to 59.6 ohm over the corners), so a
pixel at the far end of the bus has 0.012 % less gain than one at the near
end at ff_hot. The column source bus is metal 4, 10 um wide along the
column (the kit's res_generic_m4, about 4.5 ohm), because it is the return
that every read and waiting pixel of the column shares. The other wires are
poly estimates. They are given in the next table.

=======  ========  =========  ========  ================================================
Bus      Length    R          C         Load devices
=======  ========  =========  ========  ================================================
ROW      2.56 mm   60 Ohm     0.6 pF    126 pixels' M5 (two fingers), FD at ground, sources at VCS
COL      1.0 mm    4.5 Ohm    0.22 pF   48 pixels' M5 sources (two fingers), gates on the column's VRST
VRST     1.0 mm    0.2 kOhm   0.25 pF   (49 M0 drains not modelled)
TX       1.0 mm    0.4 kOhm   0.2 pF    two super pixels
RST      2.56 mm   0.55 kOhm  0.4 pF    two super pixels
=======  ========  =========  ========  ================================================

The foot's ground switch is twelve 20 um fingers of the 1.8 V NMOS, and the
feet run from a filtered gate level of their own. The source bus, its foot
and the other readout devices on the read column give
7.64, 7.04 and 8.04 ohm at tt, ss_cold and ff_hot from
the read pixel's source to ground (model card, CI run of 210aecb), against 198, 203 and 192 ohm
with the first cut's poly estimate and 20 um foot. While a row is read, the
next row waits on PRE, so the selected column carries both pixel currents,
and the drop of the second raises the read pixel's source. The crosstalk
bench (benches/crosstalk.sp, row 0's chain) reads pixel (0, 0) at mid swing
while the pixel of row 1 on the same column goes from dark to a 1.0 V swing
between the reset and signal reads, as it does in a real frame. Its results
are given in the next table (CI run of 210aecb, schematic with the conveyor and row
mux extracted), with the first cut's figures (whole slice, commit 7340243)
for comparison.

================================================  =========  =========  =========
Figure                                            tt         ss_cold    ff_hot
================================================  =========  =========  =========
Read output change, %FS per 1.0 V of row 1        -0.0323    -0.0438    -0.0249
Same, first cut                                   -0.465     -0.581     -0.394
Column source change (mV)                         -0.116     -0.150     -0.098
Same, first cut                                   -1.57      -2.30      -1.21
FD of the read pixel, following its source (mV)   0.070      0.045      0.060
Same, first cut                                   0.90       1.31       0.67
================================================  =========  =========  =========

The row column_crosstalk holds the magnitude of the read output change to at
most 0.1 %FS per volt at every corner. FD follows the column through M5's
gate capacitance, which takes back a part of the drop. A neighbour that
stays bright through both reads also lowers the read row's gain, because
its static drop shortens the read pixel's drain-source voltage. In the
model's frame record (section 9) the rows read with a neighbour on PRE come
out 0.084 % lower in gain than the rows read without one (1.07 %
with the first cut), with both parts acting. Per-row gain calibration cannot
remove either part, because both follow the neighbour's signal. The feet of
unselected columns hold their source buses at VCS, so unselected M5 on the
read row have no drain-source voltage and add neither current nor noise.

8 Drawn conveyor and row mux
============================

The row conveyor and its row mux are drawn by one klayout.db script
(layout/safrix_core.py), and every slice bench simulates them from their
extracted layout (capacitance only). Conveyors alternate on the two sides of
the array, so the cell fits within two super-pixel rows. The drawn cells are
given in the next table, and pictured below as drawn by that script (the
conveyor cut in two strips; scripts/plots.py).

===============  ====================  =============================================
Cell             Size and area         Matching
===============  ====================  =============================================
safrix_conveyor  402.9 x 36.7 um,      input pair and mirror common-centroid with
                 14,786 um2            dummies, cascodes interdigitated, sinks
                                       beside their reference, serpentine
                                       res_high_po with dummies, XS between ground
                                       tracks under a metal-3 cover, PMOS bias
                                       beside its mirror
safrix_rowmux    27.5 x 8.7 um,        six nfet switches in one row, the
                 239 um2               changeover inverter's pfet in its own well,
                                       gate capacitors loading scb
===============  ====================  =============================================

.. image:: plots/cell_conveyor.png
   :width: 100%

.. image:: plots/cell_rowmux.png
   :width: 50%

Both cells pass the kit's KLayout rules, Magic's full rules and LVS. The
extracted poly resistors read 2 to 5 % above their drawn values, one contact
head for each serpentine segment. The cancellation capacitor at the mirror
(XCAN) is tuned on the extracted netlist, and the feed-forward capacitor into
the first stage of the schematic was removed, because the drawing couples as
much from VDD by itself.

9 Model
=======

The real-number model (rtl/safrix_slice_model.sv) is driven by the
sequencer's control word and reads like its equations. A photodiode
integrates on c_pd while its gate is off, RST writes the column's VRST level,
and a transfer shares the photodiode's and FD's charge. M5 follows
beta (VGS - VT - VDS/2) VDS / (1 + theta (VGS - VT)) with its source on the
column bus (column resistance times the currents of the read row and the row
on PRE) and its drain at XS less the row bus drop. The conveyor gives
Z = standing error + gain X + curve X^2, because its copy gain rises with
current. The replica inverts the same law with its own fit and its drain at
XS plus its amplifier's offset, G settles with one time constant, and the
DDS output is gain (G at PR - G at PS) + offset. Each
corner's card is fitted from block runs through the corner's netlist
(conveyor and row mux extracted) and given in the next table (bench model,
CI run of 210aecb).

===============================  ========  =========  ========
Parameter                        tt        ss_cold    ff_hot
===============================  ========  =========  ========
M5 beta (uA/V2)                  44.59     59.24      37.38
M5 VT (V)                        0.041     0.147      -0.053
M5 theta (1/V)                   0.070     0.059      0.083
Replica beta (uA/V2)             44.43     58.80      37.33
Replica VT (V)                   0.038     0.143      -0.058
Replica amplifier offset (mV)    0.89      0.47       1.47
Conveyor gain at zero current    0.9983    0.9998     1.0005
Conveyor gain rise to 10 uA (%)  0.40      0.08       0.68
Conveyor standing error (nA)     6.65      2.24       16.50
XS (V)                           0.3999    0.4000     0.3998
Column resistance (ohm)          7.64      7.04       8.04
Row bus resistance (ohm)         59.6      54.5       58.5
DDS gain                         0.9998    0.9999     1.0001
DDS offset (V)                   -0.4996   -0.4999    -0.4997
G time constant (ns)             24.5      13.5       33.5
Full scale, model (V)            0.998     0.996      1.003
Agreement with transistors       0.135     0.109      0.279
(%FS, bench model)
===============================  ========  =========  ========

The agreement is the largest difference of the DDS output between the model
and the transistor slice over the linearity bench's FD sweep, at the FD
levels the transistors show. With the conveyor taken as a straight line it
was 0.140, 0.135 and 0.401 %FS (CI run of a3c3d41), with a bow over the
sweep at ff_hot; the conveyor's rising copy gain explains part of that bow.

Records too long for transistor runs use the model with the card of their
corner, at a 10 ns step (``make transfer``, ``make frame``; results in
build/records, from the model at commit f8d1eaf). The transfer curve at
0.5 mV steps over the 1.0 V swing (2001 points) gives the next table. Its
differential non-linearity follows the slope of the residual, not single
steps. Note that at ff_hot the model's residual is a tenth of the
transistors' (0.104 %, bench linearity), because the conveyor's rising copy
gain cancels the curvature that remains in the model, so the model's shape
at that corner is good only to its agreement figure.

=========  ==========  ===================  =========
Corner     Full scale  Residual from line   DNL
=========  ==========  ===================  =========
tt         0.9892 V    0.089 %FS            0.55 %
ss_cold    0.9865 V    0.165 %FS            1.00 %
ff_hot     0.9950 V    0.010 %FS            0.08 %
=========  ==========  ===================  =========

A whole 100 by 256 frame is read at tt as 25 strips of two super-pixel rows,
each strip by the sequencer at 128 columns. Each row has a gain factor and an
offset drawn with a fixed seed from the 30-sample mismatch run at tt (0.576 %
and 6.59 mV sigma). The scene is a horizontal gradient with three bright
squares and one dark square, and each photodiode integrates from the initial
reset to its own transfer, so the read order also shows as a ramp and a 2 by
2 texture. The raw frame has a row offset sigma of 0.68 %FS and a row gain
sigma of 0.57 %FS. After a two-point calibration of each row (dark and
0.8 V) the worst error is 0.038 %FS. The rows read with a neighbour on PRE
come out 0.084 % lower in gain than the others (1.07 % with the first cut's
poly column bus). That column-bus crosstalk follows the neighbour's signal,
so the calibration does not remove it. These frame figures come from the
model with M5 as two fingers and the 10 um metal-4 column bus (``make
frame`` at commit 7e935fa, card and 30 gain samples at tt; only the
conveyor's compensation changed after it, and the card fits the conveyor
from a DC sweep). The
picture below is the raw frame from that run, written by scripts/records.py,
black at the mean dark read and white one full scale above it.

.. image:: plots/frame.png
   :width: 100%

10 Performance
==============

The figures below come from the CI run of the whole sign-off (``signoff run``
on each configuration in signoff/, in ``.ci/run`` on a clean clone of commit
210aecb). The conveyor and row mux are simulated from their extracted layout
(capacitance only) and every other block from its schematic. The model row
compares the model with that transistor slice, and the full-scale row is the
model's own. The corners are given in the next table.

=========  ======  =======  =====  ==================
Corner     VDD     VDDH     Temp   Process, R and C
=========  ======  =======  =====  ==================
tt         1.80 V  3.30 V   27 C   typical
ss_cold    1.62 V  2.97 V   -40 C  slow, high
ff_hot     1.98 V  3.63 V   85 C   fast, low
=========  ======  =======  =====  ==================

The results against the specification's limits are given in the next table.
Rows marked open are listed with their reasons in signoff/pending.

============================  =============  ========  =========  ========  ========
Row                           Limit          tt        ss_cold    ff_hot    Status
============================  =============  ========  =========  ========  ========
Readout pattern error         <= 2 %FS       0.0166    0.0192     0.0163    met
Linearity residual            <= 1 %FS       0.0452    0.0195     0.0758    met
Conveyor input resistance     <= 500 ohm     1.785     1.501      2.168     met
Row read settling             <= 400 ns      279.5     319.5      268.0     met
Supply rejection, 1 MHz       >= 36 dB       68.27     59.08      65.70     met
Gain spread (30 samples)      <= 0.7 %       0.528                          met
Read noise (estimate)         <= 1.0 mV      0.6532    0.4124     0.8671    met
Power                         <= 1.1 mW      1.039                          met
Conveyor loop margin          >= 60 deg      80.2      90.4       71.8      met
DDS loop margin               >= 60 deg      89.7      89.7       89.7      met
CMFB loop margin              >= 45 deg      88.5      88.6       88.4      met
Replica loop margin           >= 60 deg      67.3      63.0       65.9      met
Start-up                      <= 20 us       2.267     2.972      2.154     met
Model agreement               <= 1 %FS       0.1354    0.1091     0.2786    met
Sequencer bench failures      0              0                              met
Unknown outputs at reset      0              0                              met
Flow routing violations       0              0                              met
Slack, slow corner            >= 0 ns        0.750                          met
Slack, fast corner            >= 0 ns        0.237                          met
Full scale (model)            0.9 to 1.1 V   0.9981    0.9957     1.0031    met
Column crosstalk              <= 0.1 %FS/V   0.0323    0.0438     0.0249    met
1.8 V device stress           <= 1.98 V                           2.002     open
5 V device stress             <= 5.5 V                            4.148     met
VDDH rejection, 1 MHz         >= 36 dB       42.67     43.00      40.37     met
Rail level, idle              1.7 to 1.9 V   1.799     1.798      1.800     met
Rail loop margin              >= 60 deg      73.1      73.8       72.2      met
Rail start-up, either order   <= 6 us        3.27      3.92       2.64      met
Rail step at X                <= 2 mV        1.44      1.14       1.69      met
Driver rail level, idle       2.3 to 2.55 V  2.441     2.430      2.463     met
Driver rail loop margin       >= 60 deg      71.0      65.2       76.1      met
Driver rail start-up          <= 2 us        1.34      1.50       1.28      met
FD short of VRH, RST          <= 1 mV        0.023     0.014      0.030     met
Transfer, PD against FD       <= 1 mV        0.009     0.004      0.023     met
============================  =============  ========  =========  ========  ========

The start-up figures are the later of the two supply orders. The power is
the slice's own. The readout bench also prints the charge of the array's
other 48 RST drivers and lines, which load the driver rail in every slice
bench, as 0.252 mW at tt.

The linearity stretch target of 0.7 % and the supply-rejection stretch
target of 46 dB are met at every corner. The full-scale, device-stress, VDDH
rejection and both rails' rows are the project's own. The sequencer rows
are judged once, because no analog corner bears on them.

The read noise is an estimate from .noise of one row in the reset sample,
across the CS plate, with two samples and the SC stage's kT/C terms added
(section 11). M5 is two fingers of the native 0.8/4 device, so FD carries
about 9 fF more than with one, and the conversion gain falls with it. The
noise bench reads FD's capacitance at the reset level, and the read noise
in electrons follows, as given in the next table (CI run of 210aecb).

==================================  ========  =========  ========
Figure                              tt        ss_cold    ff_hot
==================================  ========  =========  ========
Read noise (mV)                     0.6532    0.4124     0.8671
Read noise (electrons)              80.2      50.8       106.0
FD capacitance (fF)                 19.67     19.74      19.59
Conversion gain (uV per electron)   8.15      8.11       8.18
Sampled noise at the plate (uV)     452.1     280.0      606.4
Conveyor share (%)                  47.2      44.1       51.3
Replica share (%)                   28.1      25.7       28.5
SC stage share (%)                  14.8      19.0       11.9
Pixel share (%)                     8.1       8.2        7.1
==================================  ========  =========  ========

With one finger the same bench gave 10.5 fF and 15.2 uV per electron, and
the read noise was 65.7, 44.8 and 83.4 electrons (0.9996, 0.6765 and
1.2795 mV, CI run of 8c0278c). Two fingers meet the specification's read
noise in volts with margin, at the cost of about 13 to 27 % more noise in
electrons, while the charge that a 1.0 V FD swing holds doubles (about
123,000 electrons at tt).

The rejection from the 1.8 V supply is measured on dark reads in the read
order on row 0's chain, twice with the tone's sign flipped, at a relative
tolerance of 1e-6 with trtol 30, where the figures no longer move with the
tolerance (design notes, section 11). The rejection from VDDH, once limited by the boosted TX
level following VDDH, is met with the drivers on their own rail. The 1.8 V
device stress is missed because every 1.8 V logic stage on a pin supply
overshoots that supply on its input edges (design notes, section 7).

The DDS output and its residual over the linearity bench's sweep are plotted
below, with the noise density at the sampled plate and a row settling (CI
run of 210aecb, schematic with the conveyor and row mux extracted; drawn by
scripts/plots.py, which names the run in each caption).

.. image:: plots/linearity_output.png
   :width: 70%

.. image:: plots/linearity_residual.png
   :width: 70%

.. image:: plots/noise_plate.png
   :width: 70%

.. image:: plots/settle_row.png
   :width: 70%

11 Verification
===============

Every transistor figure comes from ngspice with the kit's models, run by
signoff. The conveyor and row mux are simulated from their extracted layout
(capacitance only) in every slice bench, and the other blocks from their
schematics, with junction areas on every device and estimated wire loads.
The slice benches start from power-up with every node at zero, and the
photocurrents start after the initial reset. The settle bench instead starts
from the operating point with every supply, reference and bias held from
time zero, as on a board whose supplies are up before the sequencer starts.
Every transient bench with a row runs at a tolerance shown converged on that
row on the design with one M5 finger, and on the present design for the
settle, crosstalk and both supply-rejection rows at every corner (design
notes, sections 11 and 13; the rest is listed in signoff/pending). The gain,
linearity and psrr benches, and the model's sweep, read row 0 alone, with
row 1's conveyor and DDS stage replaced by the loads they present. The read noise is an estimate from .noise across the
sampling capacitor, with the SC stage's kT/C terms added, because ngspice
has no periodic noise analysis. The noise, stability and supply benches hold
the SC common-mode node at its operating point with a 1 Gohm servo, because
the SC common-mode feedback holds it only by charge.
The benches are listed in the next table.

===============  ===========================================================================
Bench            What it runs
===============  ===========================================================================
readout          the whole slice with the sequencer in Icarus through d_cosim, 16 reads
linearity        11 FD levels written through M0 from the VRST bus, FD probed directly,
                 row 0's chain alone
settle           settled start, sequencer timing, eight accesses: the first reset read of
                 each row, reset reads after a signal read and after a saturated pixel,
                 signal reads about 0.6 V below reset, precharge 5 mV above and below
                 VCX, judged at the CS plate
psrr             dark reads in the read order, 10 mV at 1 MHz on every 1.8 V pin (or on
                 VDDH), four pairs 90 degrees of the tone apart, run twice with the tone's
                 sign flipped, half the difference fitted as a sine, row 0's chain
                 alone
rail,            conveyor rail under two drawn conveyors: level, loop, rejection, read
rail_startup     step; start-up with either supply first
drvrail          driver rail: level, quiescent current, loop at 0, 50 and 150 uA,
                 rejection from VDDH
drvrail_startup  driver rail with either supply first, drivers and the other rows' load
                 idle
drvrail_reset    one super pixel, its RST and TX drivers and the other rows' load on
                 the driver rail: FD reset on the all-rows edge, dark transfer
gain             30 mismatch samples, pixel beta divided out, X and replica offsets printed,
                 row 0's chain alone
noise            .noise of one row across CS in the reset sample, two samples plus kT/C
stability        conveyor loop with the row mux and bus, replica, DDS and CMFB loops
startup          supplies ramped from zero, conveyor input and output common mode
conveyor_rin     conveyor input resistance at 5 uA through the row mux, X and Z ripple
stress           largest voltage across every 1.8 V and 5 V device from power-up
model            block fits, then the transistor slice and the model over every second
                 level of the linearity sweep, largest difference
model_card       block fits and the model alone, card and full scale
sequencer        self-checking sequencer bench with the model, and the reset test
flow             stock OpenROAD flow, then each corner timed alone
supply           ripple at G per volt of VDD at 1 MHz, one supply entry at a time
m5, reset,       M5 alone, FD reset through the bootstrapped drivers, row mux sense
rowmux           changeover and foot resistance
crosstalk        read pixel at mid swing while row 1 on the same column swings, row 0's
                 chain alone
===============  ===========================================================================

Settling is timed from PRE opening, the edge at which the row bus switches
from precharge to the conveyor, to the last time the CS plate leaves 0.5 % of
the value it holds when the sample window closes. The signal read of the
saturated pixel is printed apart (clipped_ns) and not judged, because G sits
at the replica amplifier's floor there, about 50 mV, and 0.5 % of that is
under 0.3 mV.

Four planted faults, each a patch applied to a copy, must turn a met row into
a missed one in every CI run. They are given in the next table with the
figure that caught each in the CI run of 210aecb.

====================  ==============================================  =====================================
Fault                 Slip                                            Caught by
====================  ==============================================  =====================================
conveyor_miller_cap   conveyor Miller capacitor 2.8 um square         conveyor_stability, -101.0 deg
                      instead of 28 um, in netlist and drawing
layout_cap_via        via2 under each capacitor's bottom-plate tab    LVS of the drawn conveyor
                      left out of the drawing
replica_length        replica of M5 drawn 5 um long instead of 4 um   full_scale, 1.310 V at ff_hot
sequencer_overlap     PRE released as CONV closes, no overlap tick    sequencer_bench, 32 failures
====================  ==============================================  =====================================
