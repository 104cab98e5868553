#!/usr/bin/env tclsh

namespace eval logic {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable sources {rtl/julmon_ctrl.sv model/julmon_model.sv benches/logic_tb.sv}
}

# each figure once, as a whole number
proc logic::figures {output} {
    set figures {}
    foreach name {failures unknown_outputs} {
        set values [regexp -all -inline -line "^$name = (.*)\$" $output]
        if {[llength $values] != 2} {
            error "logic: $name printed [expr {[llength $values] / 2}] times"
        }
        set value [string trim [lindex $values 1]]
        if {![string is entier -strict $value]} {
            error "logic: $name is not a count: $value"
        }
        dict set figures $name $value
    }
    return $figures
}

proc logic::run {folder} {
    variable root
    variable sources
    set files [lmap file $sources {file join $root $file}]
    set vvp [file join $folder logic_tb.vvp]

    if {[catch {exec iverilog -g2012 -Wall -s logic_tb -o $vvp {*}$files 2>@1} output]} {
        error "logic: iverilog failed\n$output"
    }
    if {$output ne ""} {
        puts $output
    }

    set status [catch {exec vvp -n $vvp 2>@1} output]
    set log [open [file join $folder logic.log] w]
    puts $log $output
    close $log
    puts $output
    if {$status} {
        error "logic: vvp failed"
    }
    return [logic::figures $output]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "logic: SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {logic::run $env(SIGNOFF_DIR)} message]} {
        puts stderr $message
        exit 1
    }
}
