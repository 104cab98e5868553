proc stop {message} {
  puts stderr "slack.tcl: $message"
  exit 1
}

foreach name {SLACK_ODB SLACK_SPEF SLACK_SDC SLACK_LIB} {
  if {![info exists ::env($name)] || ![file readable $::env($name)]} {
    stop "$name is not set or not readable"
  }
}

# one corner's Liberty only, so no clock latency mixes two corners
read_liberty $::env(SLACK_LIB)
read_db $::env(SLACK_ODB)
read_sdc $::env(SLACK_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SLACK_SPEF)

# set here as well, so the figures never rest on the constraints file alone
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

if {[llength [all_clocks]] != 1} {
  stop "expected one clock, found [llength [all_clocks]]"
}
if {[llength [all_registers]] == 0} {
  stop "no registers in the routed design"
}

# Unconstrained or unclocked endpoints would leave the worst slack optimistic. check_setup
# lists what it finds and then returns 0.
if {![check_setup -verbose]} {
  stop "check_setup found unconstrained or unclocked paths"
}

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

set results {}
foreach {name min_max} {setup_slack_ns -max hold_slack_ns -min} {
  set slack [worst_slack $min_max]
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    stop "no $name: the timer found no constrained path ($slack)"
  }
  lappend results $name $slack
}
foreach {name slack} $results {
  puts [format "%s = %.4f" $name $slack]
}
