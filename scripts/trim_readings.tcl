# Trim readings on transistors

namespace eval trimread {}

# Take each reading where the loop locks: the well at which the replica's net pump charge per cycle is
# zero, found with the replica's well forced in eight steps of 30 mV about the expected lock, carried
# through the driver's operating point to the pad. A closed-loop reading from a preset would need about
# 30 cycles to cut the preset's error tenfold at the locked loop's gain of about 0.075 a cycle.
# Centre the steps on the expected lock: code 8 locks near 0.20 V on a typical die, higher on a slow one
# and lower on a fast one, and each code moves the well by about 17 mV.
proc trimread::options {header process code} {
    set middle [dict get {tt 0.20 ss 0.30 ff 0.10 sf 0.20 fs 0.20} $process]
    set centre [expr {$middle + 0.017 * ($code - 8)}]
    set first [expr {min(0.19, max(0.0, $centre - 0.105))}]
    return [dict create header $header code $code wfirst [format %.3f $first] wstep 0.03 steps 8 print_steps 1]
}

# Take a reading only where the net charge crosses zero inside the steps, or from a replica early at
# every step from 0 V, whose loop rests at its floor. The label names the printed figure.
proc trimread::pad_volts {values code {label reading}} {
    set figures [looprun::figures $values {replica_well_mv crossing}]
    dict with figures {}
    if {$crossing > 0} {
        set pad_mv [dict get [looprun::figures $values well_locked_mv] well_locked_mv]
    } elseif {$replica_well_mv < 1} {
        set pad_mv 0.0
    } else {
        error "trim: at code $code the replica's net pump charge does not cross zero within the well steps"
    }
    looprun::say "${label}_code${code}_mv = [format %.2f $pad_mv]"
    return [expr {$pad_mv / 1000.0}]
}

# Read code 8, then the codes that the plan asks for, and choose. Returns the code, the unrounded code, the
# step and the target, and each reading's run as reading<code> with its values. Extra runs go along with
# the first reading.
proc trimread::trim {folder header process {extra {}}} {
    set runs [looprun::simulate_all $folder [concat [list reading8 [options $header $process 8]] $extra]]
    set volts(8) [pad_volts [dict get $runs reading8] 8]
    set readings {}
    set plan [trim::plan 8 $volts(8)]
    if {[llength $plan] == 1} {
        lappend readings [list 8 $volts(8)]
    }
    set more {}
    foreach code $plan {
        lappend more reading$code [options $header $process $code]
    }
    foreach {name values} [looprun::simulate_all $folder $more] {
        dict set runs $name $values
        set volts([string range $name 7 end]) [pad_volts $values [string range $name 7 end]]
    }
    foreach code $plan {
        lappend readings [list $code $volts($code)]
    }
    return [list {*}[trim::choose $readings] $runs]
}
