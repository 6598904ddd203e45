# Stock ORFS flow of trng_ctrl with its health tests on sky130hd

export DESIGN_NAME     = trng_ctrl
export DESIGN_NICKNAME = trng_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/trng_health_pkg.sv \
                       $(PROJECT_ROOT)/rtl/trng_health.sv \
                       $(PROJECT_ROOT)/rtl/trng_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# Both ends of the supply and temperature range, so repair sees setup and hold at once
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# A fixed die, because the stock power grid needs room for its met4 straps
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 5.52 10.88 94.76 89.76
export PLACE_DENSITY = 0.4

export NUM_CORES = 1
