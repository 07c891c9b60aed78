# ==============================================================================
# timing.tcl  routed sequencer timed at one corner
# ==============================================================================

read_liberty $::env(SEQ_LIB)
read_db      $::env(SEQ_ODB)

set ::clock_tree_built 1
source $::env(SEQ_SDC)
read_spef $::env(SEQ_SPEF)

set_timing_derate -early 0.95
set_timing_derate -late  1.05

report_parasitic_annotation
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
