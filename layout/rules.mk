# Own checks of every drawn leaf: LU.b and the wide-line spacing rules on its GDS, and the schematic's finger
# widths in its extraction

RULES_GDS ?= $(LAYOUT_GDS)

.PHONY: rules

rules: $(RULES_GDS) $(NETLISTS) $(EXTRACTED)
	@status=0; for gds in $(RULES_GDS); do $(PYTHON) layout/check_rules.py $$gds || status=1; done; \
	for cell in $(LAYOUT_CELLS); do \
	  $(PYTHON) layout/check_fingers.py $$cell $(BUILD)/xschem/$$cell.spice $(BUILD)/extracted/$$cell.spice || status=1; \
	done; exit $$status
