# Drawn amplifier: GDS and picture from the Magic script, and benches on its extraction

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_GDS := $(BUILD)/layout/annbuf_ota.gds
LAYOUT_PNG := doc/annbuf_ota_layout.png

layout: $(LAYOUT_GDS) $(LAYOUT_PNG)

# Magic carries on after a Tcl error, so its log is searched as well.
$(LAYOUT_GDS): layout/annbuf_ota.tcl
	@mkdir -p $(@D)
	@rm -f $@
	LAYOUT_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/annbuf_ota.tcl < /dev/null > $(@D)/annbuf_ota.log 2>&1
	@! grep -n '^Error' $(@D)/annbuf_ota.log && test -s $@ || { echo "magic wrote no $@, see $(@D)/annbuf_ota.log"; rm -f $@; exit 1; }

$(LAYOUT_PNG): $(LAYOUT_GDS) layout/layout_png.py
	klayout -zz -r layout/layout_png.py -rd gds=$< -rd png=$@

EXTRACTED := $(BUILD)/extracted/annbuf_ota.spice

$(EXTRACTED): $(LAYOUT_GDS) $(BUILD)/xschem/annbuf_ota.spice
	signoff extract signoff/annbuf_ota.toml annbuf_ota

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
