set ::clock_tree_built 1
source $::env(NUTAP_SDC)

# Setup misses of several ns are not closed by sizing, so the setup pass is bounded and hold is repaired in full.
repair_timing_helper -setup -repair_tns 0 -max_iterations 10
repair_timing_helper -hold
detailed_placement
