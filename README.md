# Safrix

Safrix is a current-mode readout slice for a low-power CMOS image sensor on
SKY130. Four photodiodes share one floating diffusion and one native readout
transistor that works in triode between a row drain bus and a column source
bus, so its current is linear in the FD voltage. A regulated-cascode current
conveyor holds each row bus at 0.4 V and copies the current to a fully
differential switched-capacitor DDS stage, which converts it back to a voltage
with a replica of the readout transistor and takes the difference of a reset
sample and a signal sample. The slice is two by two super pixels with a
SystemVerilog readout sequencer. The conveyor and its row mux are drawn by a
klayout.db script, and every slice bench simulates them from their extracted
layout. The datasheet is doc/datasheet.rst.

```
 PD1..4 -TX- FD -- M5 (native, triode) -- ROW ---- row mux ---- conveyor X        Z
              |          |                 |      GND PRE CONV   (XS senses       |
            M0 reset    COL              row load                the bus side)    |
              |          |             (126 SP)                                   v
 VRST -- column mux    foot: GND or VCX                 replica M5R (triode, drain at VCX)
        (VRH | GND)    col load (48 rows)                 gate G ~ FD --> SC DDS --> OUTP/OUTN
 RST, TX from bootstrapped drivers (about 1.35 x VDDH)
```

## Results

<!-- results table: written by scripts/readme_table.py -->
From `signoff run signoff/safrix.toml, in .ci/run on a clean clone of commit 86f0ad8`; every figure is from the schematic (nothing is drawn yet).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole slice at typical: largest error of the 16 photodiode reads against each pixel's own integrated FD swing, times its row's fitted gain | at most 2 | 0.1496 | %FS | tt | 0.1496 | 0.1496 | met on the schematic |
| Whole slice at every corner: largest error of the 16 photodiode reads against each pixel's own integrated FD swing, times its row's fitted gain | at most 2 |  | %FS |  |  |  | not measured |
| Linearity residual of the DDS output over a 1.0 V FD swing below reset: largest deviation from the least-squares line, in % of the output span over that swing | at most 1 | 0.8701 | %FS | ff_hot | 0.2842 | 0.8701 | met on the schematic |
| Conveyor input resistance at 5 uA input current | at most 500 | 1.2905 | ohm | ff_hot | 0.82641 | 1.2905 | met on the schematic |
| Row read settled to 0.5 % of its final value, from the row bus switching from precharge to the conveyor | at most 400 | 430.75 | ns | tt | 368.59 | 430.75 | missed on the schematic |
| Rejection from a 1 MHz tone on the 1.8 V supply to the DDS output | at least 36 | 23.08 | dB | ff_hot | 23.08 | 31.187 | missed on the schematic |
| Row-to-row gain spread from conveyor and DDS, before calibration (sigma over mean, 0.007 is 0.7 %), mismatch at typical | at most 0.007 | 0.008695 | 1 | tt, sigma/mean of 30 samples | 0.008695 | 0.008695 | missed on the schematic |
| Read noise referred to FD, excluding FD reset noise; an estimate from .noise | at most 1 | 1.7243 | mV | ss_cold | 1.4391 | 1.7243 | missed on the schematic |
| Power of the slice from both supplies and all references, averaged over the read sequence | at most 1.1 | 0.73014 | mW | tt | 0.73014 | 0.73014 | met on the schematic |
| Phase margin of the conveyor's regulation loop with the loaded row bus, over its input current range | at least 60 | 68.732 | deg | ff_hot | 68.732 | 88.871 | met on the schematic |
| Phase margin of the DDS amplifier's differential loop in its transfer phase | at least 60 | 89.363 | deg | ff_hot | 89.363 | 89.463 | met on the schematic |
| Phase margin of the DDS amplifier's common-mode loop | at least 45 | 86.918 | deg | ff_hot | 86.918 | 87.004 | met on the schematic |
| Phase margin of the DDS replica loop that holds the replica's drain at VCX, over its current range | at least 60 | 66.594 | deg | ss_cold | 66.594 | 69.053 | met on the schematic |
| Time from both supplies ramping up until the conveyor input and the DDS output common mode hold their operating points | at most 20 | 1.9058 | us | ff_hot | 1.9045 | 1.9058 | met on the schematic |
| Real-number model against the transistors on the DDS output across the FD sweep | at most 1 |  | %FS |  |  |  | not measured |
| Failures of the self-checking sequencer bench | at most 0 |  | count |  |  |  | not measured |
| Sequencer outputs still unknown after reset | at most 0 |  | count |  |  |  | not measured |
| Routing violations of the sequencer after the OpenROAD flow | at most 0 |  | count |  |  |  | not measured |
| Worst setup or hold slack at the slow corner, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Worst setup or hold slack at the fast corner, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Linearity residual, stretch | at most 0.7 | 0.8701 | %FS | ff_hot | 0.2842 | 0.8701 | missed on the schematic (stretch) |
| Supply rejection at 1 MHz, stretch | at least 46 | 23.08 | dB | ff_hot | 23.08 | 31.187 | missed on the schematic (stretch) |
<!-- end of results table -->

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
| Python 3 with pytest | measurement scripts and their tests |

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
| `make cases` | rewrites the script test cases in tests/cases |

## Layout

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block, sizes with their reasons |
| layout | the klayout.db script of the drawn conveyor and row mux |
| benches | plain ngspice decks and the includes they share |
| rtl | the readout sequencer and its d_cosim wrapper |
| scripts | measurement scripts run after the decks, and generators |
| signoff | the configurations, the locked limits and the pending list |
| tests | script tests, their cases and planted faults |
| doc | datasheet, design notes and design review |
