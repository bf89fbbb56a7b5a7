# ------------------------------------------------------------------------
# timing.tcl   Timing of the routed calibration logic, one corner
# ------------------------------------------------------------------------

# The platform's extraction rules have a single corner, so the slow and
# fast runs read the same nominal SPEF.
set corner  $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)

foreach liberty $::env(FLOW_LIBERTY) {
    read_liberty $liberty
}
read_db   $results/6_final.odb
read_sdc  $::env(FLOW_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------
# run.tcl finds the sections by their '== ' lines. The end line shows
# that the session was not cut short.

puts "== corner $corner"

puts "== checks"
check_setup -verbose

puts "== setup"
report_checks -path_delay max -digits 3 -fields {slew cap fanout}

puts "== hold"
report_checks -path_delay min -digits 3 -fields {slew cap fanout}

puts "== end"
