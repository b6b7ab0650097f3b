# Ripple bench: supply square waves on a locked loop

set here [file dirname [file normalize [info script]]]
source [file join $here loop_run.tcl]

set folder [looprun::environment SIGNOFF_DIR]
set header [looprun::environment SIGNOFF_HEADER]
set corner [looprun::environment SIGNOFF_CORNER]

# Each corner runs the code that the trim picks for its process. Each noise phase starts from the well
# where the loop settles in the noise, estimated from earlier runs of this bench, so that the window
# opens on a nearly settled loop; the drift over the window shows what is left.
set settings {
    tt      {code 8 quiet 0.205 phase0 0.178 phase1 0.208}
    ss_cold {code 0 quiet 0.386 phase0 0.355 phase1 0.388}
    ff_hot  {code 15 quiet 0.035 phase0 0.032 phase1 0.047}
}
if {![dict exists $settings $corner]} {
    error "ripple: no code for corner $corner"
}
set code [dict get $settings $corner code]
looprun::say "ripple: corner $corner, code $code"

# The quiet lock is the domain well at the code's zero-charge well (interface bench), which the shift
# is taken against.
set quiet_well_mv [expr {1000 * [dict get $settings $corner quiet]}]
set runs {}

# Two noise phases, half a beat cycle apart, each settling for 13 cycles before a window of 2.4 periods.
set window {3.01u 5.41u}
set middle 4.21u
foreach phase {0 1} {
    set noise_at [expr {0.41e-6 + 100e-9 * $phase}]
    lassign $window from to
    set extra [list \
        "meas tran quiet_logic avg v(VDDL) from=10n to=400n" \
        "meas tran quiet_analog avg v(VDDA) from=10n to=400n" \
        "let quiet_logic_mv = 1000 * quiet_logic" \
        "let quiet_analog_mv = 1000 * quiet_analog" \
        "echo \"quiet_logic_mv = \$&quiet_logic_mv\"" \
        "echo \"quiet_analog_mv = \$&quiet_analog_mv\"" \
        "meas tran noisy_logic avg v(VDDL) from=$from to=$to" \
        "meas tran noisy_analog avg v(VDDA) from=$from to=$to" \
        "meas tran ripple_v pp v(WELL) from=$from to=$to" \
        "meas tran noisy_well avg v(WELL) from=$from to=$to" \
        "meas tran early_well avg v(WELL) from=$from to=$middle" \
        "meas tran late_well avg v(WELL) from=$middle to=$to" \
        "let ripple_mv = 1000 * ripple_v" \
        "let noisy_well_mv = 1000 * noisy_well" \
        "let drift_mv = 1000 * (late_well - early_well)" \
        "let noisy_logic_mv = 1000 * noisy_logic" \
        "let noisy_analog_mv = 1000 * noisy_analog" \
        "echo \"ripple_mv = \$&ripple_mv\"" \
        "echo \"noisy_well_mv = \$&noisy_well_mv\"" \
        "echo \"drift_mv = \$&drift_mv\"" \
        "echo \"noisy_logic_mv = \$&noisy_logic_mv\"" \
        "echo \"noisy_analog_mv = \$&noisy_analog_mv\""]
    lappend runs ripple_phase$phase [looprun::options header $header code $code cycles 27 enable_at 0.1n first 1 \
        quiet 10 preset [dict get $settings $corner phase$phase] noise_at $noise_at noise_logic 0.050 \
        noise_analog 0.020 extra $extra]
}

# Run both phases at once, then take the worst.
set noisy {}
set found [looprun::simulate_all $folder $runs]
foreach {name values} $found {
    set figures [looprun::figures $values {ripple_mv noisy_well_mv drift_mv preset_drop_mv quiet_logic_mv quiet_analog_mv noisy_logic_mv noisy_analog_mv}]
    dict with figures {}
    if {abs($preset_drop_mv) > 5} {
        error "ripple: $name: the preset filter fell by [format %.1f $preset_drop_mv] mV by the second cycle"
    }
    set shift_mv [expr {$noisy_well_mv - $quiet_well_mv}]
    dict set figures shift_mv $shift_mv
    lappend noisy $name $figures
    looprun::say [format "%s: ripple %.2f mV, shift %.2f mV, drift over the window %.2f mV" $name $ripple_mv $shift_mv $drift_mv]
    looprun::say [format "%s: VDDL %.1f mV quiet, %.1f mV in the noise; VDDA %.1f mV quiet, %.1f mV in the noise" \
        $name $quiet_logic_mv $noisy_logic_mv $quiet_analog_mv $noisy_analog_mv]
}
looprun::say "ripple_mv = [looprun::worst $noisy ripple_mv]"
looprun::say "shift_mv = [looprun::worst $noisy shift_mv magnitude]"
looprun::say "drift_mv = [looprun::worst $noisy drift_mv magnitude]"
