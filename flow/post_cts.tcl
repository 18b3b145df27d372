# cabhold_ctrl repair after the clock tree

# Read the constraints again on the built tree
# The flow has dropped SDC_FILE by this step, so the path comes in CABHOLD_SDC.
set ::clock_tree_built 1
source $::env(CABHOLD_SDC)

# Repair and legalise
repair_timing_helper
detailed_placement
