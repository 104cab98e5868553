package require tcltest 2
namespace import -force tcltest::*

source [file join [file dirname [file normalize [info script]]] .. benches spicerun.tcl]

test spicerun-values-1 {printed figures are read by name} -body {
    set log "Circuit: x\nt_pre               =  7.523211e-07\ncode = 1.5300000000e+02\nvexprint = stuff\n"
    spicerun::values run $log
} -result {t_pre 7.523211e-07 code 1.5300000000e+02}

test spicerun-values-2 {a log with an error line fails} -body {
    spicerun::values run "t_pre = 1e-6\nError: measure  t_valid  when(WHEN) : out of interval\n"
} -returnCodes error -match glob -result {*t_valid*}

test spicerun-values-3 {a step failure fails} -body {
    spicerun::values run "doAnalyses: TRAN:  Timestep too small; time = 8.8e-05\nt_pre = 1e-6\n"
} -returnCodes error -match glob -result {*Timestep too small*}

test spicerun-values-4 {a failed measure fails} -body {
    spicerun::values run "t_pre = 1e-6\n meas tran b9 find v(c9) at=7.7e-05 failed!\n"
} -returnCodes error -match glob -result {*failed*}

test spicerun-values-5 {a log with no figure fails} -body {
    spicerun::values run "Circuit: x\nNote: nothing\n"
} -returnCodes error -result {spicerun: run run printed no figure}

test spicerun-values-6 {rusage time points are read} -body {
    set log "code = 153\nTransient timepoints = 601\nAccepted timepoints = 592\nRejected timepoints = 9\n"
    spicerun::values run $log
} -result {code 153 accepted_points 592 rejected_points 9}

test spicerun-run-1 {a run that exits non-zero names its first error line} -body {
    set folder [makeDirectory spicerun_fail]
    set deck "fail\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"doAnalyses: TRAN:  Timestep too small; time = 1e-9\"\nquit 1\n.endc\n.end"
    spicerun::run $folder stop $deck
} -returnCodes error -match glob -result {spicerun: ngspice failed on stop: *Timestep too small*}

test spicerun-start-1 {runs started together each return their own figures} -body {
    set folder [makeDirectory spicerun_both]
    set first [spicerun::start $folder first "first\nv1 a 0 2\nr1 a 0 1k\n.control\nop\nlet ia = -1000*i(v1)\nprint ia\n.endc\n.end"]
    set second [spicerun::start $folder second "second\nv1 a 0 3\nr1 a 0 1k\n.control\nop\nlet ia = -1000*i(v1)\nprint ia\n.endc\n.end"]
    list [format %.3f [dict get [spicerun::finish $second] ia]] [format %.3f [dict get [spicerun::finish $first] ia]]
} -result {3.000 2.000}

test spicerun-points-1 {a stopped run's accepted time points are read from its log} -body {
    set folder [makeDirectory spicerun_points]
    set file [open [file join $folder stopped.log] w]
    puts $file "doAnalyses: TRAN:  Timestep too small; time = 5e-05\nAccepted timepoints = 20483\nRejected timepoints = 310"
    close $file
    spicerun::points $folder stopped
} -result 20483

test spicerun-points-2 {a log without rusage gives no points} -body {
    set folder [makeDirectory spicerun_nopoints]
    set file [open [file join $folder early.log] w]
    puts $file "Error: no such vector"
    close $file
    spicerun::points $folder early
} -result 0

cleanupTests
