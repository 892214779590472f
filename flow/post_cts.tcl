# Timing repair on the built clock tree

# Read the constraints again, so the register port's budgets count from the mean clock arrival.
set ::clock_tree_built 1
source $::env(PLL_CTRL_SDC)
estimate_parasitics -placement

# repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
