# the SDC is read again once the tree exists, so that the port budgets take their reference pin
set ::clock_tree_built 1
source $::env(GIALT_SDC)

repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "detailed placement after the post-tree repair failed: $message"
}
check_placement -verbose
