# Port delays count from the built tree's mean clock arrival, so the SDC is read again here and
# timing is repaired against it instead of inside the stock CTS step.

set ::clock_tree_built 1
source $::env(PHELIO_SDC)

# loads set by the SDC count only once parasitics are estimated again
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
