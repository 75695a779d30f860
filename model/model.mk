# model targets

MODEL_OSDI := $(BUILD)/model/annbuf.osdi
MODEL_RUN = $(BUILD)/model/$(CORNER)

.PHONY: model model-check model-sweep

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/annbuf.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# fit at one corner, then the model's and the transistors' steps (the extracted amplifier)
model-check: check-corner netlist $(EXTRACTED) model
	$(PYTHON) -m annbuf.model --corner $(CORNER) --folder $(MODEL_RUN) --jobs 2
	@echo "fitted parameters in $(MODEL_RUN)/model_fit.txt"

# the same fit, then step size and source resistance through the model
model-sweep: check-corner netlist $(EXTRACTED) model
	$(PYTHON) -m annbuf.model --corner $(CORNER) --folder $(MODEL_RUN) --jobs 2 --sweep
	@echo "table in $(MODEL_RUN)/sweep.md"
