# ==============================================================================
# Makefile      Safrix builds, benches and checks
# ==============================================================================

CONFIG  ?= signoff/safrix.toml
BENCH   ?= readout
CORNER  ?= tt
PYTHON  ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
IVERILOG ?= iverilog

RTL     := rtl/safrix_sequencer.sv rtl/safrix_sequencer_cosim.sv rtl/safrix_ctrl.svh
COSIM   := build/rtl/safrix_sequencer_cosim.vvp
ROW0    := build/cells/safrix_slice_row0.spice
CORNERS := tt ss_cold ff_hot

.PHONY: all rtl netlists layout readout bench corners crossings m5 signoff unit test cases clean \
        sequencer flow model crosstalk psrr-split plots records transfer frame $(addprefix bench-,$(CORNERS))

all: rtl

# ------------------------------------------------------------------------------
# Sequencer for d_cosim
# ------------------------------------------------------------------------------

rtl: $(COSIM)

$(COSIM): $(RTL)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -I rtl -o $@ $(filter %.sv,$(RTL))

# ------------------------------------------------------------------------------
# Slice with row 0's read chain alone, for the benches that read row 0
# ------------------------------------------------------------------------------

netlists: $(ROW0)

$(ROW0): cells/safrix_slice.spice scripts/slice_row0.py
	@mkdir -p $(dir $@)
	$(PYTHON) scripts/slice_row0.py $< $@

# ------------------------------------------------------------------------------
# Drawn conveyor and row mux
# ------------------------------------------------------------------------------

layout:
	$(KLAYOUT_PYTHON) layout/safrix_core.py build/gds

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

readout: rtl netlists layout
	signoff sim $(CONFIG) readout --corner tt

bench: rtl netlists layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

$(addprefix bench-,$(CORNERS)): bench-%: rtl netlists layout
	signoff sim $(CONFIG) $(BENCH) --corner $*

corners: $(addprefix bench-,$(CORNERS))

# block benches at the range crossings, results in build/crossings/results.txt
crossings: rtl netlists layout
	bash scripts/crossings.sh

# M5 alone has no supply, so it runs outside the slice's configuration
m5:
	@mkdir -p build
	@printf 'include = "signoff/safrix.limits.toml"\n[library]\ncells = []\n[[bench]]\nname = "m5"\ndeck = "benches/m5_sweep.sp"\n' > build/m5.toml
	for corner in $(CORNERS); do signoff sim build/m5.toml m5 --corner $$corner || exit 1; done

# ------------------------------------------------------------------------------
# Sequencer and model
# ------------------------------------------------------------------------------

# self-checking bench and reset test in Icarus, figures in build/sequencer
sequencer:
	bash scripts/sequencer.sh

# stock OpenROAD flow on sky130_fd_sc_hd, run in build/flow
flow:
	bash scripts/flow.sh

# model fitted at each corner against the transistor slice
model: rtl netlists layout
	for corner in $(CORNERS); do signoff sim $(CONFIG) model --corner $$corner || exit 1; done

# ------------------------------------------------------------------------------
# Datasheet records
# ------------------------------------------------------------------------------

# column-bus crosstalk at every corner, in build/crosstalk_CORNER
crosstalk: rtl netlists layout
	for corner in $(CORNERS); do signoff sim $(CONFIG) crosstalk --corner $$corner --out build/crosstalk_$$corner || exit 1; done

# supply tone split by 1.8 V pin group, in build/psrr_split/CORNER
psrr-split: rtl netlists layout
	$(PYTHON) scripts/psrr_split.py --corner $(CORNER)

# datasheet plots from sign-off run folders, named in each caption
PLOT_RUNS ?= build/signoff/safrix
RUN_NAME  ?= working tree
plots: layout
	$(PYTHON) scripts/plots.py --run "$(RUN_NAME)" --klayout-python $(KLAYOUT_PYTHON) $(PLOT_RUNS)

# model records, too long for CI, in build/records
RECORDS := build/records

records: transfer frame

transfer: netlists layout
	for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) model_card --corner $$corner --out $(RECORDS)/card_$$corner || exit 1; \
	done
	$(PYTHON) scripts/records.py transfer --cards $(RECORDS)/card --out $(RECORDS)

frame: netlists layout
	signoff sim $(CONFIG) model_card --corner tt --out $(RECORDS)/card_tt
	signoff sim $(CONFIG) gain --corner tt --samples 30 --out $(RECORDS)/gain
	$(PYTHON) scripts/records.py frame --cards $(RECORDS)/card --gain $(RECORDS)/gain --out $(RECORDS)

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

cases:
	$(PYTHON) tests/cases/make_cases.py
	$(PYTHON) tests/cases/records_cases.py

unit:
	$(PYTHON) -m pytest -q tests

signoff: rtl netlists layout
	signoff run $(CONFIG)

test: rtl netlists layout
	@bash scripts/check.sh

clean:
	rm -rf build
