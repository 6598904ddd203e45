# Logic build, included by the top Makefile

IVERILOG ?= iverilog
VVP ?= vvp
RTL_FLAGS := -g2012 -Wall
RTL_BUILD := build/rtl

RTL_SOURCES := rtl/trng_health_pkg.sv rtl/trng_health.sv rtl/trng_ctrl.sv
RTL_BENCH := tests/rtl/tb_trng_ctrl.sv

.PHONY: rtl rtl-bench rtl-clean

rtl: $(RTL_BUILD)/trng_ctrl.vvp $(RTL_BUILD)/tb_trng_ctrl.vvp

# Compiled alone so that d_cosim finds trng_ctrl as the only top module
$(RTL_BUILD)/trng_ctrl.vvp: $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) $(RTL_FLAGS) -s trng_ctrl -o $@ $(RTL_SOURCES)

$(RTL_BUILD)/tb_trng_ctrl.vvp: $(RTL_SOURCES) $(RTL_BENCH)
	@mkdir -p $(@D)
	$(IVERILOG) $(RTL_FLAGS) -s tb_trng_ctrl -o $@ $(RTL_SOURCES) $(RTL_BENCH)

rtl-bench: $(RTL_BUILD)/tb_trng_ctrl.vvp
	$(VVP) -n $< </dev/null

rtl-clean:
	rm -rf $(RTL_BUILD)
