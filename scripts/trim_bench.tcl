# Trim bench: two readings at 27 C, then a lock at the corner

set here [file dirname [file normalize [info script]]]
source [file join $here loop_run.tcl]
source [file join $here trim.tcl]

set folder [looprun::environment SIGNOFF_DIR]
set corner_header [looprun::environment SIGNOFF_HEADER]
set trim_header [looprun::header_at $corner_header [file join $folder trim_header.spice] 27 1.8 0.55]

# Read the pad after a lock at the trim conditions, from a well preset near the expected lock.
proc reading_options {code preset} {
    global trim_header
    return [looprun::options header $trim_header code $code cycles 40 enable_at 1n first 1 preset $preset]
}

proc pad_volts {values code} {
    set volts [expr {[dict get [looprun::figures $values pad_mv] pad_mv] / 1000.0}]
    looprun::say "reading_code${code}_mv = [format %.2f [expr {$volts * 1000}]]"
    return $volts
}

# Read code 8 with both of its neighbours at once, since the plan picks one of them after code 8.
set found [looprun::simulate_all $folder [list \
    reading8 [reading_options 8 0.20] reading4 [reading_options 4 0.12] reading12 [reading_options 12 0.28]]]
set volts(8) [pad_volts [dict get $found reading8] 8]
set volts(4) [pad_volts [dict get $found reading4] 4]
set volts(12) [pad_volts [dict get $found reading12] 12]

# A clipped first reading needs a pair at the far end.
set readings {}
set plan [trim::plan 8 $volts(8)]
if {[llength $plan] == 1} {
    lappend readings [list 8 $volts(8)]
}
set more {}
foreach code $plan {
    if {![info exists volts($code)]} {
        lappend more reading$code [reading_options $code [expr {$code < 8 ? 0.30 : 0.10}]]
    }
}
if {[llength $more]} {
    foreach {name values} [looprun::simulate_all $folder $more] {
        set code [string range $name 7 end]
        set volts($code) [pad_volts $values $code]
    }
}
foreach code $plan {
    lappend readings [list $code $volts($code)]
}
lassign [trim::choose $readings] code exact step
looprun::say "code = $code"
looprun::say "exact_code = [format %.3f $exact]"
looprun::say "step_mv = [format %.2f [expr {$step * 1000}]]"

# lock at the corner from a well at 0 V with the chosen code
set options [looprun::options header $corner_header code $code cycles 104]
set values [looprun::simulate $folder lock $options]
foreach {name value} [looprun::figures $values {delay_error_pct well_mv lock_cycles locked settled_delay_ns supply_current_ua}] {
    looprun::say "$name = $value"
}
