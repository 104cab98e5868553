# Decks of the whole converter, shared by the conversion and model benches. They read the
# globals root, limit and period, and waveform where a bench sets it.

# input in millivolts for figure and run names, with p for the decimal point (46p4mv)
proc label {vin} {
    string map {. p} [format %gmv [expr {$vin * 1000}]]
}

# the corner's header and netlist, and the analog parents
proc core_includes {} {
    global env root
    return [subst -nocommands {.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include $root/cells/julmon_core.sp}]
}

# the same with the analog top's supplies and references
proc core_preamble {} {
    return "[core_includes]\n\n[subst -nocommands {* supplies and references
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vvcm vcm 0 0.5
vu0 u0 0 1.62
iref vdd ibias 10u
cref ibias 0 1p}]"
}

# With the global waveform naming a file, a deck also saves clk and run and writes them
# with pre, valid and vc into that file in its run folder, one time column first.
proc waveform_lines {} {
    global waveform
    if {![info exists waveform] || $waveform eq ""} {
        return {"" ""}
    }
    return [list " v(clk) v(run)" \
        "set wr_singlescale\nset wr_vecnames\nwrdata $waveform v(clk) v(run) v(pre) v(valid) v(xcore.vc)\n"]
}

proc deck {vin mode high reltol {xtrtol 12} {step 10n}} {
    global env root limit period
    lassign [waveform_lines] probes writes
    set fast [expr {$mode eq "fast" ? 1 : 0}]
    set stop [expr {($limit + 4) * $period}]
    set width [format %.4g [expr {$high - 2e-9}]]
    set delay [format %.4g [expr {750e-9 - $high}]]
    set level [expr {0.5 + $vin}]
    set preamble [core_preamble]
    return [subst -nocommands {* julmon conversion, $mode mode, vin = $vin V above vcm
$preamble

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
+ v(xcore.vc) v(xcore.vf) v(xcore.pre_p) v(xcore.pre_n) i(vdd) i(vddl)$probes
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
${writes}rusage all
.endc
.end
}]
}


# the control logic, linked in so that ngspice sees a short lower-case path
proc link_logic {} {
    global root folder
    set vvp [file join $root build julmon_ctrl.vvp]
    if {![file exists $vvp]} {
        puts stderr "conv: $vvp is missing; run make first"
        exit 1
    }
    file delete -force [file join $folder ctrl.vvp]
    file link -symbolic [file join $folder ctrl.vvp] $vvp
}

proc run_name {vin mode high} {
    format "%s_%s_%gns" $mode [label $vin] [expr {$high * 1e9}]
}

proc launch {vin mode high} {
    global folder reltol
    set name [run_name $vin $mode $high]
    spicerun::start $folder $name [deck $vin $mode $high $reltol]
}

# Wait for a conversion and return what it printed, with its name, the time points of a
# stopped run as stopped_points and retried set where it ran again.
proc finish_conversion {vin mode high run} {
    global folder reltol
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
    return [dict merge $values [dict create name $name stopped_points $stopped_points retried $retried]]
}
