package require tcltest 2
namespace import -force tcltest::*

set points_script [file join [file dirname [file normalize [info script]]] .. tools points.tcl]

# a tree with the command logs of one sign-off run, from a dict of bench/corner to log text
proc points_tree {logs} {
    set tree [file join /tmp points_test_[pid]]
    file delete -force $tree
    file mkdir [file join $tree build signoff julmon]
    set file [open [file join $tree build signoff julmon report.json] w]
    puts $file {{"version": "1.6c", "name": "julmon", "verdict": "OPEN"}}
    close $file
    dict for {run text} $logs {
        set folder [file join $tree build signoff julmon spec $run]
        file mkdir $folder
        set file [open [file join $folder command.log] w]
        puts -nonewline $file $text
        close $file
    }
    return $tree
}

# dB(N) = -20 (N - 10) / 80 with 1.0 V at count 10 and 100 mV at count 90
proc fine_log {args} {
    set text "code_1000mv = 10\ncount_1000mv = 10.0000\ncode_100mv = 90\ncount_100mv = 90.0000\n"
    foreach {label count} $args {
        append text "code_$label = [expr {int(ceil($count))}]\ncount_$label = $count\n"
    }
    return $text
}

proc whole_run {} {
    set logs [dict create]
    foreach corner {tt ss_cold ff_hot} {
        dict set logs conv_fine/$corner [fine_log 10mv 170.0000]
        dict set logs conv_fast/$corner \
            "code_1000mv_249ns = 3\ncount_1000mv_249ns = 2.5\ncode_10mv_249ns = 40\ncount_10mv_249ns = 39.2\n"
    }
    # 46.4 mV read 0.5 dB high: count 10 + 4 (20 log10(46.4 mV) + 0.5)
    set count [format %.6f [expr {10 - 4 * (20 * log10(0.0464) + 0.5)}]]
    dict set logs conv_fine/tt "[fine_log 46p4mv $count 10mv 170.0000]model_code_46p4mv = 114\n"
    return $logs
}

proc points_lines {text pattern} {
    lsearch -all -inline [split $text \n] $pattern
}

test points-read-1 {an input with a decimal point and its calibrated error} -body {
    set output [exec tclsh $points_script [points_tree [whole_run]]]
    points_lines $output "*bench=conv_fine corner=tt*vin=0.0464 *"
} -result {{point bench=conv_fine corner=tt mode=fine high_ns=250 vin=0.0464 code=115 count=114.6786 err_db=0.5000}}

test points-read-2 {the 10 mV point of an ideal run reads no error} -body {
    set output [exec tclsh $points_script [points_tree [whole_run]]]
    points_lines $output "*bench=conv_fine corner=ff_hot*vin=0.01 *"
} -result {{point bench=conv_fine corner=ff_hot mode=fine high_ns=250 vin=0.01 code=170 count=170.0000 err_db=0.0000}}

test points-read-3 {a fast conversion keeps its clk high time and has no calibration} -body {
    set output [exec tclsh $points_script [points_tree [whole_run]]]
    points_lines $output "*bench=conv_fast corner=ss_cold*vin=0.01 *"
} -result {{point bench=conv_fast corner=ss_cold mode=fast high_ns=249 vin=0.01 code=40 count=39.2000}}

test points-missing-1 {a missing log fails and prints no record} -body {
    set logs [whole_run]
    dict unset logs conv_fine/ss_cold
    exec tclsh $points_script [points_tree $logs]
} -returnCodes error -match glob -result {*conv_fine/ss_cold/command.log is missing*}

test points-garbled-1 {a count that is not a number fails} -body {
    set logs [whole_run]
    dict set logs conv_fine/tt "[fine_log]code_10mv = 170\ncount_10mv = 17O.0\n"
    exec tclsh $points_script [points_tree $logs]
} -returnCodes error -match glob -result {*count_10mv = 17O.0*}

test points-garbled-2 {a code without its count fails} -body {
    set logs [whole_run]
    dict set logs conv_fine/tt "[fine_log 10mv 170.0]code_21p5mv = 130\n"
    exec tclsh $points_script [points_tree $logs]
} -returnCodes error -match glob -result {*code without its count at 0.0215 V*}

test points-missing-2 {a run without its report fails} -body {
    set tree [points_tree [whole_run]]
    file delete [file join $tree build signoff julmon report.json]
    exec tclsh $points_script $tree
} -returnCodes error -match glob -result {*report.json is missing*}

file delete -force [file join /tmp points_test_[pid]]
cleanupTests
