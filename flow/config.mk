# mantx_seq on sky130hd: the kit's stock OpenROAD flow
export DESIGN_NAME     = mantx_seq
export DESIGN_NICKNAME = mantx_seq
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(MANTX_ROOT)/rtl/mantx_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(MANTX_ROOT)/flow/mantx_seq.sdc

# Time the slow and fast corners in every repair; the typical library stays for synthesis.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# repair margins, ns
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# About 40 cells: a fixed core leaves the power grid room for two met4 stripes.
export DIE_AREA   = 0 0 80 80
export CORE_AREA  = 10 10 70 70
export PLACE_DENSITY = 0.4
