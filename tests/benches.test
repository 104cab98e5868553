package require tcltest 2
namespace import -force tcltest::*

set benches [file join [file dirname [file normalize [info script]]] .. benches]

# circuit lines of a deck: everything before .control, without the title and comments
proc circuit {path} {
    set channel [open $path]
    set lines [lrange [split [read $channel] \n] 1 end]
    close $channel
    set circuit {}
    foreach line $lines {
        if {[string match .control* $line]} break
        if {[string match {\**} $line] || [string trim $line] eq ""} continue
        lappend circuit $line
    }
    return $circuit
}

test benches-charge-1 {the 10 mV charge deck simulates the charge bench's circuit} -body {
    expr {[circuit [file join $benches charge_10mv.sp]] eq [circuit [file join $benches charge.sp]]}
} -result 1

cleanupTests
