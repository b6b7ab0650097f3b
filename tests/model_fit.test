# Model fit tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts model_fit.tcl]

proc case {name} {
    set channel [open [file join $::here cases model $name.txt]]
    set text [read $channel]
    close $channel
    return $text
}

proc rounded {values digits} {
    return [lmap value $values {format %.${digits}f $value}]
}

# known answers
test polyfit-quadratic {a quadratic through four points comes back exactly} -body {
    rounded [modelfit::polyfit {0 1 2 3} {1 3.5 10 20.5} 2] 6
} -result {1.000000 0.500000 2.000000}

test delay-fit-known {the steps' delay is exp(5.5 - 6 w + 2 w^2) and the error the delay less 100.5 ns} -body {
    lassign [modelfit::delay_fit [modelfit::steps [case known_steps]]] coefficients low high offset
    list {*}[rounded $coefficients 3] [format %.2f $low] [format %.2f $high] [format %.2f $offset]
} -result {5.500 -6.000 2.000 0.12 0.28 -100.50}

test delay-fit-killed-step {the killed step at 60 mV is left out} -body {
    llength [modelfit::steps [case known_steps]]
} -result 6

test code-slope-known {code 12 adds 4 (-0.12 + 0.1 w) to ln(d)} -body {
    set fit8 [modelfit::delay_fit [modelfit::steps [case known_steps]]]
    set fit12 [modelfit::delay_fit [modelfit::steps [case known_steps_code12]]]
    rounded [modelfit::code_slope $fit8 $fit12 12] 3
} -result {-0.120 0.100}

test code-slope-reversed {code 4 read as the second code gives the same slope from the other side} -body {
    set fit8 [modelfit::delay_fit [modelfit::steps [case known_steps_code12]]]
    set fit4 [modelfit::delay_fit [modelfit::steps [case known_steps]]]
    rounded [modelfit::code_slope $fit8 $fit4 4] 3
} -result {-0.120 0.100}

test pump-fit-known {1.4 uA up and 1.2 uA down about an offset of 0.3 ns} -body {
    rounded [modelfit::pump_fit [modelfit::steps [case known_steps]]] 2
} -result {0.30 1.40 1.20}

test detector-fit-known {reset 1.5 ns, boost 1 uA after 14 ns on both sides} -body {
    rounded [modelfit::detector_fit [modelfit::pulses [case known_pulses]]] 2
} -result {1.50 1.00 14.00}

test low-end-known {shares of min(1, 0.3 + 7 C1) at five levels} -body {
    rounded [modelfit::low_end [case known_low_end] {0.0 0.02 0.04 0.07 0.15}] 2
} -result {0.30 0.44 0.58 0.79 1.00}

# missing or garbled input
test steps-none {a run that printed no steps fails} -body {
    modelfit::steps "replica_well_mv = 200\n"
} -returnCodes error -result {modelfit: the run printed no well steps}

test steps-garbled {a step line with a word for a number fails} -body {
    modelfit::steps "model_step 0 100.0 abc 1.0 2.0 100.0\n"
} -returnCodes error -match glob -result {modelfit: garbled step line:*}

test steps-short {a step line with a field missing fails} -body {
    modelfit::steps "model_step 0 100.0 120.0 1.0 100.0\n"
} -returnCodes error -match glob -result {modelfit: garbled step line:*}

test delay-fit-too-few {two completed steps are too few} -body {
    modelfit::delay_fit [lrange [modelfit::steps [case known_steps]] 0 1]
} -returnCodes error -match glob -result {*too few for the delay fit}

test pulses-none {a detector run that printed no pulses fails} -body {
    modelfit::pulses "charge = 1\n"
} -returnCodes error -result {modelfit: the detector run printed no pulses}

test detector-fit-no-boost {a detector run without its boost cycles fails} -body {
    modelfit::detector_fit [lrange [modelfit::pulses [case known_pulses]] 0 end-2]
} -returnCodes error -match glob -result {*lacks the boost cycles*}

test low-end-short {a run that stays below 150 mV takes its last two cycles as the full charge} -body {
    rounded [modelfit::low_end [join [lrange [split [case known_low_end] "\n"] 0 6] "\n"] {0.0 0.07}] 2
} -result {0.34 0.88}

test low-end-garbled {a low-end line with a word for a number fails} -body {
    modelfit::low_end "model_ramp_pump 1 abc 2.0\n" {0.0}
} -returnCodes error -match glob -result {modelfit: garbled low-end line:*}

test low-end-beyond {a level above the run's highest C1 takes the last cycle's share} -body {
    rounded [modelfit::low_end [join [lrange [split [case known_low_end] "\n"] 0 5] "\n"] {0.25}] 2
} -result {1.00}

test parameters-nan {a parameter without a number is not written} -body {
    modelfit::write_parameters [file join [temporaryDirectory] params.svh] title {up_ua nan}
} -returnCodes error -result {modelfit: parameter up_ua has no value (nan)}

cleanupTests
