# InitBalanceDAC control flow settings

export DESIGN_NAME = initbalancedac_control
export DESIGN_NICKNAME = initbalancedac_control
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/initbalancedac_control.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/initbalancedac_control.sdc

export CORE_UTILIZATION = 40

# Timing corners
STDCELL_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(STDCELL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold repair runs only with a margin set
export HOLD_SLACK_MARGIN = 0.1
