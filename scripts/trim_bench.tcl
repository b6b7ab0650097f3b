# Trim bench: two readings at 27 C, then a lock at the corner

set here [file dirname [file normalize [info script]]]
source [file join $here loop_run.tcl]
source [file join $here trim.tcl]

set folder [looprun::environment SIGNOFF_DIR]
set corner_header [looprun::environment SIGNOFF_HEADER]
set trim_header [looprun::header_at $corner_header [file join $folder trim_header.spice] 27 1.8 0.55]

# Take each reading where the loop locks: the well at which the replica's net pump charge per cycle is
# zero, found with the replica's well forced in eight steps of 30 mV about the expected lock, carried
# through the driver's operating point to the pad. A closed-loop reading from a preset would need about
# 30 cycles to cut the preset's error tenfold at the locked loop's gain of about 0.075 a cycle.
proc reading_options {code} {
    global trim_header middle
    set centre [expr {$middle + 0.017 * ($code - 8)}]
    set first [expr {min(0.19, max(0.0, $centre - 0.105))}]
    return [dict create header $trim_header code $code wfirst [format %.3f $first] wstep 0.03 steps 8]
}

# Centre the steps on the expected lock: code 8 locks near 0.20 V on a typical die, higher on a slow one
# and lower on a fast one, and each code moves the well by about 17 mV.
set process [looprun::environment SIGNOFF_PROCESS]
set middle [dict get {tt 0.20 ss 0.30 ff 0.10 sf 0.20 fs 0.20} $process]

# Take a reading only where the net charge crosses zero inside the steps, or from a replica early at
# every step from 0 V, whose loop rests at its floor.
proc pad_volts {values code} {
    set figures [looprun::figures $values {replica_well_mv crossing}]
    dict with figures {}
    if {$crossing > 0} {
        set pad_mv [dict get [looprun::figures $values well_locked_mv] well_locked_mv]
    } elseif {$replica_well_mv < 1} {
        set pad_mv 0.0
    } else {
        error "trim: at code $code the replica's net pump charge does not cross zero within the well steps"
    }
    looprun::say "reading_code${code}_mv = [format %.2f $pad_mv]"
    return [expr {$pad_mv / 1000.0}]
}

# Read code 8, then the codes that the plan asks for.
set volts(8) [pad_volts [looprun::simulate $folder reading8 [reading_options 8]] 8]
set readings {}
set plan [trim::plan 8 $volts(8)]
if {[llength $plan] == 1} {
    lappend readings [list 8 $volts(8)]
}
set more {}
foreach code $plan {
    lappend more reading$code [reading_options $code]
}
foreach {name values} [looprun::simulate_all $folder $more] {
    set code [string range $name 7 end]
    set volts($code) [pad_volts $values $code]
}
foreach code $plan {
    lappend readings [list $code $volts($code)]
}
lassign [trim::choose $readings] code exact step target
looprun::say "code = $code"
looprun::say "exact_code = [format %.3f $exact]"
looprun::say "step_mv = [format %.2f [expr {$step * 1000}]]"
looprun::say "target_mv = [format %.1f [expr {$target * 1000}]]"

# lock at the corner from a well at 0 V with the chosen code
set options [looprun::options header $corner_header code $code cycles 106 quiet 20]
set values [looprun::simulate $folder lock $options]
foreach {name value} [looprun::figures $values {delay_error_pct well_mv lock_cycles locked run_falls settled_delay_ns supply_current_ua}] {
    looprun::say "$name = $value"
}
