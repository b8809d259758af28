# One corner per session on the routed database, as sign-off times it
read_liberty $::env(LIMQA_LIB)
read_db $::env(LIMQA_ODB)
read_spef $::env(LIMQA_SPEF)

set ::clock_tree_built 1
read_sdc $::env(LIMQA_SDC)

# A load set after the SPEF is timed wrongly until the SPEF is read again.
read_spef $::env(LIMQA_SPEF)

if {![check_setup -verbose]} {
    error "check_setup: some path is unconstrained or unclocked"
}

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
