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

# Write one closed-loop deck. Options: header, code, cycles, enable_at, first, preset, noise, extra.
proc looprun::write_deck {folder name options} {
    variable root
    set header [dict get $options header]
    set cycles [dict get $options cycles]
    set stop [format %.4gn [expr {10 + 200.0 * $cycles + 1}]]
    set deck [list "* globodybias $name" \
        ".include \"$header\"" \
        ".include \"[environment SIGNOFF_NETLIST]\"" \
        ".include \"$root/cells/globodybias.spice\"" \
        ".include \"$root/benches/stimulus.inc\"" \
        ".param code=[dict get $options code] enable_at=[dict get $options enable_at]" \
        ".param noise_at=[dict get $options noise_at] noise_logic=[dict get $options noise_logic] noise_analog=[dict get $options noise_analog]"]
    if {[dict exists $options preset]} {
        set well [dict get $options preset]
        lappend deck ".ic v(xdut.c1)=$well v(xdut.c2)=$well v(VPW)=$well v(VPW_REPLICA)=$well"
    }
    lappend deck \
        ".save v(VDDL) v(xdut.xreplica.ckl) v(xdut.xreplica.mux) v(VPW_REPLICA) v(WELL_TEST) v(xdut.c1) i(vdda_source)" \
        ".tran 1n $stop" \
        ".control" \
        "run" \
        "let cycles = $cycles" \
        "let first = [dict get $options first]"
    foreach line [dict get $options extra] {
        lappend deck $line
    }
    lappend deck ".include \"$root/benches/measure_loop.inc\"" ".endc" ".end"
    set path [file join $folder $name.sp]
    write_file $path "[join $deck \n]\n"
    return $path
}

# Check a finished run's log and take its values. Only a completion missing from its cycle, which
# a killed cycle gives, is an expected error.
proc looprun::finish {name log} {
    set text [read_file $log]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(Error|ERROR|Fatal)\M} $line] && ![regexp -nocase {error: measure\s+completion\s+when\(WHEN\)\s*:\s*out of interval} $line]} {
            error "looprun: $name: $line; see $log"
        }
    }
    return [values $text]
}

# Run several decks at once, one ngspice each, and return name and values for each.
proc looprun::simulate_all {folder runs} {
    variable running
    variable output
    array unset running
    array unset output
    set start [clock seconds]
    foreach {name options} $runs {
        set path [write_deck $folder $name $options]
        say "looprun: $name, code [dict get $options code], [dict get $options cycles] cycles"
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

# Write and run one deck.
proc looprun::simulate {folder name options} {
    return [lindex [simulate_all $folder [list $name $options]] 1]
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
    return [dict merge {enable_at 800n first 5 noise_at 1 noise_logic 0 noise_analog 0 extra {}} $args]
}
