export DESIGN_NAME = dac_decoder
export DESIGN_NICKNAME = dac_decoder
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/dac_decoder.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HIERARCHICAL = 0

# slow corner below ss_cold in supply and temperature, fast corner the kit's fastest ff Liberty
export LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Set and set-reset flops rise 0.4 to 0.5 ns later than reset flops at the slow corner, so they are
# kept out and the reset-to-one bits are stored inverted in reset flops.
export DONT_USE_CELLS += sky130_fd_sc_hd__dfstp_1 sky130_fd_sc_hd__dfstp_2 sky130_fd_sc_hd__dfstp_4 \
    sky130_fd_sc_hd__dfsbp_1 sky130_fd_sc_hd__dfsbp_2 sky130_fd_sc_hd__dfbbp_1 sky130_fd_sc_hd__dfbbn_1 sky130_fd_sc_hd__dfbbn_2

# clock tree of one buffer
export PRE_CTS_TCL = $(PROJECT_ROOT)/flow/clock_tree.tcl

export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# die
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.4

# output cells sized for the 45 to 60 fF lines of the row, the size the testbenches simulate at transistor level
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_6
export POST_GLOBAL_PLACE_TCL = $(PROJECT_ROOT)/flow/output_cells.tcl
