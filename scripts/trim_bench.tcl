# Trim bench: readings at 27 C, then locks at the corner and its far ends

set here [file dirname [file normalize [info script]]]
source [file join $here loop_run.tcl]
source [file join $here trim.tcl]
source [file join $here trim_readings.tcl]

set folder [looprun::environment SIGNOFF_DIR]
set corner_header [looprun::environment SIGNOFF_HEADER]
set trim_header [looprun::header_at $corner_header [file join $folder trim_header.spice] 27 1.8 0.55]

set process [looprun::environment SIGNOFF_PROCESS]
lassign [trimread::trim $folder $trim_header $process] code exact step target
looprun::say "code = $code"
looprun::say "exact_code = [format %.3f $exact]"
looprun::say "step_mv = [format %.2f [expr {$step * 1000}]]"
looprun::say "target_mv = [format %.1f [expr {$target * 1000}]]"

# Lock at the corner from a well at 0 V with the chosen code, and at each end of the supply and temperature
# range that the corner is not at, with the same code. At ss and ff the corner's run lasts until some ten
# cycles after LOCK rises; at tt the loop bench shows LOCK, so 20 quiet cycles after the lock and some
# margin suffice. A cold end slews furthest from 0 V, so it gets the longer run.
set cycles [dict get {tt 96 ss 126 ff 106 sf 126 fs 106} $process]

# Start the corner's lock from the supplies, as a die starts. They ramp from 0 V in 1 us with EN low, the
# clock starts 2.2 us after them and EN four cycles later. Take the replica's well and the domain's well in
# the first microseconds after EN.
set peaks {
    "meas tran replica_well_peak max v(xdut.pwr) from=4010n to=5010n"
    "meas tran domain_well_peak max v(WELL) from=4010n to=9010n"
    "let replica_well_peak_mv = 1000 * replica_well_peak"
    "let domain_well_peak_mv = 1000 * domain_well_peak"
    "echo \"replica_well_peak_mv = $&replica_well_peak_mv\""
    "echo \"domain_well_peak_mv = $&domain_well_peak_mv\""
}
set runs [list lock [looprun::options header $corner_header code $code cycles $cycles quiet 20 \
    ramp_ns 1000 start_ns 3200 enable_at 4010n extra $peaks]]
set corner_end [list [looprun::environment SIGNOFF_TEMP] [looprun::environment SIGNOFF_VDD] [looprun::environment SIGNOFF_VDDL]]
foreach {end temp vdd vddl end_cycles} {hot 70 1.98 0.58 96 cold 0 1.62 0.52 116} {
    if {[looprun::same_conditions $corner_end [list $temp $vdd $vddl]]} {
        continue
    }
    set header [looprun::header_at $corner_header [file join $folder ${end}_header.spice] $temp $vdd $vddl]
    lappend runs $end [looprun::options header $header code $code cycles $end_cycles quiet 20]
}
set results [looprun::simulate_all $folder $runs]

foreach {name value} [looprun::figures [dict get $results lock] {delay_error_pct well_mv lock_cycles locked run_falls lock_rise_cycles lock_after_lock_cycles lock_falls settled_delay_ns supply_current_ua replica_well_peak_mv domain_well_peak_mv}] {
    looprun::say "$name = $value"
}
foreach {end values} $results {
    if {$end eq "lock"} {
        continue
    }
    foreach {name value} [looprun::figures $values {delay_error_pct settled_delay_ns well_mv lock_cycles locked lock_rise_cycles}] {
        looprun::say "${end}_$name = $value"
    }
}
