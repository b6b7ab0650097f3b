# Trim procedure tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts trim.tcl]

proc case {name} {
    set channel [open [file join $::here cases trim $name.txt]]
    set text [read $channel]
    close $channel
    return [trim::parse $text]
}

proc choose_case {name} {
    lassign [trim::choose [case $name]] code exact step target
    return [list $code [format %.2f $exact] [format %.1f [expr {$step * 1000}]] [format %.1f [expr {$target * 1000}]]]
}

# known answers
test known-code {readings 20 mV a code aim at 228 mV, which they reach at code 7.7} -body {
    choose_case known_code
} -result {8 7.70 20.0 228.0}

test known-code-reversed {the same readings in the other order give the same code} -body {
    choose_case known_code_reversed
} -result {8 7.70 20.0 228.0}

test upper-pair {code 8 below target, read with code 12} -body {
    choose_case upper_pair
} -result {11 11.09 22.0 248.0}

test far-end {a die trimmed from codes 12 and 15 with 15 mV a code aims at 178 mV} -body {
    choose_case far_end
} -result {14 13.87 15.0 178.0}

test far-end-clamped {a fast die whose target lies past code 15 clamps to 15} -body {
    choose_case far_end_clamped
} -result {15 15.90 20.0 228.0}

test mid-step {readings 19 mV a code aim at 218 mV, which a coefficient of 5 or 20 would move a code} -body {
    choose_case mid_step
} -result {12 11.58 19.0 218.0}

# target against the step
foreach {name step expected} {
    slow 0.0158 0.186
    typical 0.0172 0.200
    fast 0.0213 0.241
    lowest 0.005 0.170
    highest 0.030 0.250
} {
    test target-$name "a step of $step V a code aims at $expected V" -body {
        format %.3f [trim::target_for $step]
    } -result $expected
}

# read order
test plan-low {a reading below target reads code 12 next} -body {
    trim::plan 8 0.150
} -result {12}

test plan-high {a reading above target reads code 4 next} -body {
    trim::plan 8 0.260
} -result {4}

test plan-clipped-low {a first reading clipped at 0 V reads codes 12 and 15} -body {
    trim::plan 8 0.005
} -result {12 15}

test plan-clipped-high {a first reading clipped at the limit reads codes 0 and 4} -body {
    trim::plan 8 0.430
} -result {0 4}

test plan-missing {no first reading fails} -body {
    trim::plan 8 {}
} -returnCodes error -match glob -result {trim: no reading at code 8}

# bad readings
foreach {name pattern} {
    missing {trim: needs two readings, got 1}
    equal_codes {trim: both readings are at code 8}
    falling {trim: the well moves -25.0 mV a code*}
    steep {trim: the well moves 75.0 mV a code*}
    clipped_low {trim: the reading at code 4 (0.010 V) is clipped at 0 V}
    clipped_high {trim: the reading at code 8 (0.425 V) is clipped at the well limit}
    far_extrapolation {trim: the well moves 6.0 mV a code, outside 10.0 to 30.0 mV}
    far_target {trim: the target lies at code -4.13*}
} {
    test bad-$name "$name readings fail" -body {
        trim::choose [case $name]
    } -returnCodes error -match glob -result $pattern
}

test bad-garbled {a garbled number fails} -body {
    case garbled
} -returnCodes error -match glob -result {trim: line 2 has no reading in volts*}

test bad-short-line {a line with one field fails} -body {
    case short_line
} -returnCodes error -match glob -result {trim: line 2 is not 'code volts'*}

test bad-nan {a nan reading fails} -body {
    trim::parse "8 nan\n4 0.15"
} -returnCodes error -match glob -result {trim: line 1 has no reading in volts*}

# command line
test cli-choose {the command prints the code} -body {
    exec tclsh [file join $here .. scripts trim.tcl] choose [file join $here cases trim known_code.txt]
} -result "code = 8\nexact_code = 7.700\nstep_mv = 20.00\ntarget_mv = 228.0"

test cli-no-file {a missing readings file fails with a message} -body {
    exec tclsh [file join $here .. scripts trim.tcl] choose [file join $here cases trim absent.txt]
} -returnCodes error -match glob -result {trim: no readings file*}

cleanupTests
