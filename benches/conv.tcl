#!/usr/bin/env tclsh
# usage: conv.tcl conv_fine|conv_fast|demo|sample

source [file join [file dirname [file normalize [info script]]] .. tools caldb.tcl]
source [file join [file dirname [file normalize [info script]]] spicerun.tcl]
source [file join [file dirname [file normalize [info script]]] convdeck.tcl]
source [file join [file dirname [file normalize [info script]]] blockruns.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
# mode, inputs above vcm, clk high times (the interface allows 249 to 251 ns)
set benches {
    conv_fine {fine {1.0 0.1 0.01} {250e-9}}
    conv_fast {fast {1.0 0.01} {249e-9 251e-9}}
    demo      {fine {0.1} {250e-9}}
    sample    {fine {1.0 0.1 0.01} {250e-9}}
}
set bench [lindex $argv 0]
if {![dict exists $benches $bench]} {
    puts stderr "usage: conv.tcl [join [dict keys $benches] |]"
    exit 2
}
lassign [dict get $benches $bench] mode inputs high_times

set period 500e-9
set reltol 5e-4
set limit [expr {$mode eq "fine" ? 640 : 160}]
set folder $env(SIGNOFF_DIR)

# At tt the fine conversions cover the transfer curve, and the model of the same corner
# is held to them, so that no other bench converts these inputs again.
set curve_inputs {1.0 0.464 0.215 0.1 0.0464 0.0215 0.01}
set agree_inputs {1.0 0.1 0.01}
set with_model 0
if {$bench eq "conv_fine" && $env(SIGNOFF_CORNER) eq "tt"} {
    set inputs $curve_inputs
    set with_model 1
}

# The sample bench converts named fixed-seed mismatch samples beside their model, one a
# run: the run of signoff's sample k converts the k-th of SAMPLES. It takes that run's
# header with the named sample's seed in place of its own, so every deck draws the part
# that the mismatch bench's sample of that number draws.
if {$bench eq "sample"} {
    if {![info exists env(SIGNOFF_SEED)] || ![string is integer -strict $env(SIGNOFF_SEED)]} {
        puts stderr "conv: the sample bench needs a sampled run (signoff sim ... --samples 2)"
        exit 2
    }
    set samples [expr {[info exists env(SAMPLES)] ? $env(SAMPLES) : {3 29}}]
    set sample [lindex $samples [expr {$env(SIGNOFF_SEED) - 1}]]
    if {![string is integer -strict $sample] || $sample < 1} {
        puts stderr "conv: SAMPLES ($samples) names no sample for run $env(SIGNOFF_SEED)"
        exit 2
    }
    set file [open $env(SIGNOFF_HEADER)]
    set header [read $file]
    close $file
    if {[regsub -all -line {^(\.option seed=)\d+(\s)} $header "\\1$sample\\2" header] != 1} {
        puts stderr "conv: $env(SIGNOFF_HEADER) holds no single .option seed line"
        exit 2
    }
    set env(SIGNOFF_HEADER) [file join $folder sample_header.spice]
    set env(SIGNOFF_SEED) $sample
    set file [open $env(SIGNOFF_HEADER) w]
    puts -nonewline $file $header
    close $file
    puts "sample = $sample"
    set with_model 1
}

# the demo also writes its waveforms, for the datasheet's plot
if {$bench eq "demo"} {
    set waveform demo_waveform.txt
}

link_logic

# Preamp output at the latch's trip, for each held level, from the trip search of the
# whole core (blockruns::trip_deck). A bare comparator chain with an ideal follower load
# tripped 0.53 mV of preamp output away from the loop at ff_hot. Every trip level runs
# at once, each in its own ngspice process.
proc start_trips {inputs mode} {
    set runs [dict create]
    foreach vin $inputs {
        set name [format "trip_%s_%s" $mode [label $vin]]
        dict set runs $vin [blockruns::start $name [blockruns::trip_deck [expr {0.5 + $vin}] $mode]]
    }
    return $runs
}

# the trip level and the input less vf at the trip, for each input
proc finish_trips {runs} {
    global period trip_points trip_periods
    set result [dict create]
    dict for {vin started} $runs {
        set values [blockruns::finish $started]
        set name [dict get $values name]
        blockruns::need $values {level trip_mv search_mv trip_time accepted_points} $name
        if {abs([dict get $values search_mv]) > 3.99} {
            error "conv: the latch did not trip within 4 mV of vf at $vin V in $name"
        }
        dict set result $vin [dict create level [dict get $values level] trip_mv [dict get $values trip_mv] \
            retried [dict get $values retried]]
        incr trip_points [expr {[dict get $values accepted_points] + [dict get $values stopped_points]}]
        set trip_periods [expr {$trip_periods + [dict get $values trip_time] / $period}]
    }
    return $result
}

proc convert {vin mode high level run} {
    global folder period reltol
    set values [finish_conversion $vin $mode $high $run]
    set name [dict get $values name]
    dict with values {}
    set code [expr {int(round($code))}]

    if {$flag_under > 0.5} {
        error "conv: run $name reached the count limit (code $code, under)"
    }

    # the code must agree with the time valid took
    set periods [expr {($t_valid - $t_pre) / $period}]
    if {abs($periods - ($code + 1)) > 0.05} {
        error "conv: run $name read code $code but valid came after [format %.2f $periods] periods"
    }

    # The level was bisected to 2 uV at the input, but the latch in the loop has been seen
    # to trip up to 0.08 mV of preamp output away from it (conv_fast at ss_cold), so 0.2 mV
    # of output, about 10 uV at the input, is allowed beyond the trip step.
    set count [caldb::unrounded_count $code $d_before $d_trip $level 200e-6]
    return [dict create name $name code $code count $count tconv [expr {$t_valid - $t_pre}] \
        periods [expr {$t_end / $period}] points [expr {$accepted_points + $stopped_points}] \
        retried $retried \
        over [expr {$flag_over > 0.5}] under [expr {$flag_under > 0.5}] \
        idd [expr {-($idd_avg + $iddl_avg)}] vf_first [expr {$vf_first - 0.5}]]
}

# Every conversion, trip search and block run of the bench runs at once, each in its own
# ngspice process, the longest conversions (the lowest inputs) first. The model's block
# runs take the comparator's trip from the bench's own search at 10 mV.
set runs [dict create]
foreach high $high_times {
    foreach vin [lsort -real -increasing $inputs] {
        dict set runs $high $vin [launch $vin $mode $high]
    }
}
set trip_runs [start_trips $inputs $mode]
if {$with_model} {
    set block_runs [blockruns::launch {fine} [expr {$bench ne "sample"}] 0]
}

set trip_points 0
set trip_periods 0.0
set trips [finish_trips $trip_runs]
foreach vin $inputs {
    puts [format "trip_level_%s_mv = %.4f" [label $vin] [expr {[dict get $trips $vin level] * 1000}]]
    puts [format "trip_vf_%s_mv = %.4f" [label $vin] [dict get $trips $vin trip_mv]]
    if {[dict get $trips $vin retried]} {
        puts [format "retried_trip_%s = 1" [label $vin]]
    }
}
if {$with_model} {
    set block [blockruns::collect $block_runs {fine} [dict get $trips 0.01 trip_mv]]
}

set results [dict create]
set periods_total 0.0
set points_total 0
foreach high $high_times {
    foreach vin $inputs {
        set result [convert $vin $mode $high [dict get $trips $vin level] [dict get $runs $high $vin]]
        dict set results $high $vin $result
        set label [label $vin]
        if {$high != 250e-9} {
            append label [format "_%gns" [expr {$high * 1e9}]]
        }
        puts [format "code_%s = %d" $label [dict get $result code]]
        puts [format "count_%s = %.4f" $label [dict get $result count]]
        puts [format "over_%s = %d" $label [dict get $result over]]
        puts [format "under_%s = %d" $label [dict get $result under]]
        puts [format "u0_held_%s_mv = %.3f" $label [expr {[dict get $result vf_first] * 1000}]]
        puts [format "periods_%s = %.1f" $label [dict get $result periods]]
        puts [format "points_%s = %d" $label [dict get $result points]]
        puts [format "retried_%s = %d" $label [dict get $result retried]]
        set periods_total [expr {$periods_total + [dict get $result periods]}]
        incr points_total [dict get $result points]
    }
}
puts [format "periods_total = %.1f" $periods_total]
puts [format "points_total = %d" $points_total]
puts [format "points_per_period = %.1f" [expr {$points_total / $periods_total}]]
puts [format "trip_periods = %.1f" $trip_periods]
puts [format "trip_points = %d" $trip_points]

proc field {high vin key} {
    dict get $::results $high $vin $key
}

# every input lies below U0, so an over-range reading is a failed conversion
foreach high $high_times {
    foreach vin $inputs {
        if {[field $high $vin over]} {
            error "conv: the [format %g [expr {$vin * 1000}]] mV conversion at [format %g [expr {$high * 1e9}]] ns read over range"
        }
    }
}

proc records {key} {
    join [lmap vin $::inputs {format "vin=%s count=%s" $vin [field 250e-9 $vin $key]}] \n
}

# mean step and conversion time, worst over the clk high times
if {$bench in {conv_fine conv_fast}} {
    set worst_step 0.0
    set worst_time 0.0
    foreach high $high_times {
        set span [expr {[field $high 0.01 count] - [field $high 1.0 count]}]
        set code_span [expr {[field $high 0.01 code] - [field $high 1.0 code]}]
        if {$span <= 0 || $code_span <= 0} {
            error "conv: the 10 mV count is not above the 1.0 V count"
        }
        set step [expr {40.0 / $span}]
        set time [expr {[field $high 0.01 tconv] * 1e6}]
        set suffix [expr {$high != 250e-9 ? [format "_%gns" [expr {$high * 1e9}]] : "_nominal"}]
        puts [format "step%s_db = %.5f" $suffix $step]
        puts [format "step_code%s_db = %.5f" $suffix [expr {40.0 / $code_span}]]
        if {$high != 250e-9} {
            puts [format "tconv%s_us = %.3f" $suffix $time]
        }
        set worst_step [expr {max($worst_step, $step)}]
        set worst_time [expr {max($worst_time, $time)}]
    }
    puts [format "step_db = %.5f" $worst_step]
    puts [format "tconv_us = %.3f" $worst_time]
    puts [format "idd_ua = %.2f" [expr {[field [lindex $high_times 0] 0.01 idd] * 1e6}]]
}
if {$bench eq "conv_fine"} {
    set codes [caldb::parse [records code]]
    set counts [caldb::parse [records count]]
    set low [field 250e-9 0.1 code]
    puts [format "decade_ratio = %.5f" [expr {double([field 250e-9 0.01 code] - $low) / ($low - [field 250e-9 1.0 code])}]]
    puts [format "err_10mv_code_db = %.4f" [caldb::error_db $codes 0.01]]
    puts [format "err_10mv_cont_db = %.4f" [caldb::error_db $counts 0.01]]
    puts [format "err_10mv_db = %.4f" [caldb::worst_phase_db $counts 0.01]]
}
if {$bench eq "conv_fine" && [llength $inputs] > 3} {
    set pairs {}
    foreach vin $inputs {
        lappend pairs $vin [field 250e-9 $vin code]
    }
    puts [format "fit_err_db = %.4f" [expr {abs([caldb::fit_error_db $pairs])}]]

    # calibrated error of every other input, from its unrounded count
    set counts [caldb::parse [records count]]
    foreach vin $inputs {
        if {$vin == $caldb::full_scale || $vin == $caldb::low_point} continue
        puts [format "cal_err_%s_db = %.4f" [label $vin] [caldb::error_db $counts $vin]]
    }
}

# the model from this corner's block runs against the transistors' codes
if {$with_model} {
    blockruns::report $block
    set given [dict merge [dict get $block params] [dict create SEED [blockruns::seed]]]
    set model [blockruns::run_model model [lmap vin $inputs {format "0 %s" $vin}] $given]
    set worst 0
    set model_counts {}
    foreach vin $inputs result $model {
        if {[dict get $result over] || [dict get $result under]} {
            error "conv: the model read $vin V over or under range"
        }
        set label [label $vin]
        puts [format "model_code_%s = %d" $label [dict get $result code]]
        puts [format "model_count_%s = %.4f" $label [dict get $result count]]
        lappend model_counts [format "vin=%s count=%s" $vin [dict get $result count]]
        if {$vin in $agree_inputs} {
            set worst [expr {max($worst, abs([field 250e-9 $vin code] - [dict get $result code]))}]
        }
    }
    puts [format "agree_codes = %d" $worst]
    set model_counts [caldb::parse [join $model_counts \n]]
    puts [format "model_err_10mv_db = %.4f" [caldb::error_db $model_counts 0.01]]
}
if {$bench eq "sample"} {
    set counts [caldb::parse [records count]]
    puts [format "err_10mv_cont_db = %.4f" [caldb::error_db $counts 0.01]]
    puts [format "err_10mv_code_db = %.4f" [caldb::error_db [caldb::parse [records code]] 0.01]]
}
if {$bench eq "demo"} {
    # the code's bin centre at the plan's typical fine step of 0.139 dB
    set code [field 250e-9 0.1 code]
    puts [format "input_db = %.2f" [expr {20.0 * log10(1.12) - 0.139 * ($code + 0.5)}]]
}
