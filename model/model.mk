# Real-number model: its bench, its tests and its command outside CI

MODEL_SOURCES := model/tansy_model.sv model/tansy_model_bench.sv

.PHONY: model-bench model-test model-run

# the model with the logic, compiled by Icarus
model-bench: build/model/tansy_model_bench.vvp

build/model/tansy_model_bench.vvp: $(MODEL_SOURCES) $(RTL_SOURCES) $(RTL_HEADERS)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -I rtl -s tansy_model_bench -o $@ $(RTL_SOURCES) $(MODEL_SOURCES)

model-test: stimuli
	$(PYTHON) -m pytest -q tests/test_model.py

# the model command at one corner, both mismatch samples, one run at a time
model-run: stimuli
	signoff sim $(CONFIG) model --corner $(CORNER) -j 1 --out build/work/model-$(CORNER)
