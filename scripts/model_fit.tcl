# Model fit from the transistor runs

namespace eval modelfit {}

# Solve a small linear system by Gaussian elimination with partial pivoting.
proc modelfit::solve {matrix vector} {
    set n [llength $vector]
    for {set i 0} {$i < $n} {incr i} {
        lset matrix $i [concat [lindex $matrix $i] [lindex $vector $i]]
    }
    for {set col 0} {$col < $n} {incr col} {
        set pivot $col
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            if {abs([lindex $matrix $row $col]) > abs([lindex $matrix $pivot $col])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $col]) < 1e-300} {
            error "modelfit: the fit is singular"
        }
        set swap [lindex $matrix $col]
        lset matrix $col [lindex $matrix $pivot]
        lset matrix $pivot $swap
        for {set row 0} {$row < $n} {incr row} {
            if {$row == $col} {
                continue
            }
            set factor [expr {[lindex $matrix $row $col] / [lindex $matrix $col $col]}]
            for {set k $col} {$k <= $n} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $col $k]}]
            }
        }
    }
    set result {}
    for {set i 0} {$i < $n} {incr i} {
        lappend result [expr {[lindex $matrix $i $n] / [lindex $matrix $i $i]}]
    }
    return $result
}

# Least-squares polynomial y = c0 + c1 x + ... of the given degree; needs more points than coefficients.
proc modelfit::polyfit {xs ys degree} {
    set count [llength $xs]
    if {$count != [llength $ys]} {
        error "modelfit: [llength $xs] x values against [llength $ys] y values"
    }
    if {$count <= $degree} {
        error "modelfit: $count points cannot fit degree $degree"
    }
    set terms [expr {$degree + 1}]
    set matrix {}
    set vector {}
    for {set i 0} {$i < $terms} {incr i} {
        set row {}
        for {set j 0} {$j < $terms} {incr j} {
            set sum 0.0
            foreach x $xs {
                set sum [expr {$sum + pow($x, $i + $j)}]
            }
            lappend row $sum
        }
        lappend matrix $row
        set sum 0.0
        foreach x $xs y $ys {
            set sum [expr {$sum + $y * pow($x, $i)}]
        }
        lappend vector $sum
    }
    return [solve $matrix $vector]
}

proc modelfit::polyval {coefficients x} {
    set y 0.0
    set power 1.0
    foreach c $coefficients {
        set y [expr {$y + $c * $power}]
        set power [expr {$power * $x}]
    }
    return $y
}

# Take the "model_step" lines of a forced-well run: well (V), delay (ns), timing error (ns), charge (fC).
# Steps whose replica was killed (no completion, or no feedback edge) are left out.
proc modelfit::steps {text} {
    set found {}
    set seen 0
    foreach line [split $text "\n"] {
        if {![string match "model_step *" [string trim $line]]} {
            continue
        }
        set fields [lrange [string trim $line] 1 end]
        if {[llength $fields] != 6} {
            error "modelfit: garbled step line: $line"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "modelfit: garbled step line: $line"
            }
        }
        incr seen
        lassign $fields step well_mv delay_ns error_ns charge_fc high_ns
        if {$delay_ns >= 199.0 || $error_ns == 0.0} {
            continue
        }
        lappend found [list [expr {$well_mv / 1000.0}] $delay_ns $error_ns $charge_fc]
    }
    if {$seen == 0} {
        error "modelfit: the run printed no well steps"
    }
    return $found
}

# Fit ln(d / 1 ns) as a quadratic in the well over one run's steps, at least three: coefficients, lowest and
# highest well, and the mean of the timing error less the delay.
proc modelfit::delay_fit {steps} {
    if {[llength $steps] < 3} {
        error "modelfit: [llength $steps] completed steps are too few for the delay fit"
    }
    set wells {}
    set logs {}
    set offsets {}
    foreach step $steps {
        lassign $step well delay error
        lappend wells $well
        lappend logs [expr {log($delay)}]
        lappend offsets [expr {$error - $delay}]
    }
    set offset [expr {[tcl::mathop::+ {*}$offsets] / [llength $offsets]}]
    return [list [polyfit $wells $logs 2] [tcl::mathfunc::min {*}$wells] [tcl::mathfunc::max {*}$wells] $offset]
}

# Slope of ln(d) with the code, linear in the well, from two fits at different codes over their common wells.
proc modelfit::code_slope {fit8 fit code} {
    lassign $fit8 coefficients8 low8 high8
    lassign $fit coefficients low high
    set from [expr {max($low8, $low)}]
    set to [expr {min($high8, $high)}]
    if {$to - $from < 0.03} {
        error "modelfit: codes 8 and $code share too few wells for the code's slope"
    }
    set wells {}
    set slopes {}
    for {set i 0} {$i <= 4} {incr i} {
        set well [expr {$from + ($to - $from) * $i / 4.0}]
        lappend wells $well
        lappend slopes [expr {([polyval $coefficients $well] - [polyval $coefficients8 $well]) / ($code - 8)}]
    }
    return [polyfit $wells $slopes 1]
}

# Pump charge per cycle against the timing error, boost off: Q = up (e - offset) above the offset and
# down (e - offset) below it, in uA as fC per ns. The offset is searched over -3 to 3 ns in 601 steps, each
# with its two currents by least squares. Only steps with the well from 0.12 to 0.34 V and the error within
# 40 ns count, clear of the pump's low end, the limit's knee and the kill.
proc modelfit::pump_fit {steps} {
    set points {}
    foreach step $steps {
        lassign $step well delay error charge
        if {$well >= 0.12 && $well <= 0.34 && abs($error) <= 40.0} {
            lappend points [list $error $charge]
        }
    }
    set best {}
    for {set i 0} {$i <= 600} {incr i} {
        set offset [expr {-3.0 + 0.01 * $i}]
        foreach side {up down} {
            set sxy($side) 0.0
            set sxx($side) 0.0
            set n($side) 0
        }
        foreach point $points {
            lassign $point error charge
            set x [expr {$error - $offset}]
            set side [expr {$x > 0 ? "up" : "down"}]
            set sxy($side) [expr {$sxy($side) + $x * $charge}]
            set sxx($side) [expr {$sxx($side) + $x * $x}]
            incr n($side)
        }
        if {$n(up) < 2 || $n(down) < 2} {
            continue
        }
        set up [expr {$sxy(up) / $sxx(up)}]
        set down [expr {$sxy(down) / $sxx(down)}]
        set residual 0.0
        foreach point $points {
            lassign $point error charge
            set x [expr {$error - $offset}]
            set residual [expr {$residual + ($charge - ($x > 0 ? $up : $down) * $x) ** 2}]
        }
        if {$best eq "" || $residual < [lindex $best 0]} {
            set best [list $residual $offset $up $down]
        }
    }
    if {$best eq ""} {
        error "modelfit: too few steps on either side of zero charge for the pump's fit"
    }
    return [lrange $best 1 end]
}

# Take the "model_pulse" lines of the detector run: cycle, skew (ns), C1 (mV), acquiring, charge (fC),
# UP and DN widths (ns).
proc modelfit::pulses {text} {
    set found {}
    foreach line [split $text "\n"] {
        if {![string match "model_pulse *" [string trim $line]]} {
            continue
        }
        set fields [lrange [string trim $line] 1 end]
        if {[llength $fields] != 7} {
            error "modelfit: garbled pulse line: $line"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "modelfit: garbled pulse line: $line"
            }
        }
        lappend found $fields
    }
    if {[llength $found] == 0} {
        error "modelfit: the detector run printed no pulses"
    }
    return $found
}

# From the detector run: the reset pulse (the shorter pulse with no skew) and the boost's current and delay
# (UP and DN with and without ACQUIRE at two skews each, averaged). The first cycle after ACQUIRE changes
# only settles it.
proc modelfit::detector_fit {pulses} {
    set reset {}
    set previous 0
    foreach pulse $pulses {
        lassign $pulse cycle skew c1_mv acquiring charge up dn
        set key [format %.0f $skew]
        if {$acquiring != $previous} {
            set previous $acquiring
            continue
        }
        if {$key == 0 && !$acquiring} {
            lappend reset [expr {min($up, $dn)}]
        }
        set at($key,$acquiring) [list $charge $up $dn]
    }
    if {![llength $reset]} {
        error "modelfit: the detector run has no settled cycle without skew"
    }
    foreach key {20 40 -20 -40} {
        foreach acquiring {0 1} {
            if {![info exists at($key,$acquiring)]} {
                error "modelfit: the detector run lacks the boost cycles at $key ns"
            }
        }
    }
    set currents {}
    set delays {}
    foreach sign {1 -1} {
        set side [expr {$sign > 0 ? 1 : 2}]
        set width20 [lindex $at([expr {20 * $sign}],1) $side]
        set width40 [lindex $at([expr {40 * $sign}],1) $side]
        set extra20 [expr {$sign * ([lindex $at([expr {20 * $sign}],1) 0] - [lindex $at([expr {20 * $sign}],0) 0])}]
        set extra40 [expr {$sign * ([lindex $at([expr {40 * $sign}],1) 0] - [lindex $at([expr {40 * $sign}],0) 0])}]
        set current [expr {($extra40 - $extra20) / ($width40 - $width20)}]
        if {$current <= 0} {
            error "modelfit: the boost adds no charge"
        }
        lappend currents $current
        lappend delays [expr {$width20 - $extra20 / $current}]
    }
    return [list [tcl::mathfunc::min {*}$reset] [expr {([lindex $currents 0] + [lindex $currents 1]) / 2.0}] \
        [expr {([lindex $delays 0] + [lindex $delays 1]) / 2.0}]]
}

# The pump's low end, from the filter charged from 0 V with FB late by the same time in every cycle: lines
# "model_ramp_pump cycle C1_mV charge_fC". Returns the share of the charge left at each of the given C1
# levels (V), against the mean charge of the cycles that start with C1 at 150 mV or more (or of the last two
# cycles, for a pump too weak to get there), interpolated between cycles; below the first cycle's C1 the
# first cycle's share holds, and above the last cycle's the last one's.
proc modelfit::low_end {text levels} {
    set points {}
    foreach line [split $text "\n"] {
        if {![string match "model_ramp_pump *" [string trim $line]]} {
            continue
        }
        set fields [lrange [string trim $line] 1 end]
        if {[llength $fields] != 3 || ![string is double -strict [lindex $fields 1]] || ![string is double -strict [lindex $fields 2]]} {
            error "modelfit: garbled low-end line: $line"
        }
        lappend points [list [expr {[lindex $fields 1] / 1000.0}] [lindex $fields 2]]
    }
    set points [lsort -real -index 0 $points]
    set full {}
    foreach point $points {
        if {[lindex $point 0] >= 0.15} {
            lappend full [lindex $point 1]
        }
    }
    if {[llength $full] < 2} {
        set full [lmap point [lrange $points end-1 end] {lindex $point 1}]
    }
    set full [expr {[tcl::mathop::+ {*}$full] / [llength $full]}]
    set shares {}
    foreach level $levels {
        set share [expr {[lindex $points [expr {$level > [lindex $points end 0] ? "end" : 0}] 1] / $full}]
        foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
            lassign $a x0 y0
            lassign $b x1 y1
            if {$level >= $x0 && $level <= $x1 && $x1 > $x0} {
                set share [expr {($y0 + ($y1 - $y0) * ($level - $x0) / ($x1 - $x0)) / $full}]
                break
            }
        }
        lappend shares [expr {min(1.0, max(0.0, $share))}]
    }
    return $shares
}

# Write the model's parameters as SystemVerilog assignments. Names and values come as a flat list; an
# array element is named as in the model, for example delay_coef[0][1][2].
proc modelfit::write_parameters {path title values} {
    set lines [list "// $title"]
    foreach {name value} $values {
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "modelfit: parameter $name has no value ($value)"
        }
        lappend lines [format "%s = %.9g;" $name $value]
    }
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
    return $path
}
