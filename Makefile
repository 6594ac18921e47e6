# Konlad build and tests

IVERILOG ?= iverilog -g2012 -Wall
PYTHON ?= python3
BUILD := build
RTL_BUILD := $(BUILD)/rtl

RTL_BENCHES := konlad_sar_tb konlad_sar_reset_tb

.PHONY: all rtl test-rtl test-python signoff trim crossings test clean

all: rtl

# Logic for d_cosim, the trim computation and the real-number model
rtl: $(RTL_BUILD)/konlad_sar.vvp $(RTL_BUILD)/konlad_trim.vvp $(RTL_BUILD)/konlad_model_run.vvp

$(RTL_BUILD)/konlad_sar.vvp: rtl/konlad_sar_cosim.sv rtl/konlad_sar.sv | $(RTL_BUILD)
	$(IVERILOG) -s konlad_sar_cosim -o $@ $^

$(RTL_BUILD)/konlad_trim.vvp: rtl/konlad_trim.sv | $(RTL_BUILD)
	$(IVERILOG) -s konlad_trim -o $@ $^

$(RTL_BUILD)/konlad_model_run.vvp: benches/konlad_model_run.sv model/konlad_model.sv rtl/konlad_sar.sv | $(RTL_BUILD)
	$(IVERILOG) -s konlad_model_run -o $@ $^

$(RTL_BUILD)/%_tb.vvp: rtl/konlad_sar.sv tests/rtl/%_tb.sv | $(RTL_BUILD)
	$(IVERILOG) -s $*_tb -o $@ $^

$(RTL_BUILD):
	mkdir -p $@

# Drawn string core
PYTHON_EXE ?= python3
LAYOUT_BUILD := $(BUILD)/layout

.PHONY: layout
layout: $(LAYOUT_BUILD)/konlad_string.gds

# The kit's PCell library writes its preprocessed modules into the temporary folder under fixed
# names, so two layout builds at once (the fault builds) must not share one.
$(LAYOUT_BUILD)/konlad_string.gds: layout/konlad_string.py spice/konlad_string.py
	mkdir -p $(LAYOUT_BUILD)/pcell-tmp
	TMPDIR=$(abspath $(LAYOUT_BUILD)/pcell-tmp) $(PYTHON_EXE) layout/konlad_string.py

# Magic's extraction, reduced for simulation: fingers joined, couplings off the DAC path grounded
.PHONY: extract
extract: $(BUILD)/extracted/konlad_string.reduced.spice

$(BUILD)/extracted/konlad_string.reduced.spice: $(LAYOUT_BUILD)/konlad_string.gds layout/reduce_extraction.py
	signoff extract layout/extract.toml konlad_string
	$(PYTHON) layout/reduce_extraction.py $(BUILD)/extracted/konlad_string.spice $@

# Icarus testbenches and trim cases
test-rtl: rtl $(RTL_BENCHES:%=$(RTL_BUILD)/%.vvp)
	$(PYTHON) tests/rtl/run.py $(RTL_BUILD)

# Bench measurements and the whole-converter bench scripts
test-python: rtl
	$(PYTHON_EXE) -m unittest discover -s tests -p 'test_*.py' -v

# Every configuration in signoff/, whole; only SIGNOFF PASS is signed off
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: rtl extract
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

# Production trim words from the trim bench at tt
# The bench fails while trim/words is stale, so its log is read rather than its verdict.
TRIM_LOG := $(BUILD)/signoff/konlad.sim.trim/spec/trim/tt/command.log

trim: rtl
	-signoff sim signoff/konlad.toml trim --corner tt
	mkdir -p trim
	$(PYTHON) benches/adc.py words $(TRIM_LOG) > trim/words.new
	mv trim/words.new trim/words
	cat trim/words

# The project's own LU.b and wide-metal spacing measurement on the drawn string
.PHONY: rules
rules: layout
	$(PYTHON_EXE) layout/rules.py $(BUILD)/layout/konlad_string.gds konlad_string

# Each block's shortest benches at the crossings of the corners, outside CI
# signoff leaves its table of rows in build/crossings/spec/table.md, and the log keeps every figure.
CROSSINGS := ss_cold_fast_rc,ff_hot_low_vdd_slow_rc,ss_hot_fast_rc
CROSSING_BENCHES := string_dc settling startup cmfb comparator

crossings: rtl
	mkdir -p $(BUILD)
	signoff sim crossings/konlad_crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 \
	    -j $$(nproc) --out $(BUILD)/crossings > $(BUILD)/crossings.log 2>&1; \
	    status=$$?; cat $(BUILD)/crossings.log; exit $$status
	cat $(BUILD)/crossings/spec/table.md

# Stock OpenROAD flow on the SAR logic, in build/flow
.PHONY: flow
flow:
	bash flow/run.sh

# Datasheet table and curves, from the spec folder of a whole sign-off run
# matplotlib stays out of the system Python, so the plots run in a venv of their own under build/.
DOC_RUN ?= $(BUILD)/signoff/konlad/spec
PLOT_VENV := $(BUILD)/plot-venv
LINEARITY_NOTE ?= signoff run signoff/konlad.toml, linearity bench at tt without mismatch, real-number model with the extracted string
SPECTRUM_NOTE ?= signoff run signoff/konlad.toml, spectrum bench at tt, real-number model with the extracted string
# the mismatch sample with the worst INL in the run, and its note
WORST_SAMPLE ?= ff_hot_sample_7
WORST_NOTE ?= signoff run signoff/konlad.toml, linearity bench at $(WORST_SAMPLE), real-number model with the extracted string

.PHONY: datasheet datasheet-table plots
datasheet: datasheet-table plots

datasheet-table:
	$(PYTHON) doc/electrical_table.py doc/electrical_table.rst --table $(DOC_RUN)/table.md
	$(PYTHON) doc/trim_table.py $(DOC_RUN)/trim_steps/tt/trim_steps.txt doc/trim_table.rst

$(PLOT_VENV)/installed:
	$(PYTHON) -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/pip install --quiet matplotlib
	touch $@

plots: $(PLOT_VENV)/installed
	$(PLOT_VENV)/bin/python doc/plots.py linearity $(DOC_RUN)/linearity/tt/linearity.txt doc/plots/konlad_linearity.png \
	    --note "$(LINEARITY_NOTE)"
	$(PLOT_VENV)/bin/python doc/plots.py linearity $(DOC_RUN)/linearity/$(WORST_SAMPLE)/linearity.txt \
	    doc/plots/konlad_linearity_worst.png --note "$(WORST_NOTE)"
	$(PLOT_VENV)/bin/python doc/plots.py spectrum $(DOC_RUN)/spectrum/tt/spectrum.txt doc/plots/konlad_spectrum.png \
	    --note "$(SPECTRUM_NOTE)"

test: test-rtl test-python rules signoff

clean:
	rm -rf $(RTL_BUILD)
