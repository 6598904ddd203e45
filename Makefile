# driftchaos build

PDK_ROOT ?= /opt/pdk
# Magic's rc file reads the kit path from the environment
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build
SUBCELLS := integrator sign_vi middle
LEAVES := bias_cgm vm_replica chaos_core sa_comp vu_ref
# Subcells get a netlist of their own as well, for their block benches
NETLISTS := $(addprefix $(BUILD)/xschem/,$(addsuffix .spice,$(LEAVES) $(SUBCELLS)))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

VENV := $(BUILD)/venv
VENV_BASE ?= /usr/bin/python3
CHAOS_RAW := $(BUILD)/signoff/driftchaos.sim.chaos/spec/chaos/tt/chaos.raw
PLOTS := $(BUILD)/plots

.PHONY: all netlist layout layout-plot test signoff clean venv chaos-typical plots crossings model

all: netlist rtl layout

include mk/rtl.mk

netlist: $(NETLISTS)

# xschem wants a writable ~/.xschem, and undo in memory when many runs start at once
$(BUILD)/xschem/%.spice: cells/%.sch $(wildcard cells/*.sch cells/*.sym)
	@mkdir -p $(BUILD)/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl "append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells; set top_is_subckt 1; set undo_type memory" \
	  -o $(BUILD)/xschem -N $*.spice $<
	@grep -q '^.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

# chaos_core drawn by its Magic script; the GDS is what signoff extracts.
# Magic exits 0 after a Tcl error, so the GDS itself is the proof of a run.
layout: $(BUILD)/layout/chaos_core.gds

$(BUILD)/layout/chaos_core.gds: layout/chaos_core.tcl
	@mkdir -p $(BUILD)/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/chaos_core.tcl < /dev/null > $(BUILD)/layout/magic.log 2>&1
	@grep -q "^chaos_core:" $(BUILD)/layout/magic.log && [ -f $@ ] || { tail -20 $(BUILD)/layout/magic.log; rm -f $@; exit 1; }
	@grep "^chaos_core:" $(BUILD)/layout/magic.log

# The layout picture in doc/plots, drawn by KLayout from the GDS
layout-plot: layout
	$${PYTHON_EXE:-python3} layout/chaos_core_plot.py $(BUILD)/layout/chaos_core.gds doc/plots/chaos_core_layout.png

# Every configuration in signoff/ runs, the drawn core first since it is short.
# Post steps run as python3 from PATH, so the venv goes first.
CONFIGS := signoff/chaos_core.toml signoff/driftchaos.toml

SIGNOFF_ALL = status=0; for config in $(CONFIGS); do \
	  PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run $$config || status=1; \
	done

test: all venv
	$(VENV)/bin/python -m pytest -q tests
	@$(SIGNOFF_ALL); echo "signoff/pending:"; cat signoff/pending; exit $$status

signoff: all venv
	@$(SIGNOFF_ALL); exit $$status

# Python packages of requirements.txt, in the same venv that .ci/run makes
venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	@echo "Installing the Python packages of requirements.txt into $(VENV)"
	$(VENV_BASE) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

# Model bench and agree bench at the three corners, fitted from fresh block runs
model: all venv
	$(VENV)/bin/python -c "from driftchaos import model; model.build()"
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim signoff/driftchaos.toml model --corner tt,slow_cold,fast_hot -j 2 --samples 0 --out $(BUILD)/model_sim
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim signoff/driftchaos.toml agree --corner tt,slow_cold,fast_hot -j 1 --samples 0 --out $(BUILD)/agree_sim

# Main job: chaos bench at typical, with attractor and spectrum plots in build/plots.
# A missed row still gives figures and plots, and then fails the target.
chaos-typical:
	@echo "chaos-typical: builds the netlists and the logic, installs the Python packages into $(VENV)"
	@echo "on first use (about a minute), then simulates the whole circuit at tt for 23.3 us."
	@echo "That is one ngspice run of about 3 minutes of CPU on one thread, silent until it ends."
	@$(MAKE) --no-print-directory all venv
	@echo "Running the chaos bench at tt, started $$(date +%H:%M:%S)"
	@status=0; \
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim signoff/driftchaos.toml chaos --corner tt --samples 0 || status=$$?; \
	[ -f $(CHAOS_RAW) ] || { echo "no raw file at $(CHAOS_RAW)"; exit 1; }; \
	echo "Figures of $(CHAOS_RAW):"; \
	$(VENV)/bin/python benches/chaos_post.py --raw $(CHAOS_RAW) --plot $(PLOTS) || exit 1; \
	echo "Plots: $(PLOTS)/chaos_attractor.png and $(PLOTS)/chaos_spectrum.png"; \
	if [ -n "$(PUBLISH)" ]; then \
	  cp $(PLOTS)/chaos_attractor.png $(PLOTS)/chaos_spectrum.png $(PUBLISH)/ && \
	  echo "Copied to $(PUBLISH)/ for the README"; \
	fi; \
	exit $$status

# The committed plots in doc/plots, refreshed from the same run
plots: PUBLISH := doc/plots
plots: chaos-typical

# Block benches at the corner crossings, outside CI, two simulations at a time
CROSSINGS_CONFIG := crossings/driftchaos_crossings.toml
CROSSINGS_BENCHES := bias_gm bias_start vm_start rail_loop rail_sense gm_servo integrator core_a sign_vi copy_lin loop_lag offsets sa_comp vu_ref vu_ref_start
CROSSINGS_CORNERS := slow_cold_rc_low,fast_hot_rc_high,typical_rc_low,typical_rc_high
CROSSINGS_OUT := $(BUILD)/signoff/driftchaos_crossings
CROSSINGS_SIM := signoff sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) --corner $(CROSSINGS_CORNERS) -j 2 --out $(CROSSINGS_OUT)

# signoff sim exits non-zero on any missed row, so the status is left to the
# generator, which fails on a bench that did not run
crossings: all venv
	@mkdir -p $(BUILD)
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(CROSSINGS_SIM) 2>&1 | tee $(BUILD)/crossings.log
	$(VENV)/bin/python tools/crossings_doc.py --config $(CROSSINGS_CONFIG) --log $(BUILD)/crossings.log \
	  --command "$(CROSSINGS_SIM)" --output doc/crossings.md

clean:
	rm -rf $(BUILD)
