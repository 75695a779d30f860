# Own check of LU.b and the wide-line spacing rules on every drawn leaf

RULES_GDS ?= $(LAYOUT_GDS)

.PHONY: rules

rules: $(RULES_GDS)
	@status=0; for gds in $(RULES_GDS); do $(PYTHON) layout/check_rules.py $$gds || status=1; done; exit $$status
