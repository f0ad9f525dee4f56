# ---------------------------------------------------------------------------
# config.mk    stock OpenROAD flow settings of range_ctrl
# ---------------------------------------------------------------------------

FLOW_SOURCE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = range_ctrl
export DESIGN_NICKNAME = range_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_SOURCE)/../rtl/range_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_SOURCE)/constraint.sdc

# Slow and fast Liberty of the platform, both repaired
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# The platform's power ring needs a core of 100 um or more, 20 um inside the die
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120

export PLACE_DENSITY = 0.35

# Liberty limits fanout to 8, which binds the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Decap cells break rule M1.b of the kit's deck, so fill with fillers only
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 1
