# Keep the delay cells again and repair timing on the built tree

source [file join [file dirname [info script]] dont_touch.tcl]
repair_timing_helper
detailed_placement
check_placement -verbose
