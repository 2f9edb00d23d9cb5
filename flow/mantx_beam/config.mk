# mantx_beam on sky130hd: the kit's stock OpenROAD flow
export DESIGN_NAME     = mantx_beam
export DESIGN_NICKNAME = mantx_beam
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(MANTX_ROOT)/rtl/mantx_seq.sv $(MANTX_ROOT)/rtl/mantx_beam.sv
export VERILOG_TOP_PARAMS = N 8
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(MANTX_ROOT)/flow/mantx_beam/mantx_beam.sdc

# Time the slow and fast corners in every repair; the typical library stays for synthesis.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# repair margins, ns
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# About 2,050 cells at synthesis (a restore counter in each channel's sequencer): a fixed core at
# about 45% use.
export DIE_AREA      = 0 0 235 235
export CORE_AREA     = 10 10 225 225
export PLACE_DENSITY = 0.55
