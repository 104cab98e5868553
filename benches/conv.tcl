#!/usr/bin/env tclsh
# usage: conv.tcl conv_fine|conv_fast|transfer|demo

source [file join [file dirname [file normalize [info script]]] .. tools caldb.tcl]
source [file join [file dirname [file normalize [info script]]] spicerun.tcl]
source [file join [file dirname [file normalize [info script]]] convdeck.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
# mode, inputs above vcm, clk high times (the interface allows 249 to 251 ns)
set benches {
    conv_fine {fine {1.0 0.1 0.01} {250e-9}}
    conv_fast {fast {1.0 0.01} {249e-9 251e-9}}
    transfer  {fine {1.0 0.464 0.215 0.1 0.0464 0.0215 0.01} {250e-9}}
    demo      {fine {0.1} {250e-9}}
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

# the demo also writes its waveforms, for the datasheet's plot
if {$bench eq "demo"} {
    set waveform demo_waveform.txt
}

link_logic

# Preamp output at the latch's trip, for each held level: the whole core at this corner
# with vc held between pulses (run and pre low), so vf carries the parked current and the
# loads that the latch's kickback sees in a conversion. A bare comparator chain with an
# ideal follower load tripped 0.53 mV of preamp output away from the loop at ff_hot.
# One decision a try, 50 ns after the operating point, which already holds the input step;
# the step is bisected from +-4 mV over 12 tries, to 2 uV at the input. A clk edge at
# 0.25 us read the same steps, and levels within 0.5 uV of preamp output, at 10 mV and
# 1.0 V in fine mode at each corner.
proc trip_deck {level mode} {
    global env root
    set fast [expr {$mode eq "fast" ? 1 : 0}]
    set preamble [core_preamble]
    return [subst -nocommands {* comparator trip level, $mode mode, vc held at $level V
$preamble

* input behind its source resistance, at a step from the held level
vhold hold 0 $level
vdiff sig hold 0
rsrc sig vin 10k

vclk clk 0 pulse(0 {vddl} 0.05u 2n 2n 248n 500n)
vrun run 0 0
vpre pre 0 0
vfast fast 0 {$fast*vddl}
xcore vin vcm u0 ibias clk run pre fast cmp vdd vddl 0 julmon_core
cload cmp 0 5f
.ic v(xcore.vc)=$level v(xcore.q)=0 v(xcore.qb)={vdd}

.control
save v(cmp) v(xcore.pre_p) v(xcore.pre_n)
let low = -4m
let high = 4m
let k = 0
let sim_time = 0
while k < 12
  let mid = 0.5*(low + high)
  alter vdiff dc = \$&mid
  tran 1n 0.11u 0 10n
  meas tran decision find v(cmp) at=0.1u
  let t_end = time[length(time) - 1]
  set run = \$curplot
  setplot const
  let sim_time = sim_time + {\$run}.t_end
  let tripped = {\$run}.decision
  if tripped > 0.5
    let high = mid
  else
    let low = mid
  end
  destroy \$run
  let k = k + 1
end
let mid = 0.5*(low + high)
alter vdiff dc = \$&mid
tran 1n 0.11u 0 10n
let preamp_out = v(xcore.pre_p) - v(xcore.pre_n)
meas tran level find preamp_out at=0.049u
let step_mv = 1000*mid
let trip_time = sim_time + time[length(time) - 1]
print step_mv trip_time
rusage all
.endc
.end
}]
}

# every trip level runs at once, each in its own ngspice process
proc trip_levels {inputs mode} {
    global folder period trip_points trip_periods
    set runs [dict create]
    foreach vin $inputs {
        set name [format "trip_%s_%s" $mode [label $vin]]
        dict set runs $vin [list $name [spicerun::start $folder $name [trip_deck [expr {0.5 + $vin}] $mode]]]
    }
    set result [dict create]
    foreach vin $inputs {
        lassign [dict get $runs $vin] name run
        set values [spicerun::finish $run]
        foreach key {level step_mv trip_time accepted_points} {
            if {![dict exists $values $key]} {
                error "conv: the trip-level run $name printed no $key"
            }
        }
        if {abs([dict get $values step_mv]) > 3.99} {
            error "conv: the latch did not trip within 4 mV of $vin V in $name"
        }
        dict set result $vin [dict get $values level]
        incr trip_points [dict get $values accepted_points]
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

    # The level was bisected to 0.5 uV at the input, but the latch in the loop has been seen
    # to trip up to 0.08 mV of preamp output away from it (conv_fast at ss_cold), so 0.2 mV
    # of output, about 10 uV at the input, is allowed beyond the trip step.
    set count [caldb::unrounded_count $code $d_before $d_trip $level 200e-6]
    return [dict create name $name code $code count $count tconv [expr {$t_valid - $t_pre}] \
        periods [expr {$t_end / $period}] points [expr {$accepted_points + $stopped_points}] \
        retried $retried \
        over [expr {$flag_over > 0.5}] under [expr {$flag_under > 0.5}] \
        idd [expr {-($idd_avg + $iddl_avg)}] vf_first [expr {$vf_first - 0.5}]]
}

set trip_points 0
set trip_periods 0.0
set levels [trip_levels $inputs $mode]
foreach vin $inputs {
    puts [format "trip_level_%s_mv = %.4f" [label $vin] [expr {[dict get $levels $vin] * 1000}]]
}

set results [dict create]
set periods_total 0.0
set points_total 0
# every conversion of the bench runs at once, each in its own ngspice process
set runs [dict create]
foreach high $high_times {
    foreach vin $inputs {
        dict set runs $high $vin [launch $vin $mode $high]
    }
}
foreach high $high_times {
    foreach vin $inputs {
        set result [convert $vin $mode $high [dict get $levels $vin] [dict get $runs $high $vin]]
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
if {$bench eq "transfer"} {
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
if {$bench eq "demo"} {
    # the code's bin centre at the plan's typical fine step of 0.139 dB
    set code [field 250e-9 0.1 code]
    puts [format "input_db = %.2f" [expr {20.0 * log10(1.12) - 0.139 * ($code + 0.5)}]]
}
