# ------------------------------------------------------------------------------
# config.mk
# OpenROAD flow settings of the encoder on sky130hd
# ------------------------------------------------------------------------------

ENCODER_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
KIT_LIB      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = vf_encoder
export DESIGN_NICKNAME = vf_encoder
export PLATFORM        = sky130hd

export VERILOG_FILES = $(ENCODER_ROOT)/rtl/vf_encoder.sv
export SDC_FILE      = $(ENCODER_ROOT)/flow/vf_encoder.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# The kit has no Liberty at 1.62 V or 1.98 V. The slow corner is ss at 1.60 V
# and -40 C, which is slower there than at 100 C, and the fast one ff at 1.95 V
# and -40 C.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The block is small, so the die is set by hand to hold the pins and two met4
# power stripes.
export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 5 5 55 55
export PLACE_DENSITY = 0.5

# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------
# The ones count must stay in plain gates at the slow corner, where the kit's
# adder cells (fa, ha) and ABC's speed script, which rebuilds the count from
# maj3 and or3, take about 1 ns a gate. Without adder mapping and with the area
# script, the pairs of the RTL are kept.
export ADDER_MAP_FILE :=
export ABC_AREA        = 1
