package require tcltest 2
namespace import -force tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

# the model with its default parameters: no offsets, noise, charge or leakage
proc convert_ideal {lines args} {
    global root
    set folder [makeDirectory model_ideal]
    set inputs [file join $folder inputs.txt]
    set file [open $inputs w]
    puts -nonewline $file [join $lines \n]
    close $file
    exec -ignorestderr iverilog -g2012 -s model_conv -o $folder/model_conv {*}$args \
        $root/rtl/julmon_ctrl.sv $root/model/julmon_model.sv $root/benches/model_conv.sv
    set results {}
    foreach line [split [exec -ignorestderr vvp -n $folder/model_conv +inputs=$inputs] \n] {
        if {[regexp {^result mode=(\d) vin=(\S+) code=(\d+) count=(\S+) over=(\d) under=(\d)} $line \
                -> mode vin code count over under]} {
            lappend results [list $code $count $over $under]
        }
    }
    return $results
}

# first k at which U0 xi^k lies below vin, and N = ln(vin/U0)/ln(xi)
proc expected {vin xi} {
    set level 1.12
    set k 0
    while {$level >= $vin} {
        set level [expr {$level * $xi}]
        incr k
    }
    list $k [expr {log($vin / 1.12) / log($xi)}]
}

test model-ideal-1 {codes and unrounded counts follow the decay in both modes} -body {
    set misses {}
    foreach {mode xi} {0 0.98416 1 0.93616} {
        set lines [lmap vin {1.0 0.3 0.1 0.03 0.01} {format "%d %s" $mode $vin}]
        foreach vin {1.0 0.3 0.1 0.03 0.01} result [convert_ideal $lines] {
            lassign $result code count over under
            lassign [expected $vin $xi] k n
            if {$code != $k || abs($count - $n) > 1e-3 || $over || $under} {
                lappend misses "$mode $vin: $result against $k $n"
            }
        }
    }
    set misses
} -result {}

test model-ideal-2 {an input above U0 reads over, one below the limit under} -body {
    convert_ideal {"0 1.5" "0 0.00001" "1 0.00001"}
} -result {{0 0.0000 1 0} {640 0.0000 0 1} {160 0.0000 0 1}}

test model-offset-1 {a comparator offset moves the trip as an input shift} -body {
    set shifted [lindex [convert_ideal {"0 0.0101"} -Pmodel_conv.VOS_COMPARATOR=0.0001] 0 0]
    set plain [lindex [convert_ideal {"0 0.01"}] 0 0]
    expr {$shifted == $plain}
} -result 1

cleanupTests
