# Timing is repaired here, after the SDC is read again with the tree built,
# so that the repair sees propagated clocks.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
repair_timing_helper
detailed_placement
