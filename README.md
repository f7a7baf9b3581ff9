# Safrix

Safrix is a current-mode readout slice for a low-power CMOS image sensor on
SKY130. Four photodiodes share one floating diffusion and one native readout
transistor that works in triode between a row drain bus and a column source
bus, so its current is linear in the FD voltage. A regulated-cascode current
conveyor holds each row bus at 0.4 V and copies the current to a fully
differential switched-capacitor DDS stage, which converts it back to a voltage
with a replica of the readout transistor and takes the difference of a reset
sample and a signal sample. The slice is two by two super pixels with a
SystemVerilog readout sequencer. The datasheet is doc/datasheet.rst.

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
<!-- end of results table -->

The rows still open are listed, with their reasons, in signoff/pending.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE, d_cosim and its Icarus bridge (ivlng) | every bench |
| Icarus Verilog 13 (`iverilog`, with libvvp) | the sequencer inside ngspice |
| SKY130 (sky130A) under `$PDK_ROOT` | device models |
| Python 3 with pytest | measurement scripts and their tests |

ngspice and Icarus must be the builds whose libvvp matches, as installed on
the project's machines; Debian's packages do not carry the d_cosim bridge.

## Use

| Command | What it does |
|---|---|
| `make readout` | the whole slice reading its photocurrent pattern at typical, with its figures |
| `make test` | what CI runs: the script tests, then `signoff run signoff/safrix.toml` whole |
| `make bench BENCH=settle CORNER=ss_cold` | one bench at one corner |
| `make bench-tt BENCH=psrr` (also `bench-ss_cold`, `bench-ff_hot`) | one bench, a target a corner |
| `make rtl` | builds the sequencer for d_cosim from source |
| `make cases` | rewrites the script test cases in tests/cases |

## Layout

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block, sizes with their reasons |
| benches | plain ngspice decks and the includes they share |
| rtl | the readout sequencer and its d_cosim wrapper |
| scripts | measurement scripts run after the decks, and generators |
| signoff | the configuration, the locked limits and the pending list |
| tests | script tests, their cases and planted faults |
| doc | datasheet, design notes and design review |
