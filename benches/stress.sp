* stress.sp      Largest voltage across every rated device

* ==============================================================================
* stress.sp      Largest voltage across every rated device
* ==============================================================================

.include $ROOT/cells/safrix_dds.spice
.include $ROOT/cells/safrix_slice.spice

* Power-up, the initial reset and the first column read of both rows, in
* which every control of the slice switches at least once: RST, TX, the row
* mux, the feet, the column mux and the DDS phases.
.param trelease=1u
.param tone=0 precharge=0.4
Vvrh vrh_src 0 dc 1.7 pwl(0 0 0.5u 1.7)
.include $ROOT/benches/slice.inc
.include $ROOT/benches/sequencer.inc
.include $ROOT/benches/pattern.inc

* The readout runs with the truncation tolerance at 7, which lets a floating
* node such as the inner node of a series stack jump by volts in one step.
* Those jumps are not in the circuit, so this bench takes the tolerance back
* to 1. The relative tolerance is 1e-4: at 1e-3 the 1.8 V figure moved by
* 28 mV against a run at 1e-4, and 1e-4 costs about a minute more a run.
.option xtrtol=1 trtol=1 reltol=1e-4

.control
* every node is kept, because the check reads them all
listing expand > stress_listing.txt
* The step is held at 1 ns: at 2 ns the run at ff_hot stopped at 9.8 us on a
* time reversal in the sequencer's co-simulation, which a rejected longer
* step causes.
tran 1n 11.5u 0 1n uic

* ngspice takes a '>' on any command line as its own redirection, so the
* script writes its file itself
shell python3 $ROOT/scripts/stress.py pairs stress_listing.txt stress_pairs.cir
source stress_pairs.cir
.endc

.end
