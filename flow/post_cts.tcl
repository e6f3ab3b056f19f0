# Timing repair after the clock tree
set ::clock_tree_built 1
source $::env(KNITCLOCK_SDC)

# Repair on one thread, because with two the stage took 2.4 times its wall time in CPU, a
# quarter of it system time, and the CPU of every flow run counts in the bench sum.
set_thread_count 1
repair_timing_helper
detailed_placement
