#!/usr/bin/env tclsh

set flow_dir [file dirname [file normalize [info script]]]

proc fail {message} {
  puts stderr "run_flow: $message"
  exit 1
}

proc log_tail {path {lines 30}} {
  if {![file readable $path]} {
    return ""
  }
  set handle [open $path]
  set text [split [string trimright [read $handle]] "\n"]
  close $handle
  return [join [lrange $text end-[expr {$lines - 1}] end] "\n"]
}

# The detailed router's last count of violations in its log. Its report must be there as
# well and hold exactly that many entries.
proc route_violations {route_log drc_report} {
  if {![file readable $route_log]} {
    error "no detailed routing log ($route_log)"
  }
  if {![file exists $drc_report]} {
    error "no detailed routing report ($drc_report)"
  }
  set handle [open $route_log]
  set counts [regexp -all -inline -line {Number of violations = (\d+)\.?$} [read $handle]]
  close $handle
  if {[llength $counts] == 0} {
    error "no violation count in $route_log"
  }
  set count [lindex $counts end]

  set handle [open $drc_report]
  set entries [regexp -all -line {^\s*violation type:} [read $handle]]
  close $handle
  if {$entries != $count} {
    error "the router's log counts $count violations, its report holds $entries"
  }
  return $count
}

# the figures that slack.tcl prints, as a dictionary
proc slack_figures {text} {
  set figures {}
  foreach name {setup_slack_ns hold_slack_ns} {
    if {![regexp -line "^$name = (-?\\d+\\.\\d+)\$" $text -> value]} {
      error "slack.tcl printed no $name"
    }
    dict set figures $name $value
  }
  return $figures
}

proc main {argv} {
  global env flow_dir

  if {[llength $argv] > 0} {
    set work [file normalize [lindex $argv 0]]
  } elseif {[info exists env(SIGNOFF_DIR)]} {
    set work [file normalize $env(SIGNOFF_DIR)]
  } else {
    fail "usage: tclsh flow/run_flow.tcl WORK_FOLDER (or set SIGNOFF_DIR)"
  }
  foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)]} {
      fail "$name is not set"
    }
  }
  set cores [expr {[info exists env(NUM_CORES)] ? $env(NUM_CORES) : 1}]

  # every run starts from synthesis
  file mkdir $work
  foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
  }

  # The flow writes a few files into its working folder, so it runs in the work folder
  # and never in FLOW_HOME.
  set flow_log [file join $work flow.log]
  set make [list make -f [file join $env(FLOW_HOME) Makefile] \
                DESIGN_CONFIG=[file join $flow_dir config.mk] WORK_HOME=$work \
                NUM_CORES=$cores finish]
  cd $work
  if {[catch {exec {*}$make >& $flow_log}]} {
    puts stderr [log_tail $flow_log]
    fail "the flow stopped, see $flow_log"
  }

  set stage ihp-sg13g2/julmon_ctrl/base
  set results [file join $work results $stage]
  set logs [file join $work logs $stage]
  set reports [file join $work reports $stage]

  if {[catch {route_violations [file join $logs 5_2_route.log] \
                [file join $reports 5_route_drc.rpt]} violations]} {
    fail $violations
  }

  set kit_lib [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]
  set libraries [dict create \
      slow [file join $kit_lib sg13g2_stdcell_slow_1p08V_125C.lib] \
      fast [file join $kit_lib sg13g2_stdcell_fast_1p32V_m40C.lib]]
  set env(SLACK_ODB) [file join $results 6_final.odb]
  set env(SLACK_SPEF) [file join $results 6_final.spef]
  set env(SLACK_SDC) [file join $flow_dir constraint.sdc]

  set slacks {}
  dict for {corner library} $libraries {
    set env(SLACK_LIB) $library
    set slack_log [file join $work slack_$corner.log]
    if {[catch {exec openroad -no_init -exit -threads 1 [file join $flow_dir slack.tcl] \
                  >& $slack_log}]} {
      puts stderr [log_tail $slack_log]
      fail "timing at the $corner corner stopped, see $slack_log"
    }
    set handle [open $slack_log]
    set text [read $handle]
    close $handle
    if {[catch {slack_figures $text} figures]} {
      fail "$figures at the $corner corner, see $slack_log"
    }
    dict set slacks $corner $figures
  }

  puts "route_violations = $violations"
  dict for {corner figures} $slacks {
    puts "setup_slack_${corner}_ns = [dict get $figures setup_slack_ns]"
    puts "hold_slack_${corner}_ns = [dict get $figures hold_slack_ns]"
  }
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
  main $argv
}
