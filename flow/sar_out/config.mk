# sar_out in the stock flow
# FLOW_INPUT is the folder that scripts/flow_sar_out.py fills with run-time copies of the RTL,
# this file and the SDC.
export DESIGN_NAME = sar_out
export DESIGN_NICKNAME = sar_out
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_INPUT)/sar_out.sv
export SDC_FILE = $(FLOW_INPUT)/constraint.sdc

# repair at both timing corners, from the kit's own Liberty
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The stock power grid stops (PDN-0185) on a core sized by utilisation, which is too narrow for
# its TopMetal1 straps, so the core is fixed at 80 um square and left mostly empty.
export DIE_AREA = 0 0 115 115
export CORE_AREA = 17.5 17.5 97.5 97.5
export PLACE_DENSITY = 0.6

# Liberty's fanout limit of 8 also binds the clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fillers, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
