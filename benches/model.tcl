#!/usr/bin/env tclsh
# usage: model.tcl model|model_mc|model_curve

source [file join [file dirname [file normalize [info script]]] .. tools caldb.tcl]
source [file join [file dirname [file normalize [info script]]] spicerun.tcl]
source [file join [file dirname [file normalize [info script]]] convdeck.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set bench [lindex $argv 0]
if {$bench ni {model model_mc model_curve}} {
    puts stderr "usage: model.tcl model|model_mc|model_curve"
    exit 2
}
set folder $env(SIGNOFF_DIR)
set period 500e-9
set limit 640
set reltol 5e-4
set cap 40e-12

# model_mc judges fine mode only, so its block runs leave fast mode out
set modes [expr {$bench eq "model_mc" ? {fine} : {fine fast}}]

# A bench deck of the project as a block run: its own includes of cells are dropped
# and the corner's header, netlist and analog parents are included in their place.
proc block_deck {file} {
    global root
    set source [open [file join $root benches $file]]
    set lines [split [read $source] \n]
    close $source
    set text [lindex $lines 0]\n[core_includes]\n
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+\.\./cells/} $line]} continue
        append text $line\n
    }
    return $text
}

# Sink ratio at 10 mV, 100 mV and 1.12 V with vc held by a source: SW1 closes at 0.1 us
# and stays closed, so the sink current flows into the source, and the resistors return
# to vcm alone. The operating point fails with clk high, so each point is a short
# transient from the pause.
proc ratio_deck {} {
    global modes
    set preamble [core_preamble]
    set analyses ""
    foreach mode $modes {
        foreach level {10m 100m 1v12} {
            set volts [dict get {10m 0.51 100m 0.6 1v12 1.62} $level]
            set fm [expr {$mode eq "fast" ? 1 : 0}]
            append analyses [subst -nocommands {alterparam fm = $fm
alterparam held = $volts
reset
tran 1n 1u 0 10n
meas tran isink avg i(vheld) from=0.9u to=1u
meas tran ires avg i(vvcm) from=0.9u to=1u
let ratio_${mode}_$level = -isink / ires
print ratio_${mode}_$level
let ratio_time = ratio_time + time[length(time) - 1]
rusage all
}]
        }
    }
    return [subst -nocommands {* julmon core, sink ratio with vc held and SW1 closed
$preamble

.param held=1.62 fm=0
vsig sig 0 0.5
rsrc sig vin 10k
vclk clk 0 pulse(0 {vddl} 0.1u 2n 2n 10u 20u)
vrun run 0 {vddl}
vpre pre 0 0
vfast fast 0 {fm*vddl}
xcore vin vcm u0 ibias clk run pre fast cmp vdd vddl 0 julmon_core
cload cmp 0 5f
vheld xcore.vc 0 {held}

.control
save vheld#branch vvcm#branch
let ratio_time = 0
${analyses}print ratio_time
.endc
.end
}]
}

# Four pulses from a held level: vc, and the follower's and transducer amplifier's
# offsets, at the end of each pause. The first pulse after the operating point is left
# out of every fit: at 10 mV it read 4 uV from the next three at tt.
proc pulse_deck {level mode} {
    set preamble [core_preamble]
    set fast [expr {$mode eq "fast" ? 1 : 0}]
    set held [expr {0.5 + $level}]
    return [subst -nocommands {* julmon core, four pulses in $mode mode from $level V above vcm
$preamble

vsig sig 0 0.5
rsrc sig vin 10k
vclk clk 0 pulse(0 {vddl} 0.249u 2n 2n 248n 500n)
vrun run 0 {vddl}
vpre pre 0 0
vfast fast 0 {$fast*vddl}
xcore vin vcm u0 ibias clk run pre fast cmp vdd vddl 0 julmon_core
cload cmp 0 5f
.ic v(xcore.vc)=$held

.control
save v(xcore.vc) v(xcore.vf) v(xcore.xtransducer.src)
tran 1n 2.25u 0 10n
let held = v(xcore.vc) - 0.5
let follower = v(xcore.vf) - v(xcore.vc)
let transducer = v(xcore.vf) - v(xcore.xtransducer.src)
meas tran u0 find held at=0.245u
meas tran u1 find held at=0.745u
meas tran u2 find held at=1.245u
meas tran u3 find held at=1.745u
meas tran u4 find held at=2.245u
meas tran vos_follower find follower at=2.245u
meas tran vos_transducer find transducer at=2.245u
let t_end = time[length(time) - 1]
print u0 u1 u2 u3 u4 vos_follower vos_transducer t_end
rusage all
.endc
.end
}]
}

proc need {values keys name} {
    foreach key $keys {
        if {![dict exists $values $key]} {
            error "model: the block run $name printed no $key"
        }
    }
}

# every block run at once, each in its own ngspice process
set runs [dict create]
dict set runs ratio [spicerun::start $folder ratio [ratio_deck]]
foreach mode $modes {
    foreach {label level} {1v12 1.12 10m 0.01} {
        dict set runs pulses_${mode}_$label [spicerun::start $folder pulses_${mode}_$label [pulse_deck $level $mode]]
    }
}
dict set runs cmp_trip [spicerun::start $folder cmp_trip [block_deck cmp_trip.sp]]
dict set runs cmp_noise [spicerun::start $folder cmp_noise [block_deck cmp_noise.sp]]
dict set runs leak [spicerun::start $folder leak [block_deck leak.sp]]

# the transistor conversions that the model is held to, fine mode at this corner
set inputs {1.0 0.1 0.01}
set conversions [dict create]
if {$bench eq "model"} {
    link_logic
    foreach vin $inputs {
        dict set conversions $vin [launch $vin fine 250e-9]
    }
}

set block [dict create]
dict for {name run} $runs {
    dict set block $name [spicerun::finish $run]
}
proc block {name key} {
    set values [dict get $::block $name]
    need $values [list $key] $name
    return [dict get $values $key]
}

# parameters, each with the block run that gave it
set params [dict create]
set sources [dict create]
proc param {name value source} {
    dict set ::params $name $value
    dict set ::sources $name $source
}

param VOS_FOLLOWER [block pulses_fine_10m vos_follower] "pulses_fine_10m: vf - vc after four pulses from 10 mV"
param VOS_TRANSDUCER [block pulses_fine_10m vos_transducer] "pulses_fine_10m: vf - src after four pulses from 10 mV"
param VOS_COMPARATOR [expr {[block cmp_trip trip_510_mv] * 1e-3}] "cmp_trip: input step at the trip, 10 mV held"
param VN_COMPARATOR [expr {[block cmp_noise vn_uv] * 1e-6}] "cmp_noise: follower, 10 kOhm source and preamp, .noise"
# leakage onto vc at 10 mV, which the model takes out of vc
param I_LEAK [expr {-[block leak leak_10mv_pa] * 1e-12}] "leak: current out of vc at 10 mV, pause"

set drive [expr {[dict get $params VOS_FOLLOWER] - [dict get $params VOS_TRANSDUCER]}]

# the whole core's block runs, counted as the converter runs are; the ratio run resets
# its counts at each point, so its log's counts are summed
proc logged_points {name} {
    global folder
    set file [open [file join $folder $name.log]]
    set points 0
    foreach line [split [read $file] \n] {
        if {[spicerun::rusage_line $line kind number] && $kind eq "accepted"} {
            incr points $number
        }
    }
    close $file
    return $points
}
set block_periods [expr {[block ratio ratio_time] / $period}]
set block_points [logged_points ratio]
foreach mode $modes {
    set key [string toupper $mode]
    set top [dict get $block pulses_${mode}_1v12]
    need $top {u1 u4 vos_follower vos_transducer t_end accepted_points} pulses_${mode}_1v12
    set top_drive [expr {[dict get $top vos_follower] - [dict get $top vos_transducer]}]
    set xi [expr {pow(([dict get $top u4] + $top_drive) / ([dict get $top u1] + $top_drive), 1.0 / 3.0)}]
    param XI_$key $xi "pulses_${mode}_1v12: ratio of the last three of four pulses from 1.12 V"

    set top_ratio [block ratio ratio_${mode}_1v12]
    foreach level {100m 10m} {
        param BEND_${key}_[string toupper $level] [expr {[block ratio ratio_${mode}_$level] / $top_ratio}] \
            "ratio: sink ratio at $level over its value at 1.12 V"
    }

    # charge a pulse: what the pulses from 10 mV leave beyond the decay
    set low [dict get $block pulses_${mode}_10m]
    need $low {u1 u2 u3 u4 t_end accepted_points} pulses_${mode}_10m
    set xi_low [expr {pow($xi, [dict get $params BEND_${key}_10M])}]
    set residual 0.0
    foreach {before after} {u1 u2 u2 u3 u3 u4} {
        set ub [dict get $low $before]
        set ua [dict get $low $after]
        set residual [expr {$residual + ($ua - ($xi_low * ($ub + $drive) - $drive)) / 3.0}]
    }
    param Q_$key [expr {$cap * $residual + [dict get $params I_LEAK] * $period}] \
        "pulses_${mode}_10m: last three of four pulses from 10 mV beyond the decay, leakage added back"
    incr block_points [dict get $top accepted_points]
    incr block_points [dict get $low accepted_points]
    set block_periods [expr {$block_periods + ([dict get $top t_end] + [dict get $low t_end]) / $period}]
}
set seed 1
if {[info exists env(SIGNOFF_SEED)] && [string is integer -strict $env(SIGNOFF_SEED)]} {
    set seed $env(SIGNOFF_SEED)
}
param SEED $seed "the run's seed, for the comparator's noise"

dict for {name value} $params {
    puts [format "param_%s = %.8g" [string tolower $name] $value]
    puts stderr [format "model: %-15s %.8g  %s" $name $value [dict get $sources $name]]
}
puts [format "block_periods = %.1f" $block_periods]
puts [format "block_points = %d" $block_points]

# the model in Icarus, one conversion a line of the inputs file
proc run_model {name lines {given {}}} {
    global root folder params
    if {$given eq {}} {
        set given $params
    }
    set file [open [file join $folder $name.in] w]
    puts -nonewline $file [join $lines \n]
    close $file
    set args {}
    dict for {key value} $given {
        lappend args -Pmodel_conv.$key=$value
    }
    exec -ignorestderr iverilog -g2012 -s model_conv -o [file join $folder $name.vvp] {*}$args \
        [file join $root rtl julmon_ctrl.sv] [file join $root model julmon_model.sv] \
        [file join $root benches model_conv.sv]
    set output [exec -ignorestderr vvp -n [file join $folder $name.vvp] +inputs=[file join $folder $name.in]]
    set results {}
    foreach line [split $output \n] {
        if {[string match ERROR* $line]} {
            error "model: $line"
        }
        if {[regexp {^result mode=(\d) vin=(\S+) code=(\d+) count=(\S+) over=(\d) under=(\d)} $line \
                -> mode vin code count over under]} {
            lappend results [dict create mode $mode vin $vin code $code count $count over $over under $under]
        }
    }
    if {[llength $results] != [llength $lines]} {
        error "model: $name converted [llength $results] of [llength $lines] inputs"
    }
    return $results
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

if {$bench eq "model_mc"} {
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

if {$bench eq "model_curve"} {
    exit 0
}

# model against the transistors at 1.0 V, 100 mV and 10 mV, fine mode
set model_codes [run_model agree [lmap vin $inputs {format "0 %s" $vin}]]
set worst 0
set periods_total 0.0
set points_total 0
foreach vin $inputs result $model_codes {
    set values [finish_conversion $vin fine 250e-9 [dict get $conversions $vin]]
    set code [expr {int(round([dict get $values code]))}]
    set label [label $vin]
    puts [format "code_%s = %d" $label $code]
    puts [format "model_code_%s = %d" $label [dict get $result code]]
    puts [format "periods_%s = %.1f" $label [expr {[dict get $values t_end] / $period}]]
    puts [format "retried_%s = %d" $label [dict get $values retried]]
    set worst [expr {max($worst, abs($code - [dict get $result code]))}]
    set periods_total [expr {$periods_total + [dict get $values t_end] / $period}]
    incr points_total [expr {[dict get $values accepted_points] + [dict get $values stopped_points]}]
}
puts [format "periods_total = %.1f" $periods_total]
puts [format "points_total = %d" $points_total]
puts [format "agree_codes = %d" $worst]
