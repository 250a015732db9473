# Sequencer testbenches in Icarus

SEQ_CELLS := $(SC_HD)/verilog/primitives.v $(SC_HD)/verilog/sky130_fd_sc_hd.v
SEQ_ICARUS := iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#1

.PHONY: seq-bench seq-bench-build seq-reset seq-reset-build

# Self-checking bench around the model
seq-bench-build: build/tb/seq_bench.vvp

build/tb/seq_bench.vvp: tb/txpa_seq_tb.sv rtl/txpa_seq.sv model/txpa_model.sv
	@mkdir -p build/tb
	$(SEQ_ICARUS) -s txpa_seq_tb -o $@ $^ $(SEQ_CELLS)

seq-bench: build/tb/seq_bench.vvp
	vvp -n $<

# Reset test on the gate netlist
seq-reset-build: build/tb/seq_reset.vvp

build/tb/seq_deposit.svh: build/seq/txpa_seq.v tb/seq_deposit.py
	@mkdir -p build/tb
	$(PYTHON) tb/seq_deposit.py $< $@

build/tb/seq_reset.vvp: tb/txpa_seq_reset.sv build/tb/seq_deposit.svh build/seq/txpa_seq.v
	$(SEQ_ICARUS) -I build/tb -s txpa_seq_reset -o $@ tb/txpa_seq_reset.sv build/seq/txpa_seq.v $(SEQ_CELLS)

seq-reset: build/tb/seq_reset.vvp
	vvp -n $<
