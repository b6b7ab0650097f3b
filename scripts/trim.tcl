# Replica length trim

namespace eval trim {
    # target well and the readable window at 27 C, VDDL 0.55 V
    # The target follows the step per code: a slow die, whose well moves least per code, needs the most
    # well when cold, and a fast die the least when hot, so each is centred on its own span.
    variable target 0.20
    variable target_step 0.0172
    variable target_slope 10.0
    variable target_low 0.17
    variable target_high 0.25
    variable limit 0.39
    variable clip_margin 0.020
    variable first_code 8
    variable step_min 0.010
    variable step_max 0.030
    variable code_low -2
    variable code_high 17
}

# Parse "code volts" lines into a list of pairs. Blank lines and # comments are skipped.
proc trim::parse {text} {
    set readings {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 2} {
            error "trim: line $number is not 'code volts': $line"
        }
        lassign $line code volts
        if {![string is integer -strict $code] || $code < 0 || $code > 15} {
            error "trim: line $number has no code from 0 to 15: $line"
        }
        if {![string is double -strict $volts] || [string match -nocase *nan* $volts] || [string match -nocase *inf* $volts]} {
            error "trim: line $number has no reading in volts: $line"
        }
        lappend readings [list $code $volts]
    }
    return $readings
}

# Reject a reading that sits on either end of the readable window.
proc trim::check_clipped {code volts} {
    variable limit
    variable clip_margin
    if {$volts < $clip_margin} {
        error "trim: the reading at code $code ([format %.3f $volts] V) is clipped at 0 V"
    }
    if {$volts > $limit - $clip_margin} {
        error "trim: the reading at code $code ([format %.3f $volts] V) is clipped at the well limit"
    }
}

# Give the codes to read after the first one. A clipped first reading takes a pair at the far end.
proc trim::plan {code volts} {
    variable target
    variable limit
    variable clip_margin
    if {![string is double -strict $volts]} {
        error "trim: no reading at code $code"
    }
    if {$volts < $clip_margin} {
        return {12 15}
    }
    if {$volts > $limit - $clip_margin} {
        return {0 4}
    }
    if {$volts < $target} {
        return {12}
    }
    return {4}
}

# Return the target well for a die whose readings rise by step volts a code.
proc trim::target_for {step} {
    variable target
    variable target_step
    variable target_slope
    variable target_low
    variable target_high
    return [expr {min($target_high, max($target_low, $target + $target_slope * ($step - $target_step)))}]
}

# Return the code at which the line through two readings reaches the die's target, the exact code, the
# step and the target.
proc trim::choose {readings} {
    variable step_min
    variable step_max
    variable code_low
    variable code_high
    if {[llength $readings] != 2} {
        error "trim: needs two readings, got [llength $readings]"
    }
    set readings [lsort -integer -index 0 $readings]
    lassign $readings low high
    lassign $low low_code low_volts
    lassign $high high_code high_volts
    if {$low_code == $high_code} {
        error "trim: both readings are at code $low_code"
    }
    foreach pair $readings {
        check_clipped {*}$pair
    }
    set step [expr {($high_volts - $low_volts) / double($high_code - $low_code)}]
    if {$step < $step_min || $step > $step_max} {
        error "trim: the well moves [format %.1f [expr {$step * 1000}]] mV a code, outside [expr {$step_min * 1000}] to [expr {$step_max * 1000}] mV"
    }
    set target [target_for $step]
    set exact [expr {$low_code + ($target - $low_volts) / $step}]
    if {$exact < $code_low || $exact > $code_high} {
        error "trim: the target lies at code [format %.2f $exact], too far outside 0 to 15"
    }
    set code [expr {min(15, max(0, round($exact)))}]
    return [list $code $exact $step $target]
}

# command line
proc trim::main {arguments} {
    lassign $arguments command
    switch -- $command {
        plan {
            if {[llength $arguments] != 3} {
                error "trim: usage: trim.tcl plan CODE VOLTS"
            }
            lassign [lindex [parse [join [lrange $arguments 1 2]]] 0] code volts
            puts "next = [plan $code $volts]"
        }
        choose {
            if {[llength $arguments] != 2} {
                error "trim: usage: trim.tcl choose FILE"
            }
            set path [lindex $arguments 1]
            if {![file readable $path]} {
                error "trim: no readings file $path"
            }
            set channel [open $path]
            set text [read $channel]
            close $channel
            lassign [choose [parse $text]] code exact step target
            puts "code = $code"
            puts "exact_code = [format %.3f $exact]"
            puts "step_mv = [format %.2f [expr {$step * 1000}]]"
            puts "target_mv = [format %.1f [expr {$target * 1000}]]"
        }
        default {
            error "trim: usage: trim.tcl plan CODE VOLTS | choose FILE"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {trim::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
