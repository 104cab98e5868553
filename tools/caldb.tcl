# One record a line, "vin=VOLTS count=N": the input above vcm and its count, either
# a code or an unrounded count. Counts map to dB(N) = -20 (N - N_1V) / (N_100mV - N_1V).

namespace eval caldb {
    namespace export parse calibrate db_of error_db worst_phase_db
    variable full_scale 1.0
    variable low_point 0.1
}

proc caldb::parse {text} {
    set records [dict create]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^vin=(\S+)\s+count=(\S+)$} $line -> vin count]
            || ![string is double -strict $vin] || ![string is double -strict $count]
            || $vin <= 0 || $count < 0} {
            error "caldb: line $line_number is not a record: $line"
        }
        set key [format %.6g $vin]
        if {[dict exists $records $key]} {
            error "caldb: input $key V has two records"
        }
        dict set records $key [expr {double($count)}]
    }
    if {[dict size $records] == 0} {
        error "caldb: no records"
    }
    return $records
}

proc caldb::point {records vin} {
    set key [format %.6g $vin]
    if {![dict exists $records $key]} {
        error "caldb: no record at $key V, which the calibration needs"
    }
    return [dict get $records $key]
}

# counts at the two calibration points
proc caldb::calibrate {records} {
    variable full_scale
    variable low_point
    set n_full [point $records $full_scale]
    set n_low [point $records $low_point]
    if {$n_low <= $n_full} {
        error "caldb: count at $low_point V ($n_low) is not above the count at $full_scale V ($n_full)"
    }
    return [list $n_full $n_low]
}

proc caldb::db_of {calibration count} {
    lassign $calibration n_full n_low
    return [expr {-20.0 * ($count - $n_full) / ($n_low - $n_full)}]
}

proc caldb::error_db {records vin} {
    variable full_scale
    set calibration [calibrate $records]
    set count [point $records $vin]
    return [expr {[db_of $calibration $count] - 20.0 * log10($vin / $full_scale)}]
}

# Worst calibrated code error at vin over every quantisation phase. The counts are
# unrounded; a common shift of all three by a fraction of a code stands for the
# phase, and each code is the first whole count past the unrounded one.
proc caldb::worst_phase_db {records vin {phases 1000}} {
    variable full_scale
    variable low_point
    lassign [calibrate $records] n_full n_low
    set n_test [point $records $vin]
    set ideal [expr {20.0 * log10($vin / $full_scale)}]
    set worst 0.0
    for {set i 0} {$i < $phases} {incr i} {
        set shift [expr {double($i) / $phases}]
        set code_full [expr {ceil($n_full + $shift)}]
        set code_low [expr {ceil($n_low + $shift)}]
        set code_test [expr {ceil($n_test + $shift)}]
        if {$code_low <= $code_full} continue
        set error [expr {-20.0 * ($code_test - $code_full) / ($code_low - $code_full) - $ideal}]
        if {abs($error) > abs($worst)} {
            set worst $error
        }
    }
    return $worst
}

# Unrounded count of a conversion that tripped at decision code. The preamp's settled
# output was d_before at the decision before and d_trip at the trip, and the latch trips
# where that output falls below level, which a block run at the same corner finds. The
# count is where the straight line through both outputs crosses level, and that crossing
# must lie inside the trip step, widened by tolerance (volts) for the level's own error.
proc caldb::unrounded_count {code d_before d_trip {level 0.0} {tolerance 0.0}} {
    foreach value [list $code $d_before $d_trip $level $tolerance] {
        if {![string is double -strict $value]} {
            error "caldb: $value is no number"
        }
    }
    if {$code < 1} {
        return [expr {double($code)}]
    }
    if {$d_before == $d_trip} {
        error "caldb: preamp outputs at code $code do not move"
    }
    set fraction [expr {($d_before - $level) / ($d_before - $d_trip)}]
    set margin [expr {abs($tolerance / ($d_before - $d_trip))}]
    if {$fraction < -$margin || $fraction > 1.0 + $margin} {
        error "caldb: preamp outputs $d_before and $d_trip cross the trip level $level [format %.3f $fraction] steps after code [expr {$code - 1}], outside the trip step"
    }
    return [expr {$code - 1 + min(1.0, max(0.0, $fraction))}]
}

# Worst distance of a count from the least-squares line count = a + b log10(vin),
# in dB at the fitted slope. pairs is a flat list vin count vin count ...
proc caldb::fit_error_db {pairs} {
    set n [expr {[llength $pairs] / 2}]
    if {$n < 3 || [llength $pairs] % 2} {
        error "caldb: a fit needs three or more pairs of input and count"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach {vin count} $pairs {
        if {![string is double -strict $vin] || ![string is double -strict $count] || $vin <= 0} {
            error "caldb: $vin $count is no pair of input and count"
        }
        set x [expr {log10($vin)}]
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $count}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $count}]
    }
    set spread [expr {$n * $sxx - $sx * $sx}]
    if {$spread <= 0} {
        error "caldb: a fit needs more than one input"
    }
    set slope [expr {($n * $sxy - $sx * $sy) / $spread}]
    set offset [expr {($sy - $slope * $sx) / $n}]
    if {$slope == 0} {
        error "caldb: the counts do not move with the input"
    }
    set worst 0.0
    foreach {vin count} $pairs {
        set distance [expr {($count - $offset - $slope * log10($vin)) * 20.0 / abs($slope)}]
        if {abs($distance) > abs($worst)} {
            set worst $distance
        }
    }
    return $worst
}

# command line: caldb.tcl RECORDS [--phases] prints the error of every other record
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1} {
        puts stderr "usage: caldb.tcl RECORDS \[--phases\]"
        exit 2
    }
    set file [open [lindex $argv 0]]
    set text [read $file]
    close $file
    if {[catch {
        set records [caldb::parse $text]
        caldb::calibrate $records
        foreach key [lsort -real -decreasing [dict keys $records]] {
            if {$key == $caldb::full_scale || $key == $caldb::low_point} continue
            set error [caldb::error_db $records $key]
            if {"--phases" in $argv} {
                puts [format "vin=%s error_db=%.4f worst_phase_db=%.4f" $key $error [caldb::worst_phase_db $records $key]]
            } else {
                puts [format "vin=%s error_db=%.4f" $key $error]
            }
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
