export DESIGN_NAME = maecid_seq
export DESIGN_NICKNAME = maecid_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(MAECID_ROOT)/rtl/maecid_seq.sv
export SDC_FILE = $(MAECID_ROOT)/flow/maecid_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# two threads, so that the flow shares the machine with the sign-off run's simulations
export NUM_CORES = 2

# slow and fast repaired together, with a hold margin for what routing adds after the repair
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.2

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# the kit's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
