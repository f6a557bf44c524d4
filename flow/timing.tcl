# ----------------------------------------------------------------------------
# timing.tcl    routed counter at one library corner
# ----------------------------------------------------------------------------
# Environment: TIMING_CORNER, TIMING_LIBERTY, TIMING_ODB, TIMING_SPEF,
# TIMING_SDC and TIMING_REPORT. One corner a session, as at sign-off.
foreach name {TIMING_CORNER TIMING_LIBERTY TIMING_ODB TIMING_SPEF TIMING_SDC TIMING_REPORT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "timing.tcl: $name is not set"
    }
}

# Design and parasitics
read_liberty $::env(TIMING_LIBERTY)
read_db      $::env(TIMING_ODB)
read_spef    $::env(TIMING_SPEF)

# Constraints
set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# Derate after the SDC, so that it holds whatever the SDC sets.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Report
set report $::env(TIMING_REPORT)
file delete -force $report
sta::redirect_file_begin $report
puts "corner $::env(TIMING_CORNER)"
puts "liberty $::env(TIMING_LIBERTY)"
report_parasitic_annotation -report_unannotated
foreach instance [[ord::get_db_block] getInsts] {
    foreach terminal [$instance getITerms] {
        if {[$terminal isOutputSignal] && [$terminal getNet] eq "NULL"} {
            puts "open output [$instance getName]/[[$terminal getMTerm] getName]"
        }
    }
}
check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
puts "end of report"
sta::redirect_file_end
