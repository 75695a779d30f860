# Drawn leaves: a GDS from each Magic script layout/CELL.tcl, one picture of them, and their extractions

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_CELLS := $(sort $(basename $(notdir $(wildcard layout/annbuf_*.tcl))))
LAYOUT_GDS := $(LAYOUT_CELLS:%=$(BUILD)/layout/%.gds)
LAYOUT_PNG := doc/annbuf_layout.png

layout: $(LAYOUT_GDS) $(LAYOUT_PNG)

# Magic carries on after a Tcl error, so its log is searched as well. Magic writes rppd without EXTBlock,
# which KLayout then adds over each resistor's salicide block.
$(BUILD)/layout/%.gds: layout/%.tcl layout/draw.tcl layout/extblock.py
	@mkdir -p $(@D)
	@rm -f $@
	LAYOUT_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(@D)/$*.log 2>&1
	@! grep -n '^Error' $(@D)/$*.log && test -s $@ || { echo "magic wrote no $@, see $(@D)/$*.log"; rm -f $@; exit 1; }
	$(PYTHON) layout/extblock.py $@ || { rm -f $@; exit 1; }

# the amplifier first, then the other leaves by name
$(LAYOUT_PNG): $(LAYOUT_GDS) layout/layout_png.py
	klayout -zz -r layout/layout_png.py -rd gds="$(filter %annbuf_ota.gds,$(LAYOUT_GDS)) $(filter-out %annbuf_ota.gds,$(LAYOUT_GDS))" -rd png=$@

# Each leaf is extracted through its own configuration. Two extractions at once collide, also from two makes,
# so each waits for a lock.
EXTRACTED := $(LAYOUT_CELLS:%=$(BUILD)/extracted/%.spice)

$(BUILD)/extracted/%.spice: $(BUILD)/layout/%.gds $(BUILD)/xschem/%.spice
	@mkdir -p $(BUILD)
	flock $(BUILD)/.extract.lock signoff extract signoff/$*.toml $*

# ota's gain row, then step and loop gain, at one corner
extract: check-corner netlist $(EXTRACTED)
	@mkdir -p $(BUILD)/extract
	@for run in "signoff/annbuf_ota.toml ota --at speed=1 --at vcm=0.25,0.35,0.45" \
	            "signoff/annbuf.toml step loopgain --at speed=$(SPEED_$(SPEED))"; do \
	  set -- $$run; log=$(BUILD)/extract/$(CORNER)-$$2.log; \
	  echo "signoff sim $$run --corner $(CORNER) (log in $$log)"; \
	  signoff sim $$run --corner $(CORNER) --samples 0 --out $(BUILD)/extract/$(CORNER)-$$2 > $$log 2>&1; \
	  grep -E '^(ota|step|loopgain) $(CORNER) .*: [a-z_0-9]+=|Schematic of|runs failed' $$log \
	    || { echo "make extract: no figures, see $$log"; exit 1; }; \
	done
