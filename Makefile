# ==============================================================================
# Makefile  build, channel run and tests of gleanfront
# ==============================================================================

SIGNOFF_CONFIG := signoff/gleanfront.toml
BUILD          := build

IVERILOG := $(shell command -v iverilog)
VVP      := $(shell command -v vvp)
TCLSH    := $(shell command -v tclsh)
NGSPICE  := $(shell command -v ngspice)
SIGNOFF  := $(shell command -v signoff)
MAGIC    := $(shell command -v magic)
KLAYOUT  := $(shell command -v klayout)
OPENROAD := $(shell command -v openroad)
GNUPLOT  := $(shell command -v gnuplot)
PYTHON   := $(shell command -v python3)

MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT   := $(BUILD)/layout/amp_core.gds
MERGED   := $(BUILD)/layout/amp_core.merged.spice

.PHONY: all build layout sim plots datasheet flow seq transfer calibration spectrum test test-rtl test-scripts signoff edc-mismatch edges crossings clean

all: build

# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------
need = $(if $($(1)),,$(error $(2) not found on PATH))
need_file = $(if $(wildcard $(1)),,$(error $(1) not found: $(2)))

# ------------------------------------------------------------------------------
# Sequencer
# ------------------------------------------------------------------------------
build: $(BUILD)/rtl/gf_seq.vvp $(BUILD)/model/gf_model.vvp $(LAYOUT) $(MERGED)

$(BUILD)/rtl/gf_seq.vvp: rtl/gf_seq.sv
	$(call need,IVERILOG,iverilog)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $<

$(BUILD)/rtl/gf_seq_en_tb.vvp: rtl/gf_seq.sv tests/rtl/gf_seq_en_tb.sv tests/rtl/gf_seq_harness.svh tests/rtl/gf_seq_table.svh tests/rtl/gf_seq_checks.svh
	$(call need,IVERILOG,iverilog)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -I tests/rtl -o $@ rtl/gf_seq.sv tests/rtl/gf_seq_en_tb.sv

# ------------------------------------------------------------------------------
# Real-number model
# ------------------------------------------------------------------------------
MODEL_SOURCES := $(wildcard model/*.sv)

$(BUILD)/model/gf_model.vvp: rtl/gf_seq.sv $(MODEL_SOURCES)
	$(call need,IVERILOG,iverilog)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ rtl/gf_seq.sv $(MODEL_SOURCES)

# Sequencer bench around the model and reset test, as signoff runs them
seq:
	$(call need,TCLSH,tclsh)
	$(call need,IVERILOG,iverilog)
	$(call need,VVP,vvp)
	SIGNOFF_DIR=$(BUILD)/seq $(TCLSH) scripts/seq_bench.tcl

# ------------------------------------------------------------------------------
# Drawn amplifier core
# ------------------------------------------------------------------------------
layout: $(LAYOUT)

$(LAYOUT): layout/amp_core.tcl
	$(call need,MAGIC,magic)
	mkdir -p $(dir $@)
	rm -f $@
	cd $(dir $@) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/amp_core.tcl > magic.log 2>&1
	test -s $@ || { cat $(dir $@)magic.log >&2; exit 1; }

# Extracted netlist of the channel benches, fingers merged
$(MERGED): $(LAYOUT) layout/extract.tcl scripts/merge_fingers.tcl
	$(call need,MAGIC,magic)
	$(call need,TCLSH,tclsh)
	rm -f $@ $(dir $@)amp_core.fingers.spice
	cd $(dir $@) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/extract.tcl > extract.log 2>&1
	test -s $(dir $@)amp_core.fingers.spice || { cat $(dir $@)extract.log >&2; exit 1; }
	$(TCLSH) scripts/merge_fingers.tcl $(dir $@)amp_core.fingers.spice $@

# Boxes of a few layers for the datasheet figure
$(BUILD)/layout/amp_core_boxes.dat: $(LAYOUT) layout/boxes.py
	$(call need,KLAYOUT,klayout)
	$(KLAYOUT) -b -r layout/boxes.py -rd gds=$(LAYOUT) -rd out=$@

# ------------------------------------------------------------------------------
# Channel at typical
# ------------------------------------------------------------------------------
sim: build
	$(call need,SIGNOFF,signoff)
	$(call need,NGSPICE,ngspice)
	$(SIGNOFF) sim $(SIGNOFF_CONFIG) chan --corner tt

# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------
# Curves from the chan, noise and model runs at tt of a whole sign-off of the
# channel and from the drawn core, and the characteristics table from a
# whole sign-off of both configurations. A single run can stand in for each
# curve, given as its folder was passed to --out.
CHANNEL_SIGNOFF ?= $(BUILD)/signoff/gleanfront
CORE_SIGNOFF    ?= $(BUILD)/signoff/amp_core
CHAN_RUN        ?= $(CHANNEL_SIGNOFF)
NOISE_RUN       ?= $(CHANNEL_SIGNOFF)
MODEL_RUN       ?= $(CHANNEL_SIGNOFF)

plots: $(BUILD)/layout/amp_core_boxes.dat
	$(call need,GNUPLOT,gnuplot)
	$(call need_file,$(CHAN_RUN)/spec/chan/tt/chan_period.dat,make it with signoff sim $(SIGNOFF_CONFIG) chan --corner tt -j 1 --out $(CHAN_RUN))
	$(call need_file,$(NOISE_RUN)/spec/noise/tt/noise_density.dat,make it with signoff sim $(SIGNOFF_CONFIG) noise --corner tt -j 1 --out $(NOISE_RUN))
	$(call need_file,$(MODEL_RUN)/spec/model/tt/transfer.dat,make it with signoff sim $(SIGNOFF_CONFIG) model --corner tt -j 1 --out $(MODEL_RUN))
	$(GNUPLOT) -e "data='$(CHAN_RUN)/spec/chan/tt/chan_period.dat'; out='doc/period.png'" doc/plots/period.gp
	$(GNUPLOT) -e "data='$(NOISE_RUN)/spec/noise/tt/noise_density.dat'; out='doc/noise.png'" doc/plots/noise.gp
	$(GNUPLOT) -e "data='$(MODEL_RUN)/spec/model/tt/transfer.dat'; out='doc/transfer.png'" doc/plots/transfer.gp
	$(GNUPLOT) -e "data='$(BUILD)/layout/amp_core_boxes.dat'; out='doc/layout.png'" doc/plots/layout.gp

datasheet: plots
	$(call need,TCLSH,tclsh)
	$(call need,PYTHON,python3)
	$(TCLSH) scripts/datasheet_table.tcl doc/characteristics.rst \
	    signoff/gleanfront.toml $(CHANNEL_SIGNOFF) "transistors, core extracted" \
	    signoff/amp_core.toml $(CORE_SIGNOFF) "extracted core"

# ------------------------------------------------------------------------------
# Sequencer through the stock flow
# ------------------------------------------------------------------------------
flow:
	$(call need,TCLSH,tclsh)
	$(call need,OPENROAD,openroad)
	test -n "$(FLOW_HOME)" || { echo "flow: FLOW_HOME is not set" >&2; exit 1; }
	$(TCLSH) scripts/flow.tcl $(BUILD)/flow

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
test: test-rtl test-scripts

test-rtl: $(BUILD)/rtl/gf_seq_en_tb.vvp
	$(call need,VVP,vvp)
	$(VVP) -n $< | tee $(BUILD)/rtl/gf_seq_en_tb.log
	grep -q '^PASS gf_seq_en_tb' $(BUILD)/rtl/gf_seq_en_tb.log

# The sequencer's outputs tick by tick, which the tests hold the analog
# phases of benches/phases.spice to.
$(BUILD)/rtl/gf_seq_dump.txt: rtl/gf_seq.sv tests/rtl/gf_seq_dump_tb.sv tests/rtl/gf_seq_harness.svh
	$(call need,IVERILOG,iverilog)
	$(call need,VVP,vvp)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -I tests/rtl -o $(BUILD)/rtl/gf_seq_dump_tb.vvp rtl/gf_seq.sv tests/rtl/gf_seq_dump_tb.sv
	rm -f $@
	$(VVP) -n $(BUILD)/rtl/gf_seq_dump_tb.vvp +out=$@

test-scripts: $(BUILD)/rtl/gf_seq_dump.txt $(BUILD)/model/gf_model.vvp
	$(call need,TCLSH,tclsh)
	$(call need,NGSPICE,ngspice)
	$(call need,VVP,vvp)
	$(call need,PYTHON,python3)
	$(TCLSH) tests/scripts/all.tcl
	$(TCLSH) tests/scripts/flow.tcl
	$(TCLSH) tests/scripts/model.tcl
	$(TCLSH) tests/scripts/seq.tcl
	$(TCLSH) tests/scripts/records.tcl
	$(TCLSH) tests/scripts/datasheet.tcl
	$(TCLSH) tests/scripts/minutes.tcl
	$(TCLSH) tests/scripts/window.tcl

# ------------------------------------------------------------------------------
# Sign-off and recorded sweeps
# ------------------------------------------------------------------------------
signoff: build
	$(call need,SIGNOFF,signoff)
	$(SIGNOFF) run $(SIGNOFF_CONFIG)
	$(SIGNOFF) run signoff/amp_core.toml

# A recorded sweep: signoff sim with the given arguments, its output written
# to doc/runs/NAME.txt under the command and the time, failures too.
record = mkdir -p doc/runs $(BUILD); status=0; \
	$(SIGNOFF) sim $(1) --out $(BUILD)/$(2) > $(BUILD)/$(2).log 2>&1 || status=$$?; \
	{ echo "Command: signoff sim $(1)"; \
	  echo "Written: $$(date -u '+%Y-%m-%d %H:%M UTC'), exit $$status"; echo; \
	  cat $(BUILD)/$(2).log; } > doc/runs/$(2).txt; \
	cat doc/runs/$(2).txt; exit $$status

edc-mismatch: build
	$(call need,SIGNOFF,signoff)
	$(call record,sweeps/edc_mismatch.toml edc --corner tt,edc_mismatch)

# The four netdc cases at the three corners with 10 ns phase edges from
# analog sources (benches/phases.spice).
edges: build
	$(call need,SIGNOFF,signoff)
	$(call record,sweeps/edges.toml netdc_edges -j 3,edges)

# Each block's shortest bench, chan and noise at the crossing corners. A
# subset runs with, for example, CROSSING_CORNERS=ss_hot_high
# CROSSING_BENCHES="stab noise".
CROSSING_CORNERS ?=
CROSSING_BENCHES ?=

crossings: build
	$(call need,SIGNOFF,signoff)
	$(call need,TCLSH,tclsh)
	$(TCLSH) sweeps/crossings.tcl \
	    $(if $(CROSSING_CORNERS),-corners "$(CROSSING_CORNERS)") \
	    $(if $(CROSSING_BENCHES),-benches "$(CROSSING_BENCHES)")

# Long records of the real-number model, fitted at each corner from the block
# runs of the model bench
transfer calibration spectrum: build
	$(call need,SIGNOFF,signoff)
	$(call need,TCLSH,tclsh)
	$(TCLSH) sweeps/model_records.tcl $@

clean:
	rm -rf $(BUILD)
