# Sequencer timing repair after the clock tree

# Read the constraints again against the built tree
# The flow has unset SDC_FILE by this step, so the path comes in SEQUENCER_SDC.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

# Repair and legalise
repair_timing_helper
detailed_placement
