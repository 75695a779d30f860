# verif targets

.PHONY: logic reset-test

logic: model cosim $(BUILD)/xschem/annbuf_slicer.spice
	$(PYTHON) -m annbuf.logic --folder $(BUILD)/logic

reset-test:
	$(PYTHON) -m annbuf.reset --folder $(BUILD)/reset
