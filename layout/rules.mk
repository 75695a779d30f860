# Own check of LU.b and the wide-line spacing rules on the drawn amplifier

RULES_GDS ?= $(BUILD)/layout/annbuf_ota.gds

.PHONY: rules

rules:
	$(PYTHON) layout/check_rules.py $(RULES_GDS)
