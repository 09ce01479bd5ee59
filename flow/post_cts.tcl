# The SDC is read again once the tree is built, so that port delays count from
# the clock arrival at the registers, before setup and hold are repaired.
set ::clock_tree_built 1
source $::env(LAPIS_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
