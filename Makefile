# annbuf build and run targets

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

PYTHON ?= python3
BUILD := build
CORNER ?= typ
SPEED ?= fast
SEED ?= 0
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)
SPEED_fast := 1
SPEED_slow := 0

.PHONY: all netlist sim trim hold test signoff schematic-figures check-corner layout extract datasheet clean

all: netlist cosim model

netlist: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem, so make it first.
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

include rtl/rtl.mk
include layout/layout.mk
include layout/rules.mk
include model/model.mk
include verif/verif.mk
include flow/flow.mk

check-corner:
	@$(PYTHON) -c 'import sys; from annbuf import corners; corners.corner(sys.argv[1])' $(CORNER) 2>/dev/null \
	  || { echo "CORNER=$(CORNER) is no corner of signoff/annbuf.limits.toml (typ, slow, fast)"; exit 2; }
	@test -n "$(SPEED_$(SPEED))" || { echo "SPEED=$(SPEED): use fast or slow"; exit 2; }

# step and loop gain at one corner, through signoff's bench runner. Only the runs' own figures are printed,
# because signoff's row verdicts would hold rows of the other range to these runs.
sim: check-corner all layout
	@mkdir -p $(BUILD)/sim
	@echo "signoff sim signoff/annbuf.toml step loopgain --corner $(CORNER) --at speed=$(SPEED_$(SPEED)) (log in $(BUILD)/sim/$(CORNER)-$(SPEED).log)"
	@signoff sim signoff/annbuf.toml step loopgain --corner $(CORNER) --at speed=$(SPEED_$(SPEED)) --samples 0 \
	  --out $(BUILD)/sim/$(CORNER)-$(SPEED) > $(BUILD)/sim/$(CORNER)-$(SPEED).log 2>&1; \
	grep -E '^(step|loopgain) $(CORNER) (.* )?speed=$(SPEED_$(SPEED))(\.0)?[ :]' $(BUILD)/sim/$(CORNER)-$(SPEED).log \
	  > $(BUILD)/sim/$(CORNER)-$(SPEED).runs; \
	cat $(BUILD)/sim/$(CORNER)-$(SPEED).runs; \
	if ! grep -q . $(BUILD)/sim/$(CORNER)-$(SPEED).runs \
	  || grep -qvE ': [a-z_0-9]+=[-+.0-9e]+(, [a-z_0-9]+=[-+.0-9e]+)*$$' $(BUILD)/sim/$(CORNER)-$(SPEED).runs; then \
	  echo "make sim: a run gave no figures, see $(BUILD)/sim/$(CORNER)-$(SPEED).log"; exit 1; fi

trim: check-corner all $(EXTRACTED)
	$(PYTHON) -m annbuf.trim --corner $(CORNER) $(if $(filter-out 0,$(SEED)),--seed $(SEED)) --folder $(BUILD)/trim/$(CORNER)-$(SEED)

hold: check-corner all $(EXTRACTED)
	$(PYTHON) -m annbuf.hold --corner $(CORNER) $(if $(filter-out 0,$(SEED)),--seed $(SEED)) --folder $(BUILD)/hold/$(CORNER)-$(SEED)

test:
	$(PYTHON) -m pytest -q tests

CONFIGS := annbuf_ota annbuf_bias annbuf_dac annbuf_fbsw annbuf_slicer annbuf

signoff: all layout
	@for config in $(CONFIGS); do signoff run signoff/$$config.toml || exit 1; done

# Every binding row with each leaf on its schematic, nominal runs at the three corners, into
# doc/schematic_figures.csv for the datasheet. It runs outside CI, JOBS simulations at a time.
JOBS ?= 6
schematic-figures: all
	$(PYTHON) -m annbuf.schematic --jobs $(JOBS)

# from the last make signoff (build/signoff), so it runs nothing itself
datasheet:
	$(PYTHON) -m annbuf.datasheet

clean:
	rm -rf $(BUILD)
