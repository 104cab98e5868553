namespace eval spicerun {}

# Run one ngspice deck in folder and return the dict of every "name = number" it printed,
# with the accepted and rejected time points of rusage as accepted_points and
# rejected_points. Any error line, a non-zero exit or a run that printed nothing fails.
proc spicerun::run {folder name text} {
    finish [start $folder $name $text]
}

# start a run in the background; finish waits for it and reads it as run does
proc spicerun::start {folder name text} {
    set deck [file join $folder $name.sp]
    set file [open $deck w]
    puts $file $text
    close $file
    set command [format {cd %s && exec ngspice -b %s.sp > %s.log 2>&1} \
        [shell_quote $folder] [shell_quote $name] [shell_quote $name]]
    set channel [open [list | sh -c $command] r]
    return [list $channel $folder $name]
}

proc spicerun::finish {run} {
    lassign $run channel folder name
    set status [catch {close $channel} message]
    set log [file join $folder $name.log]
    set file [open $log]
    set output [read $file]
    close $file
    # a failed run names the first error line of its log, so that a time-step stop is seen
    if {$status} {
        set reason [lindex [split $message \n] 0]
        if {$reason eq ""} {
            set reason "ngspice exited non-zero"
        }
        if {[catch {values $name $output} detail]} {
            set reason $detail
        }
        error "spicerun: ngspice failed on $name: $reason; see $log"
    }
    return [values $name $output]
}

# accepted time points that a run's log reports, stopped runs included; 0 where rusage
# was never reached
proc spicerun::points {folder name} {
    set file [open [file join $folder $name.log]]
    set output [read $file]
    close $file
    set points 0
    foreach line [split $output \n] {
        if {[rusage_line $line kind number] && $kind eq "accepted"} {
            set points $number
        }
    }
    return $points
}

# one "Accepted timepoints = N" or "Rejected timepoints = N" line of rusage
proc spicerun::rusage_line {line kindName numberName} {
    upvar 1 $kindName kind $numberName number
    if {![regexp {^\s*(Accepted|Rejected) timepoints\s*=\s*(\d+)\s*$} $line -> kind number]} {
        return 0
    }
    set kind [string tolower $kind]
    return 1
}

proc spicerun::shell_quote {text} {
    return '[string map {' '\\''} $text]'
}

proc spicerun::values {name output} {
    set pattern {^(Error|ERROR|Fatal|error:)|Timestep too small|simulation\(s\) aborted|no such vector|failed!}
    foreach line [split $output \n] {
        if {[regexp -nocase -- {^\s*(\S*meas\S*\s+\S+\s+\S+.*failed|Error)} $line] || [regexp -- $pattern [string trim $line]]} {
            error "spicerun: run $name: [string trim $line]"
        }
    }
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)} $line -> key number] && [string is double -strict $number]} {
            dict set values [string tolower $key] $number
        } elseif {[rusage_line $line kind number]} {
            dict set values ${kind}_points $number
        }
    }
    if {[dict size $values] == 0} {
        error "spicerun: run $name printed no figure"
    }
    return $values
}
