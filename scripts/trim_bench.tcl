# Trim bench: two readings at 27 C, then a lock at the corner

set here [file dirname [file normalize [info script]]]
source [file join $here loop_run.tcl]
source [file join $here trim.tcl]

set folder [looprun::environment SIGNOFF_DIR]
set corner_header [looprun::environment SIGNOFF_HEADER]
set trim_header [looprun::header_at $corner_header [file join $folder trim_header.spice] 27 1.8 0.55]

# Read the pad after a lock at the trim conditions, from a well preset near the expected lock.
proc reading {code preset} {
    global folder trim_header
    set options [looprun::options header $trim_header code $code cycles 60 enable_at 1n first 1 preset $preset]
    set values [looprun::simulate $folder reading$code $options]
    set volts [expr {[dict get [looprun::figures $values pad_mv] pad_mv] / 1000.0}]
    looprun::say "reading_code${code}_mv = [format %.2f [expr {$volts * 1000}]]"
    return $volts
}

# read code 8, then the code or pair that brackets the target
set first [reading 8 0.20]
set readings {}
set plan [trim::plan 8 $first]
if {[llength $plan] == 1} {
    lappend readings [list 8 $first]
}
foreach code $plan {
    set guess [expr {min(0.40, max(0.05, $first + 0.020 * ($code - 8)))}]
    lappend readings [list $code [reading $code $guess]]
}
lassign [trim::choose $readings] code exact step
looprun::say "code = $code"
looprun::say "exact_code = [format %.3f $exact]"
looprun::say "step_mv = [format %.2f [expr {$step * 1000}]]"

# lock at the corner from a well at 0 V with the chosen code
set options [looprun::options header $corner_header code $code cycles 194]
set values [looprun::simulate $folder lock $options]
foreach {name value} [looprun::figures $values {delay_error_pct well_mv lock_cycles locked settled_delay_ns supply_current_ua}] {
    looprun::say "$name = $value"
}
