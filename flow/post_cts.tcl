# After the clock tree (ORFS POST_CTS_TCL): the port budgets of flow/constraint.sdc move to the
# tree's mean clock arrival, then setup and hold are repaired at both corners and the cells legalised.
set ::clock_tree_built 1
source $::env(CAVSEL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
