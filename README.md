# Safrix

Safrix is a current-mode readout slice for a low-power CMOS image sensor on
SKY130. Four photodiodes share one floating diffusion and one native readout
transistor that works in triode between a row drain bus and a column source
bus, so its current is linear in the FD voltage. A regulated-cascode current
conveyor holds each row bus at 0.4 V and copies the current to a fully
differential switched-capacitor DDS stage, which converts it back to a voltage
with a replica of the readout transistor and takes the difference of a reset
sample and a signal sample. The conveyors run from their own regulated rail on
the 3.3 V supply, so the 1.8 V supply never reaches their current path, and
the bootstrapped RST and TX drivers run from a second rail on the 3.3 V
supply, so their boosted level does not follow it. The slice is two by two
super pixels with a SystemVerilog readout sequencer. The conveyor and its row
mux are drawn by a klayout.db script, and every slice bench simulates them
from their extracted layout. The datasheet is doc/datasheet.rst.

```
 PD1..4 -TX- FD -- M5 (native, triode) -- ROW ---- row mux ---- conveyor X        Z
              |          |                 |      GND PRE CONV   (XS senses       |
            M0 reset    COL              row load                the bus side)    |
              |          |             (126 SP)                                   v
 VRST -- column mux    foot: GND or VCX                 replica M5R (triode, drain at XS)
        (VRH | GND)    col load (48 rows)                 gate G ~ FD --> SC DDS --> OUTP/OUTN
 RST, TX from bootstrapped drivers (about 1.4 x the 2.44 V driver rail)
```

## Results

<!-- results table: written by scripts/readme_table.py -->
From `signoff run on each configuration in signoff/, in .ci/run on a clean clone of commit 210aecb`.

Slice (signoff/safrix.toml). The conveyor and row mux are simulated from their extracted layout (capacitance only) in every slice bench, the rest from the schematic. signoff's status reads "on the schematic" because these rows are not bound to one drawn cell. The model row compares the real-number model, fitted at each corner, with that transistor slice, and the full-scale row is the model's own; the sequencer and flow rows come from the logic benches and the OpenROAD flow.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole slice at typical: largest error of the 16 photodiode reads against each pixel's own integrated FD swing, times its row's fitted gain | at most 2 | 0.0166 | %FS | tt | 0.0166 | 0.0166 | met on the schematic |
| Whole slice at every corner: largest error of the 16 photodiode reads against each pixel's own integrated FD swing, times its row's fitted gain | at most 2 | 0.0192 | %FS | ss_cold | 0.0163 | 0.0192 | met on the schematic |
| Linearity residual of the DDS output over a 1.0 V FD swing below reset: largest deviation from the least-squares line, in % of the output span over that swing | at most 1 | 0.0758 | %FS | ff_hot | 0.0195 | 0.0758 | met on the schematic |
| Conveyor input resistance at 5 uA input current | at most 500 | 2.1681 | ohm | ff_hot | 1.5011 | 2.1681 | met on the schematic |
| Row read settled to 0.5 % of its final value, from the row bus switching from precharge to the conveyor | at most 400 | 319.49 | ns | ss_cold | 268.02 | 319.49 | met on the schematic |
| Rejection from a 1 MHz tone on the 1.8 V supply to the DDS output | at least 36 | 59.08 | dB | ss_cold | 59.08 | 68.269 | met on the schematic |
| Row-to-row gain spread from conveyor and DDS, before calibration (sigma over mean, 0.007 is 0.7 %), mismatch at typical | at most 0.007 | 0.0052791 | 1 | tt, sigma/mean of 30 samples | 0.0052791 | 0.0052791 | met on the schematic |
| Read noise referred to FD, excluding FD reset noise; an estimate from .noise | at most 1 | 0.8671 | mV | ff_hot | 0.4124 | 0.8671 | met on the schematic |
| Power of the slice from both supplies and all references, averaged over the read sequence | at most 1.1 | 1.0395 | mW | tt | 1.0395 | 1.0395 | met on the schematic |
| Phase margin of the conveyor's regulation loop with the loaded row bus, over its input current range | at least 60 | 71.785 | deg | ff_hot | 71.785 | 90.36 | met on the schematic |
| Phase margin of the DDS amplifier's differential loop in its transfer phase | at least 60 | 89.658 | deg | ff_hot | 89.658 | 89.73 | met on the schematic |
| Phase margin of the DDS amplifier's common-mode loop | at least 45 | 88.379 | deg | ff_hot | 88.379 | 88.555 | met on the schematic |
| Phase margin of the DDS replica loop that holds the replica's drain at VCX, over its current range | at least 60 | 62.981 | deg | ss_cold | 62.981 | 67.306 | met on the schematic |
| Time from both supplies ramping up until the conveyor input and the DDS output common mode hold their operating points | at most 20 | 2.9721 | us | ss_cold | 2.1541 | 2.9721 | met on the schematic |
| Real-number model against the transistors on the DDS output across the FD sweep | at most 1 | 0.2786 | %FS | ff_hot | 0.1091 | 0.2786 | met on the schematic |
| Failures of the self-checking sequencer bench | at most 0 | 0 | count | tt | 0 | 0 | met |
| Sequencer outputs still unknown after reset | at most 0 | 0 | count | tt | 0 | 0 | met |
| Routing violations of the sequencer after the OpenROAD flow | at most 0 | 0 | count | tt | 0 | 0 | met |
| Worst setup or hold slack at the slow corner, 5 % derate | at least 0 | 0.75 | ns | tt | 0.75 | 0.75 | met |
| Worst setup or hold slack at the fast corner, 5 % derate | at least 0 | 0.237 | ns | tt | 0.237 | 0.237 | met |
| Linearity residual, stretch | at most 0.7 | 0.0758 | %FS | ff_hot | 0.0195 | 0.0758 | met on the schematic (stretch) |
| Supply rejection at 1 MHz, stretch | at least 46 | 59.08 | dB | ss_cold | 59.08 | 68.269 | met on the schematic (stretch) |
| Largest voltage across any terminal pair of a 1.8 V device, from power-up through the first column read | at most 1.98 | 2.0022 | V | ff_hot | 2.0022 | 2.0022 | missed on the schematic |
| Largest voltage across any terminal pair of a 5 V device, from power-up through the first column read | at most 5.5 | 4.1483 | V | ff_hot | 4.1483 | 4.1483 | met on the schematic |
| Rejection from a 1 MHz tone on the 3.3 V supply to the DDS output, held to the 1.8 V supply's limit so that no entry is merely moved to VDDH | at least 36 | 40.368 | dB | ff_hot on_vdd=0 on_vddh=1 | 40.368 | 42.998 | met on the schematic |
| Change of a mid-swing read, in % of full scale per volt of the FD swing of the row waiting on PRE on the same column source bus, either sign | at most 0.1 | 0.0438 | %FS/V | ss_cold | 0.0249 | 0.0438 | met on the schematic |
| Conveyor rail with both conveyors idle: above the 1.62 V the conveyors were sized for, and within their 1.98 V rating | at least 1.7, at most 1.9 | 1.798 | V | ss_cold | 1.798 | 1.7998 | met on the schematic |
| Phase margin of the conveyor rail's regulation loop with both conveyors, at 0, 12 and 24 uA of row current each | at least 60 | 72.24 | deg | ff_hot | 72.24 | 73.762 | met on the schematic |
| Rail and both conveyor inputs held, from VDDH ramping 2 us after VDD; the first access starts 6.9 us after power-up | at most 6 | 3.9217 | us | ss_cold | 2.6433 | 3.9217 | met on the schematic |
| Rail and both conveyor inputs held, from VDD ramping 2 us after VDDH; the first access starts 6.9 us after power-up | at most 6 | 2.6836 | us | ss_cold | 2.033 | 2.6836 | met on the schematic |
| Largest move of a conveyor input caused by the rail as both conveyors switch from waiting to a 20 uA read, against rows on a held supply | at most 2 | 1.6873 | mV | ff_hot | 1.1398 | 1.6873 | met on the schematic |
| Driver rail with the drivers idle: at least 3.15 V of boosted RST (VRH plus the reset device's cold threshold and 0.1 V) at 1.4 times the rail, and at most VDDH at 2.97 V less 0.2 V of pass overdrive, 0.2 V of margin and the tone | at least 2.3, at most 2.55 | 2.463 | V | ff_hot | 2.4304 | 2.463 | met on the schematic |
| Phase margin of the driver rail's loop at 0, 50 and 150 uA of load, the last above the 120 uA that the psrr read pattern draws on average | at least 60 | 65.226 | deg | ss_cold | 65.226 | 76.083 | met on the schematic |
| Driver rail within 1 % of its level, from VDDH ramping 2 us after VDD, with the drivers and the other rows' load idle | at most 2 | 1.5006 | us | ss_cold | 1.2825 | 1.5006 | met on the schematic |
| Driver rail within 1 % of its level, from VDD ramping 2 us after VDDH, with the drivers and the other rows' load idle | at most 2 | 0.30946 | us | ss_cold | 0.26824 | 0.30946 | met on the schematic |
| FD short of VRH at the end of an RST pulse on the driver rail, from 0.6 V below VRH and on the all-rows edge with the other 48 rows' RST load | at most 1 | 0.029787 | mV | ff_hot | 0.014111 | 0.029787 | met on the schematic |
| Photodiode against FD at the end of a dark TX pulse from the driver rail: the transfer is complete | at most 1 | 0.023 | mV | ff_hot | 0.004 | 0.023 | met on the schematic |
| DDS differential output for a 1.0 V FD swing, from the model fitted at the corner; the next stage takes 1.0 V | at least 0.9, at most 1.1 | 0.99571 | V | ss_cold | 0.99571 | 1.0031 | met on the schematic |

Drawn conveyor and row mux (signoff/conveyor.toml), extracted.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input resistance at 5 uA of the drawn conveyor, entered through its drawn row mux on the conveyor switch, extracted | at most 500 | 2.1681 | ohm | ff_hot | 1.5011 | 2.1681 | met |
<!-- end of results table -->

The gain, linearity and psrr benches, and the model's transistor sweep, run
row 0's read chain with row 1's conveyor and DDS stage as the loads they
present, which gives the whole slice's gains within the convergence
threshold and its supply rejection within 0.6 dB at the same tolerance
(design notes, section 11). Every transient bench with a row runs at a tolerance shown converged on
that row on the design with one M5 finger; on the present design that check
was repeated for the settle, crosstalk and both supply-rejection rows at
every corner, and the rest is listed in signoff/pending
(tolerance_recheck). The CI run of 210aecb took 132.0 CPU minutes and 19.8
minutes of wall time on 8 cores; its longest run took 8.9 minutes.

The rows still open are listed, with their reasons, in signoff/pending.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE, d_cosim and its Icarus bridge (ivlng) | every bench |
| Icarus Verilog 13 (`iverilog`, with libvvp) | the sequencer inside ngspice |
| SKY130 (sky130A) under `$PDK_ROOT` | device models, DRC and LVS rules |
| Python 3 with the klayout module (`$PYTHON_EXE`) | draws the conveyor and row mux |
| Magic, Netgen and KLayout | DRC, LVS and extraction, run by `signoff` |
| Python 3 with pytest and NumPy | measurement scripts, the model's fits, records and their tests |
| OpenROAD, Yosys (with read_slang) and OpenROAD-flow-scripts in `$FLOW_HOME` (/opt/orfs/flow) | the sequencer through the stock flow on sky130_fd_sc_hd |
| matplotlib (for `make plots` only) | the datasheet's plots |

ngspice and Icarus must be the builds whose libvvp matches, as installed on
the project's machines; Debian's packages do not carry the d_cosim bridge.

## Use

| Command | What it does |
|---|---|
| `make readout` | the whole slice reading its photocurrent pattern at typical, with its figures |
| `make test` | what CI runs: the script tests, then `signoff run` whole on each configuration in signoff/ |
| `make bench BENCH=settle CORNER=ss_cold` | one bench at one corner |
| `make bench-tt BENCH=psrr` (also `bench-ss_cold`, `bench-ff_hot`) | one bench, a target a corner |
| `make rtl` | builds the sequencer for d_cosim from source |
| `make layout` | draws the conveyor and row mux into build/gds |
| `make netlists` | the slice with row 0's read chain alone, for the gain, linearity and psrr benches and the model's sweep (scripts/slice_row0.py) |
| `make crossings` | the block benches at the range crossings, results in build/crossings |
| `make sequencer` | the self-checking sequencer bench and the reset test in Icarus |
| `make flow` | the sequencer through the stock OpenROAD flow, timed at the slow and fast corners |
| `make model` | the model fitted at each corner against the transistor slice |
| `make transfer`, `make frame` (`make records`) | model records: the transfer curve at 0.5 mV steps and a 100 by 256 frame, in build/records |
| `make crosstalk` | the column-bus crosstalk bench at every corner |
| `make psrr-split CORNER=ff_hot` | the supply tone on one 1.8 V pin group at a time, in build/psrr_split |
| `make plots PLOT_RUNS=... RUN_NAME=...` | the datasheet's plots from sign-off run folders, into doc/plots |
| `make cases` | rewrites the script test cases in tests/cases |

## Layout

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block, sizes with their reasons |
| layout | the klayout.db script of the drawn conveyor and row mux |
| benches | plain ngspice decks and the includes they share, the sequencer's Icarus benches, and the model's block decks and benches (benches/model) |
| rtl | the readout sequencer, its d_cosim wrapper and the real-number model of the slice |
| flow | the OpenROAD flow settings, constraints and timing script of the sequencer |
| scripts | measurement scripts run after the decks, and generators |
| signoff | the configurations, the locked limits and the pending list |
| tests | script tests, their cases and planted faults |
| doc | datasheet, design notes and design review; doc/plots holds the datasheet's plots, made by scripts/plots.py and scripts/records.py |
