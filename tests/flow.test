package require tcltest 2
namespace import -force tcltest::*

source [file join [file dirname [file normalize [info script]]] .. flow run_flow.tcl]

proc write_file {folder name text} {
    set path [file join $folder $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

set route_log_text "\[INFO DRT-0199\]   Number of violations = 58.\n\[INFO DRT-0199\]   Number of violations = 2.\n"
set two_violations "violation type: Short\n\tsrcs: net1 net2\nviolation type: Metal2.S\n\tsrcs: net3\n"

test flow-route-1 {the router's last count is the figure} -body {
    set folder [makeDirectory flow_route_1]
    route_violations [write_file $folder route.log $route_log_text] \
        [write_file $folder drc.rpt $two_violations]
} -result 2

test flow-route-2 {a clean route reads zero with an empty report} -body {
    set folder [makeDirectory flow_route_2]
    route_violations [write_file $folder route.log "Number of violations = 4.\nNumber of violations = 0.\n"] \
        [write_file $folder drc.rpt ""]
} -result 0

test flow-route-3 {a missing report fails, never reads zero} -body {
    set folder [makeDirectory flow_route_3]
    route_violations [write_file $folder route.log "Number of violations = 0.\n"] \
        [file join $folder missing.rpt]
} -returnCodes error -match glob -result {no detailed routing report*}

test flow-route-4 {a log without a count fails} -body {
    set folder [makeDirectory flow_route_4]
    route_violations [write_file $folder route.log "\[INFO DRT-0198\] Complete detail routing.\n"] \
        [write_file $folder drc.rpt ""]
} -returnCodes error -match glob -result {no violation count*}

test flow-route-5 {a report that disagrees with the log fails} -body {
    set folder [makeDirectory flow_route_5]
    route_violations [write_file $folder route.log "Number of violations = 0.\n"] \
        [write_file $folder drc.rpt $two_violations]
} -returnCodes error -result {the router's log counts 0 violations, its report holds 2}

test flow-slack-1 {both slack figures are read} -body {
    slack_figures "report\nsetup_slack_ns = 147.4787\nhold_slack_ns = 0.1215\n"
} -result {setup_slack_ns 147.4787 hold_slack_ns 0.1215}

test flow-slack-2 {a missing hold figure fails} -body {
    slack_figures "setup_slack_ns = 147.4787\n"
} -returnCodes error -result {slack.tcl printed no hold_slack_ns}

test flow-slack-3 {a figure that is not a number fails} -body {
    slack_figures "setup_slack_ns = INF\nhold_slack_ns = 0.1\n"
} -returnCodes error -result {slack.tcl printed no setup_slack_ns}

cleanupTests
