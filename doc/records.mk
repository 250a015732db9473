# Records too long for CI

RECORDS_RUNS := build/records
FAULT_TREE := $(RECORDS_RUNS)/fault_tree
FAULT_PATCH := tests/faults/shsmux_overlap_short.patch
MODEL_CORNERS := tt ss_hot ss_cold ff_hot
SWEEP_CORNERS := tt ss_hot ss_cold
model_params = $(RECORDS_RUNS)/model_$(1)/spec/model/$(1)/model.params
MODEL_INPUTS := $(MODEL_SOURCES) model/characterise.py $(wildcard bench/model/*.spice) bench/peak.spice \
  $(NETLISTS) build/layout/txpa_array.spice

.PHONY: records mode-change model-records model-backoff model-spur-map model-agreement model-fault combiner-sweep

records: mode-change model-records

model-records: model-backoff model-spur-map model-agreement model-fault

# Mode change in RUN, whole circuit at tt
# signoff refuses a used output folder, so each run starts from an empty one.
mode-change: all
	rm -rf $(RECORDS_RUNS)/mode_change
	signoff sim signoff/txpa.toml mode_change --corner tt --out $(RECORDS_RUNS)/mode_change
	$(PYTHON) model/mode_change.py --strict \
	  --data $(RECORDS_RUNS)/mode_change/spec/mode_change/tt/tones.dat \
	  --csv doc/mode_change.csv --png doc/mode_change.png \
	  --run "signoff sim signoff/txpa.toml mode_change --corner tt"

# Characterise the model at one corner
# Each record runs bench model itself. The log keeps the netlist line that
# signoff prints, which the agreement record quotes. A missed model_peak row
# still belongs in the records, so the log is kept whenever the bench printed
# its figures.
$(RECORDS_RUNS)/model_%.log: $(MODEL_INPUTS)
	rm -rf $(RECORDS_RUNS)/model_$* $@
	mkdir -p $(RECORDS_RUNS)
	signoff sim signoff/txpa.toml model --corner $* --out $(RECORDS_RUNS)/model_$* \
	  > $@.part 2>&1; status=$$?; cat $@.part; \
	if [ $$status -eq 0 ] || grep -q '^error_db = ' $(RECORDS_RUNS)/model_$*/spec/model/$*/command.log; \
	then mv $@.part $@; else exit 1; fi

model-backoff: $(RECORDS_RUNS)/model_tt.log $(RECORDS_RUNS)/model_ss_hot.log build/model/txpa_model_run.vvp
	$(PYTHON) model/backoff.py \
	  --params tt=$(call model_params,tt) --params ss_hot=$(call model_params,ss_hot) \
	  --csv doc/model_backoff.csv --png doc/model_backoff.png \
	  --run "signoff sim signoff/txpa.toml model, once at tt and once at ss_hot"

model-spur-map: $(RECORDS_RUNS)/model_tt.log build/model/txpa_model_run.vvp
	$(PYTHON) model/spur_map.py --params $(call model_params,tt) \
	  --csv doc/model_spur_map.csv --png doc/model_spur_map.png \
	  --run "signoff sim signoff/txpa.toml model --corner tt"

model-agreement: $(MODEL_CORNERS:%=$(RECORDS_RUNS)/model_%.log)
	$(PYTHON) model/agreement.py $(foreach corner,$(MODEL_CORNERS),--corner $(corner)=$(RECORDS_RUNS)/model_$(corner)) \
	  --view "$$(grep -m1 '^Not a sign-off' $< | sed 's/^Not a sign-off. //; s/; runs in .*//')" \
	  --csv doc/model_agreement.csv \
	  --run "signoff sim signoff/txpa.toml model, once at each corner"

# Characterise a copy of the tree at tt, then the same copy with the mux fault
# Both runs take one snapshot, so that only the fault tells them apart. Only the
# build's netlists, layout, sequencer, model and the benches' compiled step
# bound go into the copy.
model-fault: $(NETLISTS) build/layout/txpa_array.spice build/seq/txpa_seq.spice osdi
	rm -rf $(FAULT_TREE)
	mkdir -p $(FAULT_TREE)
	rsync -a --exclude /.git --include '/build/' --include '/build/netlist/***' --include '/build/layout/***' \
	  --include '/build/seq/***' --include '/build/model/***' --include '/build/osdi/***' --exclude '/build/*' \
	  ./ $(FAULT_TREE)/
	cd $(FAULT_TREE) && $(MAKE) netlist model-build
	cd $(FAULT_TREE) && signoff sim signoff/txpa.toml model --corner tt --out $(RECORDS_RUNS)/model_clean
	cd $(FAULT_TREE) && patch -p1 < $(FAULT_PATCH) && $(MAKE) netlist
	cd $(FAULT_TREE) && signoff sim signoff/txpa.toml model --corner tt --out $(RECORDS_RUNS)/model_faulted
	$(PYTHON) model/fault_shift.py --model "vvp -n $(FAULT_TREE)/build/model/txpa_model_run.vvp" \
	  --clean $(FAULT_TREE)/$(RECORDS_RUNS)/model_clean/spec/model/tt/model.params \
	  --faulted $(FAULT_TREE)/$(RECORDS_RUNS)/model_faulted/spec/model/tt/model.params \
	  --logs $(FAULT_TREE)/$(RECORDS_RUNS)/model_clean/spec/model/tt/command.log \
	    $(FAULT_TREE)/$(RECORDS_RUNS)/model_faulted/spec/model/tt/command.log \
	  --csv doc/fault_shsmux_model.csv \
	  --run "signoff sim signoff/txpa.toml model --corner tt on a copy of the tree, before and after $(FAULT_PATCH)"

# Sweep the combiner and the unit capacitance on the model
# make -j3 characterises the three corners at once; the sweep then runs three
# model runs at a time.
combiner-sweep: $(SWEEP_CORNERS:%=$(RECORDS_RUNS)/model_%.log) build/model/txpa_model_run.vvp
	rm -rf $(RECORDS_RUNS)/combiner_sweep
	$(PYTHON) model/combiner_sweep.py $(foreach corner,$(SWEEP_CORNERS),--params $(corner)=$(call model_params,$(corner))) \
	  --work $(RECORDS_RUNS)/combiner_sweep --jobs 3 --csv doc/combiner_sweep.csv --png doc/combiner_sweep.png \
	  --run "signoff sim signoff/txpa.toml model, once at each of tt, ss_hot and ss_cold, at commit $$(git describe --always --dirty)"
