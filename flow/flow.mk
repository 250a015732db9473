# Sequencer through the stock OpenROAD flow

.PHONY: seq-flow

seq-flow: build/seq/txpa_seq.v
	bash flow/seq_flow.sh
