package require tcltest 2
namespace import -force tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

proc run_bench {} {
    global root
    set folder [makeDirectory ctrl_bench]
    exec iverilog -g2012 -o $folder/ctrl_tb $root/rtl/julmon_ctrl.sv $root/tests/cases/ctrl_tb.sv
    return [exec vvp -n $folder/ctrl_tb]
}

test ctrl-bench-1 {codes, flags, mode per conversion and limits in Icarus} -body {
    set output [run_bench]
    list [regexp {failures 0} $output] [regexp {FAIL} $output]
} -result {1 0}

cleanupTests
