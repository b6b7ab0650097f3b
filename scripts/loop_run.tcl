# Closed-loop runs for command benches

namespace eval looprun {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc looprun::say {text} {
    puts $text
    flush stdout
}

proc looprun::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "looprun: $name is not set; run this bench through signoff"
    }
    return $::env($name)
}

proc looprun::read_file {path} {
    if {![file readable $path]} {
        error "looprun: no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc looprun::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Write a copy of the corner's header at other conditions, keeping its process, resistor and capacitor models.
proc looprun::header_at {source target temp vdd vddl} {
    set lines {}
    set seen {}
    foreach line [split [read_file $source] "\n"] {
        if {[regexp -nocase {^\.temp\s} $line]} {
            set line ".temp $temp"
            dict set seen temp 1
        } elseif {[regexp -nocase {^\.param\s+vdd\s*=} $line]} {
            set line ".param vdd=$vdd"
            dict set seen vdd 1
        } elseif {[regexp -nocase {^\.param\s+vddl\s*=} $line]} {
            set line ".param vddl=$vddl"
            dict set seen vddl 1
        }
        lappend lines $line
    }
    foreach key {temp vdd vddl} {
        if {![dict exists $seen $key]} {
            error "looprun: the header $source sets no $key"
        }
    }
    write_file $target [join $lines "\n"]
    return $target
}

# Tell whether two lists of temperature, VDDA and VDDL name the same conditions.
proc looprun::same_conditions {first second} {
    if {[llength $first] != 3 || [llength $second] != 3} {
        error "looprun: conditions are a temperature, VDDA and VDDL, not '$first' and '$second'"
    }
    foreach a $first b $second {
        if {![string is double -strict $a] || ![string is double -strict $b]} {
            error "looprun: conditions '$first' and '$second' are not all numbers"
        }
        if {abs($a - $b) > 1e-6} {
            return 0
        }
    }
    return 1
}

# Take every "name = number" line of a log. A name printed twice keeps its last value, and one printed
# with nothing or no number after it (an undefined vector) reads nan.
proc looprun::values {text} {
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$} $line -> name value]} {
            if {[string is double -strict $value] && ![string match -nocase *nan* $value]} {
                dict set found $name $value
            } else {
                dict set found $name nan
            }
        }
    }
    return $found
}

# Pick figures out of the values, failing on any that is absent or not a number.
proc looprun::figures {values names} {
    set picked {}
    foreach name $names {
        if {![dict exists $values $name]} {
            error "looprun: the run printed no $name"
        }
        set value [dict get $values $name]
        if {$value eq "nan"} {
            error "looprun: $name has no value"
        }
        dict set picked $name $value
    }
    return $picked
}

# Write one closed-loop deck. Options: header, code, cycles, enable_at, first, quiet, preset, noise_at,
# noise_logic, noise_analog, extra, ramp_ns for supplies that ramp from 0 V, and start_ns, which delays the
# clock and every reading.
proc looprun::write_deck {folder name options} {
    variable root
    set header [dict get $options header]
    set cycles [dict get $options cycles]
    set ramp [dict get $options ramp_ns]
    set start [dict get $options start_ns]
    set stop [format %.4gn [expr {$start + 10 + 200.0 * $cycles + 1}]]
    set deck [list "* globodybias $name" \
        ".include \"$header\"" \
        ".include \"[environment SIGNOFF_NETLIST]\"" \
        ".include \"$root/cells/globodybias.spice\"" \
        ".include \"$root/benches/stimulus.inc\"" \
        ".param code=[dict get $options code] enable_at=[dict get $options enable_at]" \
        ".param noise_at=[dict get $options noise_at] noise_logic=[dict get $options noise_logic] noise_analog=[dict get $options noise_analog]" \
        ".option klu" ".options num_threads=1"]
    if {$ramp > 0} {
        lappend deck ".param ramp=1 ramp_time=${ramp}n"
    }
    if {$start > 0} {
        lappend deck ".param clock_at=[expr {$start + 10}]n"
    }
    # A run from a preset filter has EN high from the operating point on, so no clamp acts and the
    # followers and the driver start at their own levels from C1 and C2.
    set preset [dict exists $options preset]
    if {$preset} {
        set well [dict get $options preset]
        lappend deck ".param enabled=1" ".ic v(xdut.c1)=$well v(xdut.c2)=$well"
    }
    lappend deck \
        ".save v(VDDL) v(VDDA) v(xdut.ckl) v(xdut.mux) v(xdut.run) v(LOCK) v(xdut.pwr) v(WELL) v(WELL_TEST) v(xdut.c1) i(vdda_source) i(vddl_source)" \
        ".tran 1n $stop 0 0.5n" \
        ".control" \
        "run" \
        "let start = ${start}n" \
        "let cycles = $cycles" \
        "let first = [dict get $options first]" \
        "let quiet_needed = [dict get $options quiet]" \
        ".include \"$root/benches/measure_loop.inc\""
    # Show that the preset survives the start, two cycles in.
    if {$preset} {
        lappend deck \
            "meas tran filter_at_start find v(xdut.c1) at=410n" \
            "let preset_drop_mv = 1000 * ($well - filter_at_start)" \
            "echo \"preset_drop_mv = \$&preset_drop_mv\""
    }
    foreach line [dict get $options extra] {
        lappend deck $line
    }
    lappend deck ".endc" ".end"
    set path [file join $folder $name.sp]
    write_file $path "[join $deck \n]\n"
    return $path
}

# Write one deck of the replica with its well forced in steps, whose zero-charge well is where the loop
# locks. Options: header, code, wfirst, wstep, steps, and print_steps for each step's figures.
proc looprun::write_steps_deck {folder name options} {
    variable root
    set deck [list "* globodybias $name" \
        ".include \"[dict get $options header]\"" \
        ".include \"[environment SIGNOFF_NETLIST]\"" \
        ".include \"$root/cells/globodybias.spice\"" \
        ".param code=[dict get $options code] wfirst=[dict get $options wfirst] wstep=[dict get $options wstep] steps=[dict get $options steps]" \
        ".include \"$root/benches/replica_steps.inc\"" \
        ".options num_threads=1" \
        ".control" \
        ".include \"$root/benches/replica_measure.inc\""]
    if {[dict exists $options print_steps]} {
        lappend deck ".include \"$root/benches/replica_steps_print.inc\""
    }
    lappend deck ".endc" ".end"
    set path [file join $folder $name.sp]
    write_file $path "[join $deck \n]\n"
    return $path
}

# Check a finished run's log and take its values. Only a completion missing from its cycle, which
# a killed cycle gives, is an expected error (or its feedback edge).
proc looprun::finish {name log} {
    set text [read_file $log]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(Error|ERROR|Fatal)\M} $line] && ![regexp -nocase {error: measure\s+(completion|feedback)\s+when\(WHEN\)\s*:\s*out of interval} $line]} {
            error "looprun: $name: $line; see $log"
        }
    }
    return [values $text]
}

# Run several decks at once, one ngspice each, and return name and values for each. A run's options give
# a deck to write, or name one already written (deck).
proc looprun::simulate_all {folder runs} {
    variable running
    variable output
    array unset running
    array unset output
    set start [clock seconds]
    foreach {name options} $runs {
        if {[dict exists $options deck]} {
            set path [dict get $options deck]
            say "looprun: $name, [file tail $path]"
        } elseif {[dict exists $options steps]} {
            set path [write_steps_deck $folder $name $options]
            say "looprun: $name, code [dict get $options code], [dict get $options steps] well steps"
        } else {
            set path [write_deck $folder $name $options]
            say "looprun: $name, code [dict get $options code], [dict get $options cycles] cycles"
        }
        set channel [open |[list ngspice -b $path 2>@1] r]
        fconfigure $channel -blocking 0
        set running($channel) $name
        set output($name) ""
        fileevent $channel readable [list looprun::drain $channel]
    }
    while {[array size running] > 0} {
        vwait looprun::event
    }
    set found {}
    foreach {name options} $runs {
        set log [file join $folder $name.log]
        write_file $log $output($name)
        if {[info exists output($name,error)]} {
            error "looprun: ngspice failed on $name: $output($name,error); see $log"
        }
        lappend found $name [finish $name $log]
    }
    say "looprun: [expr {[llength $found] / 2}] runs took [expr {[clock seconds] - $start}] s"
    return $found
}

proc looprun::drain {channel} {
    variable running
    variable output
    variable event
    set name $running($channel)
    append output($name) [read $channel]
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        if {[catch {close $channel} message]} {
            set output($name,error) $message
        }
        unset running($channel)
        set event $name
    }
}

# Return the largest of a figure over several runs, or the one of largest magnitude.
proc looprun::worst {runs name {how largest}} {
    set worst {}
    foreach {run values} $runs {
        set value [dict get [figures $values $name] $name]
        if {$worst eq "" || ($how eq "largest" && $value > $worst) || ($how eq "magnitude" && abs($value) > abs($worst))} {
            set worst $value
        }
    }
    if {$worst eq ""} {
        error "looprun: no run gave $name"
    }
    return $worst
}

# defaults of a run
proc looprun::options {args} {
    return [dict merge {enable_at 800n first 5 quiet 40 noise_at 1 noise_logic 0 noise_analog 0 ramp_ns 0 start_ns 0 extra {}} $args]
}
