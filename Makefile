# daybreak_txpa

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
SC_HD := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd
LIBERTY := $(SC_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
PYTHON ?= python3

LEAVES := txpa_inbuf txpa_div3 txpa_shsmux txpa_driver txpa_capbank
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlist synthesis osdi smoke pytest demo signoff test clean cputime results crossed plots

all: netlist synthesis layout model-build osdi

include layout/layout.mk
include tb/tb.mk
include flow/flow.mk
include model/model.mk
include doc/records.mk

# Leaf netlists from the schematics
# xschem runs one after another, because runs that start together can exit
# with no netlist.
netlist: $(NETLISTS)

build/netlist/%.spice: design/%.sch design/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  --rcfile $(XSCHEMRC) -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist: $@ has no .subckt $*"; rm -f $@; exit 1; }

.NOTPARALLEL: netlist

# Step bound of the transistor benches, compiled for ngspice
osdi: build/osdi/txpa_step_bound.osdi

build/osdi/%.osdi: bench/%.va
	@mkdir -p build/osdi
	openvaf -o $@ $<

# Sequencer synthesis to kit transistors
synthesis: build/seq/txpa_seq.spice

build/seq/txpa_seq.v: rtl/txpa_seq.sv rtl/txpa_seq_synth.tcl
	@mkdir -p build/seq
	LIBERTY=$(LIBERTY) TMPDIR=/tmp yosys -q -l build/seq/synth.log -c rtl/txpa_seq_synth.tcl

build/seq/txpa_seq.spice: build/seq/txpa_seq.v tools/seq2spice.py
	$(PYTHON) tools/seq2spice.py $< $(SC_HD)/spice/sky130_fd_sc_hd.spice $@

# Sequencer smoke run in Icarus
smoke: build/tb/smoke.vvp
	vvp -n $< | tee build/tb/smoke.log
	@grep -q ' 0 failed' build/tb/smoke.log

build/tb/smoke.vvp: tb/txpa_seq_smoke.sv rtl/txpa_seq.sv
	@mkdir -p build/tb
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s txpa_seq_smoke -o $@ $^ \
	  $(SC_HD)/verilog/primitives.v $(SC_HD)/verilog/sky130_fd_sc_hd.v

# Measurement script tests
pytest:
	$(PYTHON) -m pytest tests -v

# Whole circuit at the typical corner
demo: all
	signoff sim signoff/txpa.toml wake --corner tt
	signoff sim signoff/txpa.toml mixed --corner tt

# Sign-off on every configuration
signoff: all
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: all smoke pytest signoff

clean:
	rm -rf build

# CPU time of every bench at tt and ss_hot, recorded
cputime: all
	$(PYTHON) tools/cputime.py --corners tt,ss_hot --output doc/cputime.csv

# Block benches at the crossed corners, recorded
crossed: all
	$(PYTHON) tools/crossed.py --config bench/crossed.toml --output doc/crossed_corners.csv

# Datasheet plots from runs at tt
PLOTS := build/plots
plots: all
	rm -rf $(PLOTS) && mkdir -p $(PLOTS)
	for bench in peak fc3 wake; do \
	  signoff sim signoff/txpa.toml $$bench --corner tt --samples 0 --out $(PLOTS)/$$bench || exit 1; \
	done
	$(PYTHON) tools/plots.py --peak $(PLOTS)/peak/spec/peak/tt/tones.dat \
	  --fc3 $(PLOTS)/fc3/spec/fc3/tt/tones.dat --wake $(PLOTS)/wake/spec/wake/tt/tones.dat \
	  --label "$(LABEL)"

# README results from the last signoff run
results:
	$(PYTHON) tools/results.py --label "$(LABEL)"
