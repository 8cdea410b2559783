# The SDC is read again once the tree is built, so the port delays see the propagated clock
# before timing repair. The flow has unset SDC_FILE by this step.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
repair_timing_helper
detailed_placement
