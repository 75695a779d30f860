# Trim search cosimulation library for d_cosim

BUILD ?= build

COSIM_SOURCES := rtl/annbuf_trim.sv rtl/annbuf_trim_cosim.sv
COSIM_DIR := $(BUILD)/cosim
COSIM_WORK := $(COSIM_DIR)/vlnggen
COSIM_SO := $(COSIM_DIR)/annbuf_trim_cosim.so

.PHONY: cosim

cosim: $(COSIM_SO)

# vlnggen names its library after the first .v argument, so with .sv sources
# only it writes .so (and _obj_dir) in the current folder. It also exits 0 on
# a failed build, so the rule checks for the library itself.
$(COSIM_SO): $(COSIM_SOURCES) rtl/rtl.mk
	rm -rf $(COSIM_WORK)
	mkdir -p $(COSIM_WORK)
	cd $(COSIM_WORK) && ngspice vlnggen -- --top-module annbuf_trim_cosim \
		$(abspath $(COSIM_SOURCES)) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -s $(COSIM_WORK)/.so || { cat $(COSIM_WORK)/vlnggen.log; echo "vlnggen built no library"; exit 1; }
	mv $(COSIM_WORK)/.so $@
