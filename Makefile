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

.PHONY: all netlist sim trim test signoff check-corner layout extract model-check datasheet clean

all: netlist cosim

netlist: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem, so make it first.
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

include rtl/rtl.mk

check-corner:
	@$(PYTHON) -c 'import sys; from annbuf import corners; corners.corner(sys.argv[1])' $(CORNER) 2>/dev/null \
	  || { echo "CORNER=$(CORNER) is no corner of signoff/annbuf.limits.toml (typ, slow, fast)"; exit 2; }
	@test -n "$(SPEED_$(SPEED))" || { echo "SPEED=$(SPEED): use fast or slow"; exit 2; }

# step and loop gain at one corner, through signoff's bench runner
sim: check-corner all
	signoff sim signoff/annbuf.toml step loopgain --corner $(CORNER) --at speed=$(SPEED_$(SPEED)) --samples 0 \
	  --out $(BUILD)/sim/$(CORNER)-$(SPEED) | grep -E 'settle_ns|pm_deg|gain_db|ugf_mhz|^row|runs failed|Not a sign-off'

trim: check-corner all
	$(PYTHON) -m annbuf.trim --corner $(CORNER) $(if $(filter-out 0,$(SEED)),--seed $(SEED)) --folder $(BUILD)/trim/$(CORNER)-$(SEED)

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/annbuf.toml

layout extract model-check datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1

clean:
	rm -rf $(BUILD)
