# Closed-loop run helper tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts loop_run.tcl]

proc case_text {name} {
    return [looprun::read_file [file join $::here cases loop_run $name]]
}

# values from a log
test values-known {figures of a log with a known answer} -body {
    set values [looprun::values [case_text known.log]]
    list [dict get $values delay_error_pct] [dict get $values lock_cycles] [dict get $values well_mv]
} -result {1.25 37 201.5}

test values-repeated {a name printed twice keeps its last value} -body {
    dict get [looprun::values "well_mv = 100\nwell_mv = 200\n"] well_mv
} -result 200

test figures-garbled {a garbled figure fails} -body {
    looprun::figures [looprun::values [case_text garbled.log]] {delay_error_pct lock_cycles}
} -returnCodes error -result {looprun: lock_cycles has no value}

test figures-missing {a missing figure fails} -body {
    looprun::figures [looprun::values [case_text known.log]] {ripple_mv}
} -returnCodes error -result {looprun: the run printed no ripple_mv}

test figures-empty {an empty log fails} -body {
    looprun::figures [looprun::values ""] {well_mv}
} -returnCodes error -result {looprun: the run printed no well_mv}

# worst of several runs
test worst-largest {the larger ripple wins in either order} -body {
    set low {ripple_mv 1.5 shift_mv 3.0}
    set high {ripple_mv 2.5 shift_mv -4.0}
    list [looprun::worst [list a $low b $high] ripple_mv] [looprun::worst [list b $high a $low] ripple_mv]
} -result {2.5 2.5}

test worst-magnitude {the shift of larger magnitude wins in either order, sign kept} -body {
    set low {ripple_mv 1.5 shift_mv 3.0}
    set high {ripple_mv 2.5 shift_mv -4.0}
    list [looprun::worst [list a $low b $high] shift_mv magnitude] [looprun::worst [list b $high a $low] shift_mv magnitude]
} -result {-4.0 -4.0}

test worst-missing {a run without the figure fails} -body {
    looprun::worst [list a {shift_mv 1}] ripple_mv
} -returnCodes error -result {looprun: the run printed no ripple_mv}

# conditions of a corner against an end
test same-conditions {the same conditions match however they are written} -body {
    looprun::same_conditions {70 1.98 0.58} {70.0 1.980 0.58}
} -result 1

test same-conditions-differ {conditions that differ in any one field do not match, in either order} -body {
    set end {0 1.62 0.52}
    set result {}
    foreach other {{27 1.62 0.52} {0 1.8 0.52} {0 1.62 0.55}} {
        lappend result [looprun::same_conditions $end $other] [looprun::same_conditions $other $end]
    }
    set result
} -result {0 0 0 0 0 0}

test same-conditions-garbled {a garbled condition fails} -body {
    looprun::same_conditions {70 1.98 0.58} {seventy 1.98 0.58}
} -returnCodes error -result {looprun: conditions '70 1.98 0.58' and 'seventy 1.98 0.58' are not all numbers}

test same-conditions-missing {a missing condition fails} -body {
    looprun::same_conditions {70 1.98} {70 1.98 0.58}
} -returnCodes error -result {looprun: conditions are a temperature, VDDA and VDDL, not '70 1.98' and '70 1.98 0.58'}

# header at the trim conditions
test header-at {the trim header keeps the models and moves temperature and supplies} -setup {
    set source [makeFile ".lib models tt\n.temp 70\n.param vdd=1.98\n.param vddl=0.58\n" corner_header.spice]
    set target [file join [temporaryDirectory] trim_header.spice]
} -body {
    looprun::header_at $source $target 27 1.8 0.55
    looprun::read_file $target
} -result ".lib models tt\n.temp 27\n.param vdd=1.8\n.param vddl=0.55\n"

test header-missing {a header without the logic supply fails} -setup {
    set source [makeFile ".lib models tt\n.temp 70\n.param vdd=1.98\n" short_header.spice]
    set target [file join [temporaryDirectory] trim_header.spice]
} -body {
    looprun::header_at $source $target 27 1.8 0.55
} -returnCodes error -match glob -result {looprun: the header * sets no vddl}

# closed-loop decks, plain and from a supply ramp
proc deck_lines {name options} {
    set ::env(SIGNOFF_NETLIST) [file join [temporaryDirectory] netlist.spice]
    set path [looprun::write_deck [temporaryDirectory] $name [looprun::options header corner.spice code 8 cycles 96 {*}$options]]
    set picked {}
    foreach line [split [looprun::read_file $path] "\n"] {
        if {[regexp {^(\.param (ramp|clock_at)|\.tran |let start)} $line]} {
            lappend picked $line
        }
    }
    return $picked
}

test deck-plain {a plain run neither ramps the supplies nor delays the clock} -body {
    deck_lines plain {}
} -result {{.tran 1n 1.921e+04n 0 0.5n} {let start = 0n}}

test deck-ramp {a run from a supply ramp delays the clock, the readings and the stop} -body {
    deck_lines ramped {ramp_ns 1000 start_ns 3200 enable_at 4010n}
} -result {{.param ramp=1 ramp_time=1000n} {.param clock_at=3210n} {.tran 1n 2.241e+04n 0 0.5n} {let start = 3200n}}

cleanupTests
