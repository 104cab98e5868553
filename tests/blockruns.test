package require tcltest 2
namespace import -force tcltest::*

source [file join [file dirname [file normalize [info script]]] .. benches blockruns.tcl]

# held levels before each of five pulses of the model's recursion from u
proc decay {u xi drive step} {
    set levels [list $u]
    for {set k 0} {$k < 4} {incr k} {
        set u [expr {$xi * ($u + $drive) - $drive + $step}]
        lappend levels $u
    }
    return $levels
}

test blockruns-ratio-1 {the ratio of a decay with an offset in its drive} -body {
    format %.6f [blockruns::decay_ratio [decay 1.12 0.98 0.002 0.0] 0.002]
} -result 0.980000

test blockruns-ratio-2 {a fit over three steps fails} -body {
    blockruns::decay_ratio {1.0 0.9 0.81 0.729} 0.0
} -returnCodes error -result {blockruns: a fit needs an even number of steps, not 3}

test blockruns-charge-1 {the charge a step of a known decay, in both signs} -body {
    list [format %.3e [blockruns::charge_step [decay 0.01 0.984 0.0003 2e-6] 0.984 0.0003]] \
        [format %.3e [blockruns::charge_step [decay 0.01 0.984 -0.0003 -5e-7] 0.984 -0.0003]]
} -result {2.000e-06 -5.000e-07}

test blockruns-charge-2 {an alternating offset over four steps books almost no charge} -body {
    # Vt alternates +a, -a each period, and the fit assumes its mean of zero
    set a 0.002
    set u 0.01
    set levels [list $u]
    foreach sign {1 -1 1 -1} {
        set u [expr {0.984 * ($u - $sign * $a) + $sign * $a}]
        lappend levels $u
    }
    expr {abs([blockruns::charge_step $levels 0.984 0.0]) < 0.02 * (1 - 0.984) * $a}
} -result 1

test blockruns-offset-1 {the equivalent offset is minus the transducer, comparator and charge terms} -body {
    # 1 mV + 0.5 mV + 1 uV / (1 - 0.99) = 1.6 mV, in the former offset bench's sign
    format %.4f [expr {1000 * [blockruns::equivalent_offset 1e-3 0.5e-3 1e-6 0.99]}]
} -result -1.6000

test blockruns-offset-2 {unequal terms in the other order and sign} -body {
    format %.4f [expr {1000 * [blockruns::equivalent_offset -0.25e-3 2e-3 -2e-6 0.95]}]
} -result -1.7100

test blockruns-offset-3 {a ratio that does not decay fails} -body {
    blockruns::equivalent_offset 0 0 0 1.0
} -returnCodes error -match glob -result {*does not decay*}

test blockruns-field-1 {a block run that printed no figure fails} -body {
    blockruns::field [dict create pulses [dict create u1 0.1]] pulses u5
} -returnCodes error -result {blockruns: the block run pulses printed no u5}

cleanupTests
