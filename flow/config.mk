flow_dir := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
project_dir := $(abspath $(flow_dir)..)

# DESIGN
export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(project_dir)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(flow_dir)sequencer.sdc

# CORNERS
# The flow repairs every corner it is given, so hold is fixed at the fast Liberty and setup at
# the slow one in the same run.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# FLOORPLAN
# The stock grid's TopMetal2 straps need a core at least 54 um wide, which leaves room for the
# sequencer to grow to about twice its size.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 17.5 17.5 82.5 82.5
export PLACE_DENSITY = 0.60
# Pins on the left and right edges cross the ring's via stacks at every row, where the router
# spent 25 iterations on one spacing violation, so they sit on the top and bottom edges.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*
export MAKE_TRACKS = $(flow_dir)tracks.tcl
export FASTROUTE_TCL = $(flow_dir)fastroute.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(flow_dir)post_cts.tcl
export SEQUENCER_SDC = $(SDC_FILE)

# FINISH
export POST_FINAL_REPORT_TCL = $(flow_dir)corners.tcl
# Decap cells break M1.b beside the kit's other cells, so plain fill only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED = 1
