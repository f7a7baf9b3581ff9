# Safrix

Safrix is a current-mode readout slice for a low-power CMOS image sensor on
SKY130. Four photodiodes share one floating diffusion and one native readout
transistor that works in triode between a row drain bus and a column source
bus, so its current is linear in the FD voltage. A regulated-cascode current
conveyor holds each row bus at 0.4 V and copies the current to a fully
differential switched-capacitor DDS stage, which converts it back to a voltage
with a replica of the readout transistor and takes the difference of a reset
sample and a signal sample. The conveyors run from their own regulated rail on
the 3.3 V supply, so the 1.8 V supply never reaches their current path. The
slice is two by two super pixels with a SystemVerilog readout sequencer. The conveyor and its row mux are drawn by a
klayout.db script, and every slice bench simulates them from their extracted
layout. The datasheet is doc/datasheet.rst.

```
 PD1..4 -TX- FD -- M5 (native, triode) -- ROW ---- row mux ---- conveyor X        Z
              |          |                 |      GND PRE CONV   (XS senses       |
            M0 reset    COL              row load                the bus side)    |
              |          |             (126 SP)                                   v
 VRST -- column mux    foot: GND or VCX                 replica M5R (triode, drain at VCX)
        (VRH | GND)    col load (48 rows)                 gate G ~ FD --> SC DDS --> OUTP/OUTN
 RST, TX from bootstrapped drivers (about 1.4 x the 2.44 V driver rail)
```

## Results

<!-- results table: written by scripts/readme_table.py -->
From `signoff run on each configuration in signoff/, in .ci/run on a clean clone of commit 8f9e2a3`.

Slice (signoff/safrix.toml). The conveyor and row mux are simulated from their extracted layout (capacitance only) in every slice bench, the rest from the schematic. signoff's status reads "on the schematic" because these rows are not bound to one drawn cell. The model row compares the real-number model, fitted at each corner, with that transistor slice, and the full-scale row is the model's own; the sequencer and flow rows come from the logic benches and the OpenROAD flow.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole slice at typical: largest error of the 16 photodiode reads against each pixel's own integrated FD swing, times its row's fitted gain | at most 2 | 0.1254 | %FS | tt | 0.1254 | 0.1254 | met on the schematic |
| Whole slice at every corner: largest error of the 16 photodiode reads against each pixel's own integrated FD swing, times its row's fitted gain | at most 2 | 0.1458 | %FS | ss_cold | 0.1254 | 0.1458 | met on the schematic |
| Linearity residual of the DDS output over a 1.0 V FD swing below reset: largest deviation from the least-squares line, in % of the output span over that swing | at most 1 | 0.104 | %FS | ff_hot | 0.0231 | 0.104 | met on the schematic |
| Conveyor input resistance at 5 uA input current | at most 500 | 1.6781 | ohm | ff_hot | 1.0098 | 1.6781 | met on the schematic |
| Row read settled to 0.5 % of its final value, from the row bus switching from precharge to the conveyor | at most 400 | 351.16 | ns | ff_hot | 332 | 351.16 | met on the schematic |
| Rejection from a 1 MHz tone on the 1.8 V supply to the DDS output | at least 36 | 22.462 | dB | ff_hot | 22.462 | 39.604 | missed on the schematic |
| Row-to-row gain spread from conveyor and DDS, before calibration (sigma over mean, 0.007 is 0.7 %), mismatch at typical | at most 0.007 | 0.0060662 | 1 | tt, sigma/mean of 30 samples | 0.0060662 | 0.0060662 | met on the schematic |
| Read noise referred to FD, excluding FD reset noise; an estimate from .noise | at most 1 | 1.277 | mV | ff_hot | 0.6756 | 1.277 | missed on the schematic |
| Power of the slice from both supplies and all references, averaged over the read sequence | at most 1.1 | 0.731 | mW | tt | 0.731 | 0.731 | met on the schematic |
| Phase margin of the conveyor's regulation loop with the loaded row bus, over its input current range | at least 60 | 62.34 | deg | ff_hot | 62.34 | 78.269 | met on the schematic |
| Phase margin of the DDS amplifier's differential loop in its transfer phase | at least 60 | 89.363 | deg | ff_hot | 89.363 | 89.463 | met on the schematic |
| Phase margin of the DDS amplifier's common-mode loop | at least 45 | 86.918 | deg | ff_hot | 86.918 | 87.004 | met on the schematic |
| Phase margin of the DDS replica loop that holds the replica's drain at VCX, over its current range | at least 60 | 65.258 | deg | ss_cold | 65.258 | 68.512 | met on the schematic |
| Time from both supplies ramping up until the conveyor input and the DDS output common mode hold their operating points | at most 20 | 2.279 | us | ss_cold | 1.9064 | 2.279 | met on the schematic |
| Real-number model against the transistors on the DDS output across the FD sweep | at most 1 | 0.2703 | %FS | ff_hot | 0.0821 | 0.2703 | met on the schematic |
| Failures of the self-checking sequencer bench | at most 0 | 0 | count | tt | 0 | 0 | met |
| Sequencer outputs still unknown after reset | at most 0 | 0 | count | tt | 0 | 0 | met |
| Routing violations of the sequencer after the OpenROAD flow | at most 0 | 0 | count | tt | 0 | 0 | met |
| Worst setup or hold slack at the slow corner, 5 % derate | at least 0 | 0.75 | ns | tt | 0.75 | 0.75 | met |
| Worst setup or hold slack at the fast corner, 5 % derate | at least 0 | 0.237 | ns | tt | 0.237 | 0.237 | met |
| Linearity residual, stretch | at most 0.7 | 0.104 | %FS | ff_hot | 0.0231 | 0.104 | met on the schematic (stretch) |
| Supply rejection at 1 MHz, stretch | at least 46 | 22.462 | dB | ff_hot | 22.462 | 39.604 | missed on the schematic (stretch) |
| Largest voltage across any terminal pair of a 1.8 V device, from power-up through the first column read | at most 1.98 | 2.0877 | V | ff_hot | 2.0877 | 2.0877 | missed on the schematic |
| Largest voltage across any terminal pair of a 5 V device, from power-up through the first column read | at most 5.5 | 4.714 | V | ff_hot | 4.714 | 4.714 | met on the schematic |
| DDS differential output for a 1.0 V FD swing, from the model fitted at the corner; the next stage takes 1.0 V | at least 0.9, at most 1.1 | 0.9865 | V | ss_cold | 0.9865 | 0.99496 | met on the schematic |

Drawn conveyor and row mux (signoff/conveyor.toml), extracted.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input resistance at 5 uA of the drawn conveyor, entered through its drawn row mux on the conveyor switch, extracted | at most 500 | 1.6781 | ohm | ff_hot | 1.0098 | 1.6781 | met |
<!-- end of results table -->

The table above is from the CI run of 8f9e2a3, before the conveyor rail,
the supply groups and the new psrr bench. Section 10 of the datasheet gives
the figures of the later runs and says which run made each.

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
