# driftchaos build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
BUILD := build
SUBCELLS := integrator sign_vi
LEAVES := bias_cgm vm_replica chaos_core sa_comp
CELL_FILES := $(addprefix cells/,$(addsuffix .cell,$(SUBCELLS) $(LEAVES)))
NETLISTS := $(addprefix $(BUILD)/xschem/,$(addsuffix .spice,$(LEAVES)))

.PHONY: all sch check-sch netlist test signoff clean chaos-typical crossings

all: check-sch netlist rtl

include mk/rtl.mk

# Schematics are generated from the cell files and committed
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

# Block benches at the corner crossings, outside CI, two simulations at a time
CROSSINGS_CONFIG := crossings/driftchaos_crossings.toml
CROSSINGS_BENCHES := bias_gm bias_start vm_start rail_loop integrator core_a sign_vi sa_comp
CROSSINGS_CORNERS := slow_cold_rc_low,fast_hot_rc_high,typical_rc_low,typical_rc_high
CROSSINGS_OUT := $(BUILD)/signoff/driftchaos_crossings
CROSSINGS_SIM := signoff sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) --corner $(CROSSINGS_CORNERS) -j 2 --out $(CROSSINGS_OUT)

# signoff sim exits non-zero on any missed row, so the status is left to the
# generator, which fails on a bench that did not run
crossings: all
	@mkdir -p $(BUILD)
	$(CROSSINGS_SIM) 2>&1 | tee $(BUILD)/crossings.log
	$(PYTHON) tools/crossings_doc.py --config $(CROSSINGS_CONFIG) --log $(BUILD)/crossings.log \
	  --command "$(CROSSINGS_SIM)" --output doc/crossings.md

clean:
	rm -rf $(BUILD)
