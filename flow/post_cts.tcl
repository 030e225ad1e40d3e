# The SDC is read again once the tree is built, so that the port delays count
# from the mean clock arrival before timing is repaired.
set ::clock_tree_built 1
source $::env(PROJECT_SDC)

repair_timing_helper

set result [catch {detailed_placement} message]
if {$result} {
    error "detailed placement after timing repair failed: $message"
}
check_placement -verbose
