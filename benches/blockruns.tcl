# Block runs of the whole core, which give the model its parameters at one corner, and
# the comparator's trip search. Every run includes the same netlist and instantiates the
# core alone, so under mismatch all of them draw the same part. They read the globals
# root, folder and period, and the decks of convdeck.tcl.

namespace eval blockruns {
    variable cap 40e-12
    variable retry_options "reltol=5e-4 trtol=7"
}

# Comparator trip with vc held between pulses (run and pre low), so vf carries the parked
# current and the loads that the latch's kickback sees in a conversion. The first run
# reads vf with the input at the held level, and the search steps the input about vf,
# because the follower's offset alone can reach several mV under mismatch. One decision
# a try, 50 ns after the operating point; twelve tries from +-4 mV end within 2 uV.
proc blockruns::trip_deck {level mode} {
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
save v(cmp) v(xcore.pre_p) v(xcore.pre_n) v(xcore.vf)

* follower output at the held level
tran 1n 0.11u 0 10n
meas tran vf_held find v(xcore.vf) at=0.049u
let t_end = time[length(time) - 1]
set run = \$curplot
setplot const
let follower = {\$run}.vf_held - $level
let sim_time = {\$run}.t_end
destroy \$run

let low = follower - 4m
let high = follower + 4m
let k = 0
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
meas tran vf_trip find v(xcore.vf) at=0.049u
let step_mv = 1000*mid
let follower_mv = 1000*(vf_trip - $level)
let trip_mv = 1000*($level + mid - vf_trip)
let search_mv = 1000*(mid - follower)
let trip_time = sim_time + time[length(time) - 1]
print step_mv follower_mv trip_mv search_mv trip_time
rusage all
.endc
.end
}]
}

# Sink ratio at 10 mV, 100 mV and 1.12 V with vc held by a source: SW1 closes at 0.1 us
# and stays closed, so the sink current flows into the source, and the resistors return
# to vcm alone. The operating point fails with clk high, so each point is a short
# transient from the pause.
proc blockruns::ratio_deck {modes} {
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

# Five pulses from a held level: vc before each, and the follower's and transducer
# amplifier's offsets at the end of the last pause. The first pulse after the operating
# point settles the transducer and is left out of every fit.
proc blockruns::pulse_deck {level mode} {
    set preamble [core_preamble]
    set fast [expr {$mode eq "fast" ? 1 : 0}]
    set held [expr {0.5 + $level}]
    return [subst -nocommands {* julmon core, five pulses in $mode mode from $level V above vcm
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
tran 1n 2.75u 0 10n
let held = v(xcore.vc) - 0.5
let follower = v(xcore.vf) - v(xcore.vc)
let transducer = v(xcore.vf) - v(xcore.xtransducer.src)
meas tran u0 find held at=0.245u
meas tran u1 find held at=0.745u
meas tran u2 find held at=1.245u
meas tran u3 find held at=1.745u
meas tran u4 find held at=2.245u
meas tran u5 find held at=2.745u
meas tran vos_follower find follower at=2.745u
meas tran vos_transducer find transducer at=2.745u
let t_end = time[length(time) - 1]
print u0 u1 u2 u3 u4 u5 vos_follower vos_transducer t_end
rusage all
.endc
.end
}]
}

# Comparator noise with vc held at 10 mV in the pause: .noise of the whole core from the
# input source to the preamp output, integrated to 100 times the output pole and referred
# by the dc gain. A held vc leaves the follower's own noise on vf, as the 40 pF does.
proc blockruns::noise_deck {} {
    set preamble [core_preamble]
    return [subst -nocommands {* julmon core, comparator noise with vc held at 10 mV
$preamble

vsig sig 0 dc 0.51 ac 1
rsrc sig vin 10k
vclk clk 0 0
vrun run 0 {vddl}
vpre pre 0 0
vfast fast 0 0
xcore vin vcm u0 ibias clk run pre fast cmp vdd vddl 0 julmon_core
cload cmp 0 5f
vheld xcore.vc 0 0.51

.control
ac dec 50 1k 10g
let gdb = db(v(xcore.pre_p,xcore.pre_n))
meas ac gain_db find gdb at=1k
let fp_target = gain_db - 3.0103
meas ac fp_hz when gdb=\$&fp_target
let fstop = 100*fp_hz
set fstop = "\$&fstop"
noise v(xcore.pre_p,xcore.pre_n) vsig dec 50 1k \$fstop
setplot noise1
let psd = onoise_spectrum^2
let n = length(frequency)
let area = 0.5*(psd[0,n-2] + psd[1,n-1])*(frequency[1,n-1] - frequency[0,n-2])
let vn_uv = 1e6*sqrt(mean(area)*length(area))/10^(ac1.gain_db/20)
let fp_mhz = ac1.fp_hz/1e6
print vn_uv fp_mhz
.endc
.end
}]
}

# A bench deck of the project as a block run: its own includes of cells are dropped
# and the corner's header, netlist and analog parents are included in their place.
proc blockruns::bench_deck {file} {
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

# Start a block run. finish waits for it, and a run that stops on a time step runs once
# more at the conversions' retry settings, with retried set and the stopped run's time
# points counted in stopped_points.
proc blockruns::start {name text} {
    global folder
    list $name $text [spicerun::start $folder $name $text]
}

proc blockruns::finish {started} {
    global folder
    variable retry_options
    lassign $started name text run
    set stopped_points 0
    set retried 0
    if {[catch {spicerun::finish $run} values]} {
        if {![string match "*Timestep too small*" $values]} {
            error $values
        }
        set stopped_points [spicerun::points $folder $name]
        set retried 1
        puts stderr "blockruns: $name stopped on a time step; run again at $retry_options"
        set text [regsub {\n\.control\n} $text "\n.option $retry_options\n\n.control\n"]
        set values [spicerun::run $folder ${name}_retry $text]
    }
    return [dict merge $values [dict create name $name stopped_points $stopped_points retried $retried]]
}

# accepted time points of a log, summed over every rusage in it
proc blockruns::logged_points {name} {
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

# Ratio a pulse of the held levels before each pulse (u1 u2 ...), with the transducer
# driven from each level plus drive (Vf - Vt). A chopped transducer amplifier alternates
# the sign of its offset every period, and a fit over an odd number of steps books a
# third of it as charge, so every fit spans an even number of steps.
proc blockruns::decay_ratio {levels drive} {
    set steps [expr {[llength $levels] - 1}]
    if {$steps < 2 || $steps % 2} {
        error "blockruns: a fit needs an even number of steps, not $steps"
    }
    set first [expr {[lindex $levels 0] + $drive}]
    set last [expr {[lindex $levels end] + $drive}]
    if {$first <= 0 || $last <= 0} {
        error "blockruns: the levels $levels do not decay towards zero"
    }
    return [expr {pow($last / $first, 1.0 / $steps)}]
}

# what each step leaves on vc beyond the decay at ratio xi, averaged over the steps
proc blockruns::charge_step {levels xi drive} {
    set steps [expr {[llength $levels] - 1}]
    if {$steps < 2 || $steps % 2} {
        error "blockruns: a fit needs an even number of steps, not $steps"
    }
    set residual 0.0
    foreach before [lrange $levels 0 end-1] after [lrange $levels 1 end] {
        set residual [expr {$residual + $after - ($xi * ($before + $drive) - $drive)}]
    }
    return [expr {$residual / $steps}]
}

# Equivalent input offset in volts, in the sign of the former offset bench (decay
# asymptote less trip point). The core trips when vin - (Vt + Vcmp + eps/(1 - xi))
# exceeds xi^N (U0 + Vd), so the follower's offset drops out to first order.
proc blockruns::equivalent_offset {vos_transducer vos_comparator charge_step xi} {
    if {$xi <= 0 || $xi >= 1} {
        error "blockruns: a ratio of $xi a pulse does not decay"
    }
    return [expr {-($vos_transducer + $vos_comparator + $charge_step / (1.0 - $xi))}]
}

# Start the block runs of the modes given. With leak, the leakage comes from the leak
# bench apart from the charge; without it, the pulse runs' charge holds it. With trip,
# the comparator's trip at 10 mV is a block run of its own; a converter bench passes
# the trip of its own 10 mV search instead.
proc blockruns::launch {modes {leak 1} {trip 1}} {
    set runs [dict create]
    dict set runs ratio [start ratio [ratio_deck $modes]]
    foreach mode $modes {
        foreach {label level} {1v12 1.12 10m 0.01} {
            dict set runs pulses_${mode}_$label [start pulses_${mode}_$label [pulse_deck $level $mode]]
        }
    }
    dict set runs noise [start noise [noise_deck]]
    if {$leak} {
        dict set runs leak [start leak [bench_deck leak.sp]]
    }
    if {$trip} {
        dict set runs trip_fine_10mv [start trip_fine_10mv [trip_deck 0.51 fine]]
    }
    return $runs
}

proc blockruns::field {block name key} {
    set values [dict get $block $name]
    need $values [list $key] $name
    return [dict get $values $key]
}

proc blockruns::need {values keys name} {
    foreach key $keys {
        if {![dict exists $values $key]} {
            error "blockruns: the block run $name printed no $key"
        }
    }
}

# Wait for the runs of launch and return the model's parameters with their sources and
# the runs' counts: a dict of params, sources, offset (volts), periods, points, retried.
proc blockruns::collect {runs modes {trip_mv ""}} {
    global period
    variable cap
    set block [dict create]
    dict for {name started} $runs {
        dict set block $name [finish $started]
    }
    set params [dict create]
    set sources [dict create]

    set low [dict get $block pulses_fine_10m]
    need $low {u1 u2 u3 u4 u5 vos_follower vos_transducer t_end accepted_points} pulses_fine_10m
    dict set params VOS_FOLLOWER [dict get $low vos_follower]
    dict set sources VOS_FOLLOWER "pulses_fine_10m: vf - vc after five pulses from 10 mV"
    dict set params VOS_TRANSDUCER [dict get $low vos_transducer]
    dict set sources VOS_TRANSDUCER "pulses_fine_10m: vf - src after five pulses from 10 mV"
    if {$trip_mv eq ""} {
        set trip_mv [field $block trip_fine_10mv trip_mv]
        dict set sources VOS_COMPARATOR "trip_fine_10mv: input less vf at the trip, vc held at 10 mV"
    } else {
        dict set sources VOS_COMPARATOR "the bench's trip search at 10 mV: input less vf at the trip"
    }
    dict set params VOS_COMPARATOR [expr {$trip_mv * 1e-3}]
    dict set params VN_COMPARATOR [expr {[field $block noise vn_uv] * 1e-6}]
    dict set sources VN_COMPARATOR "noise: .noise of the whole core from the input to the preamp output, vc held at 10 mV"
    if {[dict exists $block leak]} {
        # leakage onto vc at 10 mV, which the model takes out of vc
        dict set params I_LEAK [expr {-[field $block leak leak_10mv_pa] * 1e-12}]
        dict set sources I_LEAK "leak: current out of vc at 10 mV, pause"
    } else {
        dict set params I_LEAK 0.0
        dict set sources I_LEAK "none apart: the charge of the pulse runs holds the leakage"
    }

    set drive [expr {[dict get $params VOS_FOLLOWER] - [dict get $params VOS_TRANSDUCER]}]
    set periods [expr {[field $block ratio ratio_time] / $period}]
    # the ratio run resets its counts at each point, so its log's counts are summed
    set ratio_log ratio
    if {[dict get $block ratio retried]} {
        set ratio_log ratio_retry
    }
    set points [expr {[logged_points $ratio_log] + [dict get $block ratio stopped_points]}]
    set step_fine 0.0
    set xi_fine_low 0.0
    foreach mode $modes {
        set key [string toupper $mode]
        set top [dict get $block pulses_${mode}_1v12]
        need $top {u1 u2 u3 u4 u5 vos_follower vos_transducer t_end accepted_points} pulses_${mode}_1v12
        set top_drive [expr {[dict get $top vos_follower] - [dict get $top vos_transducer]}]
        set xi [decay_ratio [lmap u {u1 u2 u3 u4 u5} {dict get $top $u}] $top_drive]
        dict set params XI_$key $xi
        dict set sources XI_$key "pulses_${mode}_1v12: ratio over the last four of five pulses from 1.12 V"

        set top_ratio [field $block ratio ratio_${mode}_1v12]
        foreach level {100m 10m} {
            dict set params BEND_${key}_[string toupper $level] \
                [expr {[field $block ratio ratio_${mode}_$level] / $top_ratio}]
            dict set sources BEND_${key}_[string toupper $level] "ratio: sink ratio at $level over its value at 1.12 V"
        }

        # charge a pulse: what the pulses from 10 mV leave beyond the decay
        set low [dict get $block pulses_${mode}_10m]
        need $low {u1 u2 u3 u4 u5 t_end accepted_points} pulses_${mode}_10m
        set xi_low [expr {pow($xi, [dict get $params BEND_${key}_10M])}]
        set step [charge_step [lmap u {u1 u2 u3 u4 u5} {dict get $low $u}] $xi_low $drive]
        dict set params Q_$key [expr {$cap * $step + [dict get $params I_LEAK] * $period}]
        dict set sources Q_$key "pulses_${mode}_10m: last four of five pulses from 10 mV beyond the decay, leakage added back"
        if {$mode eq "fine"} {
            set step_fine $step
            set xi_fine_low $xi_low
        }
        foreach run [list $top $low] {
            incr points [expr {[dict get $run accepted_points] + [dict get $run stopped_points]}]
            set periods [expr {$periods + [dict get $run t_end] / $period}]
        }
    }
    if {[dict exists $block trip_fine_10mv]} {
        set trip [dict get $block trip_fine_10mv]
        need $trip {trip_time accepted_points} trip_fine_10mv
        incr points [expr {[dict get $trip accepted_points] + [dict get $trip stopped_points]}]
        set periods [expr {$periods + [dict get $trip trip_time] / $period}]
    }

    set offset [equivalent_offset [dict get $params VOS_TRANSDUCER] [dict get $params VOS_COMPARATOR] \
        $step_fine $xi_fine_low]
    set retried {}
    dict for {name values} $block {
        if {[dict get $values retried]} {
            lappend retried $name
        }
    }
    return [dict create params $params sources $sources offset $offset periods $periods points $points \
        retried $retried]
}

# print every parameter with its source, the offset and the counts
proc blockruns::report {result} {
    dict for {name value} [dict get $result params] {
        puts [format "param_%s = %.8g" [string tolower $name] $value]
        puts stderr [format "model: %-15s %.8g  %s" $name $value [dict get $result sources $name]]
    }
    puts [format "vos_mv = %.4f" [expr {[dict get $result offset] * 1000}]]
    puts [format "block_periods = %.1f" [dict get $result periods]]
    puts [format "block_points = %d" [dict get $result points]]
    foreach name [dict get $result retried] {
        puts "retried_block_$name = 1"
    }
}

# The model in Icarus, one conversion a line of the inputs file, each line "MODE VOLTS".
# Returns a dict for each line: mode vin code count over under.
proc blockruns::run_model {name lines given} {
    global root folder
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

# the seed of a sampled run, for the model's comparator noise
proc blockruns::seed {} {
    global env
    if {[info exists env(SIGNOFF_SEED)] && [string is integer -strict $env(SIGNOFF_SEED)]} {
        return $env(SIGNOFF_SEED)
    }
    return 1
}
