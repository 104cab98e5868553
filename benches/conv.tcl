#!/usr/bin/env tclsh
# usage: conv.tcl conv_fine|conv_fast|transfer|demo

source [file join [file dirname [file normalize [info script]]] .. tools caldb.tcl]
source [file join [file dirname [file normalize [info script]]] spicerun.tcl]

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

# input in millivolts for figure and run names, with p for the decimal point (46p4mv)
proc label {vin} {
    string map {. p} [format %gmv [expr {$vin * 1000}]]
}

set period 500e-9
set reltol 5e-4
set limit [expr {$mode eq "fine" ? 640 : 160}]
set folder $env(SIGNOFF_DIR)

# the control logic, linked in so that ngspice sees a short lower-case path
set vvp [file join $root build julmon_ctrl.vvp]
if {![file exists $vvp]} {
    puts stderr "conv: $vvp is missing; run make first"
    exit 1
}
file delete -force [file join $folder ctrl.vvp]
file link -symbolic [file join $folder ctrl.vvp] $vvp

# Preamp output at the latch's trip, for each held level: the whole core at this corner
# with vc held between pulses (run and pre low), so vf carries the parked current and the
# loads that the latch's kickback sees in a conversion. A bare comparator chain with an
# ideal follower load tripped 0.53 mV of preamp output away from the loop at ff_hot.
# One decision a try, after the operating point; the input step is bisected from +-4 mV
# over 12 tries, to 2 uV at the input.
proc trip_deck {level mode} {
    global env root
    set fast [expr {$mode eq "fast" ? 1 : 0}]
    return [subst -nocommands {* comparator trip level, $mode mode, vc held at $level V
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include $root/cells/julmon_core.sp

vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vvcm vcm 0 0.5
vu0 u0 0 1.62
iref vdd ibias 10u
cref ibias 0 1p

* input behind its source resistance, at a step from the held level
vhold hold 0 $level
vdiff sig hold 0
rsrc sig vin 10k

vclk clk 0 pulse(0 {vddl} 0.25u 2n 2n 248n 500n)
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
while k < 12
  let mid = 0.5*(low + high)
  alter vdiff dc = \$&mid
  tran 1n 0.31u 0 10n
  meas tran decision find v(cmp) at=0.3u
  set run = \$curplot
  setplot const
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
tran 1n 0.31u 0 10n
let preamp_out = v(xcore.pre_p) - v(xcore.pre_n)
meas tran level find preamp_out at=0.249u
let step_mv = 1000*mid
print step_mv
rusage all
.endc
.end
}]
}

# every trip level runs at once, each in its own ngspice process
proc trip_levels {inputs mode} {
    global folder period trip_points
    set runs [dict create]
    foreach vin $inputs {
        set name [format "trip_%s_%s" $mode [label $vin]]
        dict set runs $vin [list $name [spicerun::start $folder $name [trip_deck [expr {0.5 + $vin}] $mode]]]
    }
    set result [dict create]
    foreach vin $inputs {
        lassign [dict get $runs $vin] name run
        set values [spicerun::finish $run]
        foreach key {level step_mv accepted_points} {
            if {![dict exists $values $key]} {
                error "conv: the trip-level run $name printed no $key"
            }
        }
        if {abs([dict get $values step_mv]) > 3.99} {
            error "conv: the latch did not trip within 4 mV of $vin V in $name"
        }
        dict set result $vin [dict get $values level]
        incr trip_points [dict get $values accepted_points]
    }
    return $result
}

proc deck {vin mode high reltol {xtrtol 12} {step 10n}} {
    global env root limit period
    set fast [expr {$mode eq "fast" ? 1 : 0}]
    set stop [expr {($limit + 4) * $period}]
    set width [format %.4g [expr {$high - 2e-9}]]
    set delay [format %.4g [expr {750e-9 - $high}]]
    set level [expr {0.5 + $vin}]
    return [subst -nocommands {* julmon conversion, $mode mode, vin = $vin V above vcm
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include $root/cells/julmon_core.sp

* supplies and references
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vvcm vcm 0 0.5
vu0 u0 0 1.62
iref vdd ibias 10u
cref ibias 0 1p

* input behind its source resistance
vsig sig 0 $level
rsrc sig vin 10k

* clk with 2 ns edges, high for the clk high time between its half-supply points and
* falling from 750 ns on; the logic takes its clock from the same node at half supply
vclk clk 0 pulse(0 {vddl} $delay 2n 2n $width $period)
aclk [clk] [d_clk] clock_in
.model clock_in adc_bridge in_low={0.5*vddl} in_high={0.5*vddl} rise_delay=1p fall_delay=1p
vrst rst_n 0 pwl(0 0 600n 0 602n {vddl})
vmode mode 0 {$fast*vddl}

xcore vin vcm u0 ibias clk run pre fast cmp vdd vddl 0 julmon_core

* control logic in Icarus
abridge [rst_n mode cmp] [d_rst_n d_mode d_cmp] to_logic
.model to_logic adc_bridge in_low={0.5*vddl} in_high={0.5*vddl} rise_delay=50p fall_delay=50p
actrl [d_clk d_rst_n d_mode d_cmp] [d_pre d_run d_fast d_code_fast d_valid d_over d_under
+ d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["./ctrl.vvp"]
adrive [d_pre d_run d_fast] [pre run fast] from_logic
.model from_logic dac_bridge out_low=0 out_high={vddl} t_rise=0.5n t_fall=0.5n
cpins_pre pre 0 5f
cpins_run run 0 5f
cpins_fast fast 0 5f

* readback of the result, 0 V or 1 V
aread [d_valid d_over d_under d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+ [valid over under c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] readback
.model readback dac_bridge out_low=0 out_high=1 t_rise=0.5n t_fall=0.5n
aslow [d_valid] [valid_late] late
.model late dac_bridge out_low=0 out_high=1 t_rise=40n t_fall=40n

* every conversion follows a 10 mV one, the longest recovery of the precharge
.ic v(xcore.vc)=0.51

* The logic's bridges force trtol to 1, which triples the time points, so xtrtol sets it
* again. A larger one lets a step grow across a switching edge, fail to converge, and take
* the run down to "timestep too small".
.option xtrtol=$xtrtol reltol=$reltol

.control
save v(vddl) v(pre) v(valid) v(valid_late) v(over) v(under) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
+ v(xcore.vc) v(xcore.vf) v(xcore.pre_p) v(xcore.pre_n) i(vdd) i(vddl)
stop when v(valid_late) > 0.5
tran 10n $stop 0 $step uic
let half = v(vddl)[0]/2
meas tran t_pre when v(pre)=$&half rise=1
meas tran t_valid when v(valid)=0.5 rise=1
let t_read = t_valid + 5n
meas tran b9 find v(c9) at=$&t_read
meas tran b8 find v(c8) at=$&t_read
meas tran b7 find v(c7) at=$&t_read
meas tran b6 find v(c6) at=$&t_read
meas tran b5 find v(c5) at=$&t_read
meas tran b4 find v(c4) at=$&t_read
meas tran b3 find v(c3) at=$&t_read
meas tran b2 find v(c2) at=$&t_read
meas tran b1 find v(c1) at=$&t_read
meas tran b0 find v(c0) at=$&t_read
meas tran flag_over find v(over) at=$&t_read
meas tran flag_under find v(under) at=$&t_read
meas tran idd_avg avg i(vdd) from=$&t_pre to=$&t_valid
meas tran iddl_avg avg i(vddl) from=$&t_pre to=$&t_valid
let code = floor(0.5 + b0 + 2*b1 + 4*b2 + 8*b3 + 16*b4 + 32*b5 + 64*b6 + 128*b7 + 256*b8 + 512*b9)
* decision k is taken at the k-th rising edge after the precharge half
let t_trip = t_pre + 248n + code*500n
let t_before = t_trip - 500n
let preamp_out = v(xcore.pre_p) - v(xcore.pre_n)
meas tran d_trip find preamp_out at=$&t_trip
meas tran d_before find preamp_out at=$&t_before
meas tran vc_trip find v(xcore.vc) at=$&t_trip
let t_first = t_pre + 248n
meas tran vf_first find v(xcore.vf) at=$&t_first
let t_end = time[length(time) - 1]
print code t_end
rusage all
.endc
.end
}]
}

proc run_name {vin mode high} {
    format "%s_%s_%gns" $mode [label $vin] [expr {$high * 1e9}]
}

proc launch {vin mode high} {
    global folder reltol
    set name [run_name $vin $mode $high]
    spicerun::start $folder $name [deck $vin $mode $high $reltol]
}

proc convert {vin mode high level run} {
    global folder period reltol
    set name [run_name $vin $mode $high]
    # A run that stops on "timestep too small" is run once more at trtol 7 with a 10 ns
    # maximum step, the settings that ran every conversion of the former bench through;
    # any other failure, or a second one, ends the bench.
    # The stopped run's time points are counted with the retry's.
    set stopped_points 0
    set retried 0
    if {[catch {spicerun::finish $run} values]} {
        if {![string match "*Timestep too small*" $values]} {
            error $values
        }
        set stopped_points [spicerun::points $folder $name]
        set retried 1
        puts stderr "conv: $name stopped on a time step; run again at trtol 7"
        append name _retry
        set values [spicerun::run $folder $name [deck $vin $mode $high $reltol 7 10n]]
    }
    foreach key {t_pre t_valid code flag_over flag_under idd_avg iddl_avg d_trip d_before vc_trip vf_first
        t_end accepted_points} {
        if {![dict exists $values $key]} {
            error "conv: the run $name printed no $key"
        }
    }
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
# each trip level takes 13 tries of 0.31 us
puts [format "trip_periods = %.1f" [expr {[llength $inputs] * 13 * 0.31e-6 / $period}]]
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
