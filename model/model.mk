# Real-number model

MODEL_SOURCES := model/txpa_model.sv model/txpa_model_run.sv

.PHONY: model-build

model-build: build/model/txpa_model_run.vvp

build/model/txpa_model_run.vvp: $(MODEL_SOURCES)
	@mkdir -p build/model
	iverilog -g2012 -s txpa_model_run -o $@ $(MODEL_SOURCES)
