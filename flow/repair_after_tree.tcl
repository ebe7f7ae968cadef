# Timing repair after the tree
# The port budgets count from the mean clock arrival, which exists only once the
# tree is built, so the SDC is read again here and the repair the flow skipped
# in CTS runs against it.
set ::clock_tree_built 1
source $::env(IKATRIM_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
