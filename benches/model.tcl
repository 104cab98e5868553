#!/usr/bin/env tclsh
# usage: model.tcl model_curve|mismatch

source [file join [file dirname [file normalize [info script]]] .. tools caldb.tcl]
source [file join [file dirname [file normalize [info script]]] spicerun.tcl]
source [file join [file dirname [file normalize [info script]]] convdeck.tcl]
source [file join [file dirname [file normalize [info script]]] blockruns.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set bench [lindex $argv 0]
if {$bench ni {model_curve mismatch}} {
    puts stderr "usage: model.tcl model_curve|mismatch"
    exit 2
}
set folder $env(SIGNOFF_DIR)
set period 500e-9
set limit 640

# The mismatch bench judges fine mode only. Each of its samples is one part, so every
# block run draws from the whole core's netlist, and the leakage stays in the charge of
# the pulse runs rather than coming from a deck of its own.
if {$bench eq "mismatch"} {
    set block [blockruns::collect [blockruns::launch {fine} 0 1] {fine}]
} else {
    set block [blockruns::collect [blockruns::launch {fine fast} 1 1] {fine fast}]
}
blockruns::report $block
set seed [blockruns::seed]
set params [dict merge [dict get $block params] [dict create SEED $seed]]

proc run_model {name lines {given {}}} {
    if {$given eq {}} {
        set given $::params
    }
    blockruns::run_model $name $lines $given
}

# calibrated error of every input from 30 mV (or 10 mV) to 1.0 V, from unrounded counts
proc curve {mode low points} {
    set lines {}
    set fast [expr {$mode eq "fast" ? 1 : 0}]
    for {set i 0} {$i < $points} {incr i} {
        set vin [expr {pow(10.0, log10($low) * $i / ($points - 1.0))}]
        lappend lines "$fast [format %.6g $vin]"
    }
    if {"$fast 0.1" ni $lines} {
        lappend lines "$fast 0.1"
    }
    set results [run_model curve_$mode $lines]
    set counts [caldb::parse [join [lmap r $results {format "vin=%s count=%s" [dict get $r vin] [dict get $r count]}] \n]]
    set curve {}
    foreach r $results {
        if {[dict get $r over] || [dict get $r under]} {
            error "model: [dict get $r vin] V read over or under range in $mode mode"
        }
        lappend curve [dict get $r vin] [dict get $r code] [caldb::error_db $counts [dict get $r vin]] \
            [dict get $r count]
    }
    return $curve
}

if {$bench eq "mismatch"} {
    set worst 0.0
    foreach {vin code error count} [curve fine 0.03 16] {
        set worst [expr {max($worst, abs($error))}]
    }
    puts [format "worst_err_db = %.4f" $worst]
    exit 0
}

# transfer curve in both modes, 10 mV to 1.0 V, and the mean step over it
foreach mode {fine fast} {
    foreach {vin code error count} [curve $mode 0.01 21] {
        puts [format "curve %s vin=%s code=%d count=%.4f err_db=%.4f" $mode $vin $code $count $error]
        dict set counts_of $mode $vin $count
    }
    set span [expr {[dict get $counts_of $mode 0.01] - [dict get $counts_of $mode 1]}]
    puts [format "step_%s_db = %.5f" $mode [expr {40.0 / $span}]]
}
# each error term alone at 10 mV after calibration, fine mode, from unrounded counts
set ideal [dict create XI_FINE [dict get $params XI_FINE] XI_FAST [dict get $params XI_FAST] SEED $seed]
set terms {
    offsets {VOS_FOLLOWER VOS_TRANSDUCER VOS_COMPARATOR}
    charge {Q_FINE}
    leakage {I_LEAK}
    bend {BEND_FINE_100M BEND_FINE_10M}
    all {}
}
foreach {term keys} $terms {
    set given $ideal
    foreach key [expr {$term eq "all" ? [dict keys $params] : $keys}] {
        dict set given $key [dict get $params $key]
    }
    dict set given VN_COMPARATOR 0.0
    set results [run_model term_$term {"0 1.0" "0 0.1" "0 0.01"} $given]
    set counts [caldb::parse [join [lmap r $results {format "vin=%s count=%s" [dict get $r vin] [dict get $r count]}] \n]]
    puts [format "err_10mv_%s_db = %.4f" $term [caldb::error_db $counts 0.01]]
}
