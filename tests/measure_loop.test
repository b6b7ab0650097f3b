# Loop measurement tests on known waveforms

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts loop_run.tcl]
set measure [file normalize [file join $here .. benches measure_loop.inc]]

# Write a deck whose launch node and mux node follow known delays, one per cycle (0 for no completion).
proc known_deck {name delays {mux_node MUX} {run_wave {PWL(0 0 900n 0 902n 1.8)}} {lock_wave 0}} {
    set cycles [llength $delays]
    set points [list 0 0.55]
    set cycle 0
    foreach delay $delays {
        set launch [expr {10.5 + 200.0 * $cycle}]
        if {$delay > 0} {
            set fall [expr {$launch + $delay}]
            lappend points [format %.3fn [expr {$fall - 0.5}]] 0.55 [format %.3fn [expr {$fall + 0.5}]] 0
            lappend points [format %.3fn [expr {$launch + 185.0}]] 0 [format %.3fn [expr {$launch + 186.0}]] 0.55
        }
        incr cycle
    }
    set stop [expr {10 + 200 * $cycles + 1}]
    set deck [list "* known loop waveforms" \
        ".subckt fake_macro" \
        "vlaunch CKL 0 PULSE(0 0.55 10n 1n 1n 99n 200n)" \
        "vmux $mux_node 0 PWL([join $points { }])" \
        "vrun RUN 0 $run_wave" \
        ".ends fake_macro" \
        "xdut fake_macro" \
        "vlock LOCK 0 $lock_wave" \
        "vlogic VDDL 0 0.55" \
        "vdda_source VDDA 0 1.8" \
        "rload VDDA 0 100k" \
        "vwell WELL 0 0.2" \
        "vpad WELL_TEST 0 0.19" \
        ".tran 1n ${stop}n" \
        ".control" \
        "run" \
        "let start = 0" \
        "let cycles = $cycles" \
        "let first = 5" \
        "let quiet_needed = 40" \
        ".include \"$::measure\"" \
        ".endc" \
        ".end"]
    set path [file join [temporaryDirectory] $name.sp]
    looprun::write_file $path "[join $deck \n]\n"
    return $path
}

proc run_deck {path} {
    set log [file rootname $path].log
    catch {exec ngspice -b $path > $log 2>@1}
    return [looprun::finish [file tail $path] $log]
}

# Four cycles before EN, a slew, then 101 ns from cycle 10 on.
set settling [concat {0 0 0 0 160 140 120 104 102.5} [lrepeat 21 101.0]]

test known-lock {settled delay, error and lock cycle of a known run} -body {
    set values [run_deck [known_deck known $settling]]
    list [format %.2f [dict get $values settled_delay_ns]] [format %.2f [dict get $values delay_error_pct]] \
        [dict get $values lock_cycles] [dict get $values locked] [format %.1f [dict get $values well_mv]] \
        [format %.1f [dict get $values pad_mv]] [format %.1f [dict get $values supply_current_ua]] \
        [format %.0f [dict get $values run_falls]]
} -result {101.00 1.00 6 0 200.0 190.0 18.0 0}

test known-lock-never {a LOCK that never rises reads 1000 cycles and no fall} -body {
    set values [run_deck [known_deck never $settling]]
    list [format %.0f [dict get $values lock_rise_cycles]] [format %.0f [dict get $values lock_after_lock_cycles]] \
        [format %.0f [dict get $values lock_falls]]
} -result {1000 994 0}

test known-lock-rise {LOCK rising 5 ns into cycle 20 counts 16 cycles from EN, 10 after the lock} -body {
    set values [run_deck [known_deck rise $settling MUX {PWL(0 0 900n 0 902n 1.8)} {PWL(0 0 3815n 0 3816n 1.8)}]]
    list [format %.0f [dict get $values lock_rise_cycles]] [format %.0f [dict get $values lock_after_lock_cycles]] \
        [format %.0f [dict get $values lock_falls]]
} -result {16 10 0}

test known-lock-early {LOCK rising in cycle 8, before the lock in cycle 10, reads a negative distance} -body {
    set values [run_deck [known_deck before $settling MUX {PWL(0 0 900n 0 902n 1.8)} {PWL(0 0 1415n 0 1416n 1.8)}]]
    list [format %.0f [dict get $values lock_rise_cycles]] [format %.0f [dict get $values lock_after_lock_cycles]]
} -result {4 -2}

test lock-falls {LOCK dropping for one cycle and for good counts two falls, and its first rise} -body {
    set wave {PWL(0 0 3015n 0 3016n 1.8 4000n 1.8 4002n 0 4200n 0 4202n 1.8 5000n 1.8 5002n 0)}
    set values [run_deck [known_deck lock_dropped $settling MUX {PWL(0 0 900n 0 902n 1.8)} $wave]]
    list [format %.0f [dict get $values lock_rise_cycles]] [format %.0f [dict get $values lock_falls]]
} -result {12 2}

test known-early {a settled delay short of 100 ns counts as an error of the same size} -body {
    set values [run_deck [known_deck early [concat {0 0 0 0 60 80} [lrepeat 24 97.0]]]]
    list [format %.2f [dict get $values delay_error_pct]] [dict get $values lock_cycles]
} -result {3.00 3}

test known-off {a loop that settles 6 ns off reads 1000 lock cycles and no lock} -body {
    set values [run_deck [known_deck off [concat {0 0 0 0} [lrepeat 26 106.0]]]]
    list [format %.2f [dict get $values delay_error_pct]] [dict get $values lock_cycles] [dict get $values locked]
} -result {6.00 1000 0}

test known-killed {cycles without a completion read 200 ns} -body {
    set values [run_deck [known_deck killed [lrepeat 30 0]]]
    list [format %.2f [dict get $values settled_delay_ns]] [dict get $values lock_cycles]
} -result {200.00 1000}

test known-ringing {a loop still moving by more than 1 ns at its last cycle has not locked} -body {
    set values [run_deck [known_deck ringing [concat {0 0 0 0} {*}[lrepeat 13 {99.0 103.0}]]]]
    list [format %.2f [dict get $values delay_error_pct]] [dict get $values lock_cycles] [format %.2f [dict get $values settled_spread_ns]]
} -result {1.00 1000 4.00}

test run-falls {RUN dropping for one cycle and for good is counted twice} -body {
    set wave {PWL(0 0 900n 0 902n 1.8 2400n 1.8 2402n 0 2600n 0 2602n 1.8 4000n 1.8 4002n 0)}
    set values [run_deck [known_deck dropped $settling MUX $wave]]
    format %.0f [dict get $values run_falls]
} -result 2

test missing-node {a run without the mux node fails} -body {
    run_deck [known_deck missing $settling MUX_OTHER]
} -returnCodes error -match glob -result {looprun: missing.sp: *}

cleanupTests
