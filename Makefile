# driftchaos build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
BUILD := build
SUBCELLS := integrator sign_vi
LEAVES := bias_cgm vm_replica chaos_core sa_comp
DRAWN := bias_cgm sa_comp
CELL_FILES := $(addprefix cells/,$(addsuffix .cell,$(SUBCELLS) $(filter-out $(DRAWN),$(LEAVES))))
NETLISTS := $(addprefix $(BUILD)/xschem/,$(addsuffix .spice,$(LEAVES)))

.PHONY: all sch check-sch netlist test signoff clean chaos-typical

all: check-sch netlist rtl

include mk/rtl.mk

# Cells not yet drawn in xschem are generated from their cell files and committed
sch:
	$(PYTHON) tools/schgen.py $(CELL_FILES)

check-sch:
	$(PYTHON) tools/schgen.py --check $(CELL_FILES)

netlist: $(NETLISTS)

# xschem wants a writable ~/.xschem, and undo in memory when many runs start at once
$(BUILD)/xschem/%.spice: cells/%.sch $(wildcard cells/*.sch cells/*.sym)
	@mkdir -p $(BUILD)/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl "append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells; set top_is_subckt 1; set undo_type memory" \
	  -o $(BUILD)/xschem -N $*.spice $<
	@grep -q '^.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

test: all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/driftchaos.toml
	@echo "signoff/pending:"; cat signoff/pending

signoff: all
	signoff run signoff/driftchaos.toml

# Main job: chaos bench at typical, with attractor and spectrum plots
chaos-typical: all
	signoff sim signoff/driftchaos.toml chaos --corner tt --samples 0
	$(PYTHON) benches/chaos_post.py --raw $(BUILD)/signoff/driftchaos.sim.chaos/spec/chaos/tt/chaos.raw --plot doc/plots

clean:
	rm -rf $(BUILD)
