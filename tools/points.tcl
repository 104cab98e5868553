#!/usr/bin/env tclsh
# usage: points.tcl TREE
# Reads the codes and unrounded counts of conv_fine and conv_fast from the
# sign-off run in TREE/build/signoff/julmon/spec and prints one record a conversion.

source [file join [file dirname [file normalize [info script]]] caldb.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: points.tcl TREE"
    exit 2
}
set tree [lindex $argv 0]
set spec [file join $tree build signoff julmon spec]

set runs {
    conv_fine {fine {tt ss_cold ff_hot}}
    conv_fast {fast {tt ss_cold ff_hot}}
}

# code_100mv, count_46p4mv, code_10mv_249ns: the input and the clk high time of a figure
proc conversion_key {label} {
    if {![regexp {^(\d+(?:p\d+)?)mv(?:_(\d+)ns)?$} $label -> millivolts high]} {
        error "points: cannot read an input from $label"
    }
    if {$high eq ""} {
        set high 250
    }
    set vin [format %.6g [expr {[string map {p .} $millivolts] / 1000.0}]]
    return [list $vin $high]
}

proc read_log {path} {
    if {![file readable $path]} {
        error "points: $path is missing"
    }
    set file [open $path]
    set text [read $file]
    close $file
    set records [dict create]
    foreach line [split $text \n] {
        if {![regexp {^(code|count)_(\S+) = (\S+)$} $line -> kind label value]} continue
        if {![string is double -strict $value]} {
            error "points: $path: $line"
        }
        dict set records [conversion_key $label] $kind $value
    }
    if {[dict size $records] == 0} {
        error "points: $path holds no code"
    }
    dict for {key fields} $records {
        if {![dict exists $fields code] || ![dict exists $fields count]} {
            error "points: $path has a code without its count at [lindex $key 0] V"
        }
    }
    return $records
}

# the commit of the tree whose run is read, and the run's signoff version and verdict
if {[catch {exec git -C $tree rev-parse --short HEAD} commit]} {
    set commit unknown
}
set report [file join $tree build signoff julmon report.json]
if {![file readable $report]} {
    puts stderr "points: $report is missing"
    exit 1
}
set file [open $report]
set text [read $file]
close $file
if {![regexp {"version":\s*"([^"]+)"} $text -> version] || ![regexp {"verdict":\s*"([^"]+)"} $text -> verdict]} {
    puts stderr "points: $report names no version or verdict"
    exit 1
}

# every log is read before anything is printed, so a missing one leaves no partial record
set output {}
dict for {bench setting} $runs {
    lassign $setting mode corners
    foreach corner $corners {
        set path [file join $spec $bench $corner command.log]
        set records [read_log $path]
        # calibrated error where the run holds both calibration points
        set nominal ""
        dict for {key fields} $records {
            if {[lindex $key 1] == 250} {
                append nominal "vin=[lindex $key 0] count=[dict get $fields count]\n"
            }
        }
        set calibrated 0
        if {$nominal ne ""} {
            set counts [caldb::parse $nominal]
            set calibrated [expr {[dict exists $counts 1] && [dict exists $counts 0.1]}]
        }

        dict for {key fields} $records {
            lassign $key vin high
            set line [format "point bench=%s corner=%s mode=%s high_ns=%s vin=%s code=%d count=%.4f" \
                $bench $corner $mode $high $vin [dict get $fields code] [dict get $fields count]]
            if {$calibrated && $high == 250} {
                set error [format %.4f [caldb::error_db $counts $vin]]
                if {$error == 0} {
                    set error 0.0000
                }
                append line " err_db=$error"
            }
            lappend output $line
        }
    }
}

puts "# written by make points from the sign-off run in build/signoff/julmon of the tree at $commit"
puts "# (signoff $version, verdict $verdict)"
puts "# codes and unrounded counts of the transistor conversions, extracted acc_cell, transducer_amp"
puts "# and transducer_path with the other cells from their schematics; err_db is the calibrated"
puts "# error of the unrounded count against the same run's 1.0 V and 100 mV counts"
puts [join $output \n]
