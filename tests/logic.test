package require tcltest 2
namespace import -force tcltest::*

source [file join [file dirname [file normalize [info script]]] .. benches logic.tcl]

test logic-figures-1 {both counts are read by name} -body {
    logic::figures "FAIL at 10.0 ns: code 3, expected 4\nconversions = 12\nfailures = 1\nunknown_outputs = 0\n"
} -result {failures 1 unknown_outputs 0}

test logic-figures-2 {a missing figure fails} -body {
    logic::figures "conversions = 12\nfailures = 0\n"
} -returnCodes error -result {logic: unknown_outputs printed 0 times}

test logic-figures-3 {a garbled figure fails} -body {
    logic::figures "failures = x\nunknown_outputs = 0\n"
} -returnCodes error -result {logic: failures is not a count: x}

test logic-figures-4 {a figure printed twice fails} -body {
    logic::figures "failures = 0\nunknown_outputs = 0\nfailures = 0\n"
} -returnCodes error -result {logic: failures printed 2 times}

test logic-run-1 {a run into a missing folder fails} -body {
    logic::run [file join [temporaryDirectory] no_such_folder]
} -returnCodes error -match glob -result {logic: iverilog failed*}

cleanupTests
