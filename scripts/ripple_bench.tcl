# Ripple bench: supply square waves on a locked loop

set here [file dirname [file normalize [info script]]]
source [file join $here loop_run.tcl]

set folder [looprun::environment SIGNOFF_DIR]
set header [looprun::environment SIGNOFF_HEADER]
set corner [looprun::environment SIGNOFF_CORNER]

# Every corner runs code 8 from a well preset at 0.20 V, since no code is estimated for each corner yet.
# The trim bench is not run here.
set settings {
    tt      {code 8 preset 0.20}
    ss_cold {code 8 preset 0.20}
    ff_hot  {code 8 preset 0.20}
}
if {![dict exists $settings $corner]} {
    error "ripple: no code for corner $corner"
}
set code [dict get $settings $corner code]
set preset [dict get $settings $corner preset]
looprun::say "ripple: corner $corner, code $code"

# Settle 30 cycles, then 10 us of noise; read the last 5 us against the quiet mean before it.
set noise_start 6.01e-6
set window {11.01u 16.01u}
set runs {}
foreach phase {0 100e-9} {
    set extra [list \
        "meas tran ripple_v pp v(VPW_REPLICA) from=[lindex $window 0] to=[lindex $window 1]" \
        "meas tran noisy_v avg v(VPW_REPLICA) from=[lindex $window 0] to=[lindex $window 1]" \
        "meas tran quiet_v avg v(VPW_REPLICA) from=4.01u to=6.01u" \
        "let ripple_mv = 1000 * ripple_v" \
        "let shift_mv = 1000 * (noisy_v - quiet_v)" \
        "echo \"ripple_mv = \$&ripple_mv\"" \
        "echo \"shift_mv = \$&shift_mv\""]
    set options [looprun::options header $header code $code cycles 80 enable_at 1n first 1 preset $preset \
        noise_at [expr {$noise_start + $phase}] noise_logic 0.050 noise_analog 0.020 extra $extra]
    lappend runs ripple_phase[expr {$phase > 0}] $options
}

# Run both noise phases at once, then take the worst.
set found [looprun::simulate_all $folder $runs]
foreach {name values} $found {
    set values [looprun::figures $values {ripple_mv shift_mv}]
    looprun::say "$name: ripple [dict get $values ripple_mv] mV, shift [dict get $values shift_mv] mV"
}
looprun::say "ripple_mv = [looprun::worst $found ripple_mv]"
looprun::say "shift_mv = [looprun::worst $found shift_mv magnitude]"
