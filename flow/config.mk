export DESIGN_NAME = kayshape_seq
export DESIGN_NICKNAME = kayshape_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/kayshape_pkg.sv $(PROJECT_ROOT)/rtl/kayshape_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/kayshape_seq.sdc

# The power ring needs a core of 100 um or more, 20 um inside the die.
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.55

export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export USE_FILL = 1
export SKIP_REPORT_METRICS = 1
