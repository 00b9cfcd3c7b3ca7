export DESIGN_NAME = phr_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/phr_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/phr_seq8.sdc

# eight channels: the scan ports, the channel count and the scan's counts
export VERILOG_DEFINES = -D PHR_SEQ_SCAN
export VERILOG_TOP_PARAMS = CHANNELS 8 N_WAKE 25 N_SETTLE 15 N_MUX 6

# a small block: no abc, and a fixed die that holds the power grid
export SYNTH_ARGS = -noabc
export DIE_AREA = 0 0 120 120
export CORE_AREA = 10 10 110 110

# repair at both corners of the sign-off
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
