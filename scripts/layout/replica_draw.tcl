# Replica drawing procedures

proc internal {value} {return [expr {round($value * 200.0)}]}

# Centres go on the 5 nm grid first, so that a via's edges sit a whole number of grid steps either side of it and
# Magic writes its cut. A via1 centred at 132.1975 um came back from the GDS without its cut.
proc on_grid {value} {expr {round($value * 200.0) / 200.0}}

# Row frame
# Rows below a band are drawn mirrored, so every shape goes through the frame's origin and sign.
set origin 0.0
set flip 1

proc frame {y sign} {
    set ::origin $y
    set ::flip $sign
}

proc absolute {y} {expr {$::origin + $::flip * $y}}

proc rect {layer x1 y1 x2 y2} {
    set a [absolute $y1]
    set b [absolute $y2]
    box values [internal [expr {min($x1, $x2)}]] [internal [expr {min($a, $b)}]] \
        [internal [expr {max($x1, $x2)}]] [internal [expr {max($a, $b)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.2}} {
    set y [on_grid $y]
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set x [on_grid $x]
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

proc pad {layer x y width height} {
    set x [on_grid $x]
    set y [on_grid $y]
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Via1, its long side along x (h) or y (v)
proc via1 {x y {direction h}} {
    lassign [expr {$direction eq "h" ? {0.32 0.26} : {0.26 0.32}}] width height
    pad metal1 $x $y $width $height
    pad metal2 $x $y $width $height
    pad via1 $x $y 0.26 0.26
}

proc via2 {x y} {
    pad metal2 $x $y 0.37 0.37
    pad metal3 $x $y 0.34 0.34
    pad via2 $x $y 0.28 0.28
}

proc via12 {x y} {
    pad metal1 $x $y 0.32 0.26
    pad metal2 $x $y 0.37 0.37
    pad via1 $x $y 0.26 0.26
    via2 $x $y
}

proc via3 {x y} {
    pad metal3 $x $y 0.38 0.38
    pad metal4 $x $y 0.4 0.4
    pad via3 $x $y 0.32 0.32
}

# Tap line along a centre line, tap 0.17 um wide under 0.4 um of metal 1
proc tapline {tap contact x1 y1 x2 y2} {
    set h 0.085
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    rect $tap [expr {$xa - $h}] [expr {$ya - $h}] [expr {$xb + $h}] [expr {$yb + $h}]
    rect locali [expr {$xa - $h}] [expr {$ya - $h}] [expr {$xb + $h}] [expr {$yb + $h}]
    rect metal1 [expr {$xa - 0.2}] [expr {$ya - 0.2}] [expr {$xb + 0.2}] [expr {$yb + 0.2}]
    if {$xb - $xa > $yb - $ya} {
        if {$xb - $xa < 0.9} return
        rect $contact [expr {$xa + 0.35}] [expr {$ya - $h}] [expr {$xb - 0.35}] [expr {$yb + $h}]
        rect mcon [expr {$xa + 0.35}] [expr {$ya - $h}] [expr {$xb - 0.35}] [expr {$yb + $h}]
    } else {
        if {$yb - $ya < 0.9} return
        rect $contact [expr {$xa - $h}] [expr {$ya + 0.35}] [expr {$xb + $h}] [expr {$yb - 0.35}]
        rect mcon [expr {$xa - $h}] [expr {$ya + 0.35}] [expr {$xb + $h}] [expr {$yb - 0.35}]
    }
}

# Kit devices
# One cell per generator and size, drawn once by the kit's generator. Stage and spine devices have gate contacts on
# both ends and sit centred on their diffusion; the others have them on top only and sit 0.155 um (NMOS) or
# 0.18 um (PMOS) above it.
array set drawn {}

proc device_cell {generator wf l nf both} {
    global drawn
    set name [string map {. p} "replica_[string range $generator 14 end]_${wf}_${l}_${nf}_$both"]
    if {![info exists drawn($name)]} {
        load $name
        sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] \
            [list w $wf l $l nf $nf guard 0 topc 1 botc $both]]
        select top cell
        set drawn($name) [lrange [box values] 0 1]
        load replica
    }
    return $name
}

proc place_cell {name x y} {
    lassign $::drawn($name) llx lly
    set x [expr {[internal $x] + $llx}]
    set y [expr {[internal $y] + $lly}]
    box values $x $y $x $y
    getcell $name
}

# Place a transistor with its diffusion centred at cx cy and return its terminals: the diffusion columns, the
# centre lines of the gate contact rows (up and down, in frame y) and the span x1 x2 of the gate contacts
proc mos {generator wf l nf cx cy {both 1}} {
    set wf [expr {round($wf * 100) / 100.0}]
    set staggered [expr {$l < 0.2 && $nf > 1}]
    set pitch [expr {$staggered ? 0.48 : $l + 0.29}]
    set pmos [string match *pfet* $generator]
    set offset [expr {$pmos ? 0.18 : 0.155}]
    if {$both || $staggered} {set offset 0}
    if {$::flip < 0 && $offset != 0} {error "one-sided devices are drawn in unmirrored frames only"}
    place_cell [device_cell $generator $wf $l $nf [expr {$both ? 1 : 0}]] $cx [absolute [expr {$cy + $offset}]]
    set cols {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend cols [expr {$cx + ($k - $nf / 2.0) * $pitch}]
    }
    set gap [expr {$pmos ? 0.32 : 0.275}]
    set half [expr {max($l - 0.04, 0.29) / 2.0}]
    set x1 [expr {$cx - ($nf - 1) * $pitch / 2.0 - $half}]
    set x2 [expr {$cx + ($nf - 1) * $pitch / 2.0 + $half}]
    set terminals [dict create cols $cols wf $wf cy $cy x1 $x1 x2 $x2 \
        up [expr {$cy + $wf / 2.0 + $gap}] down [expr {$cy - $wf / 2.0 - $gap}]]

    # contacts on both rows, which the caller joins
    if {$both || $staggered} {
        gate_bar $terminals up
        gate_bar $terminals down
    }
    return $terminals
}

# Metal 1 along a row of gate contacts, optionally on to x
proc gate_bar {terminals side {x {}}} {
    set y [on_grid [dict get $terminals $side]]
    set x1 [dict get $terminals x1]
    set x2 [dict get $terminals x2]
    if {$x2 - $x1 < 0.4} {
        set middle [expr {($x1 + $x2) / 2.0}]
        set x1 [expr {$middle - 0.2}]
        set x2 [expr {$middle + 0.2}]
    }
    if {$x ne {}} {
        set x1 [expr {min($x1, $x)}]
        set x2 [expr {max($x2, $x)}]
    }
    rect metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

# Via1 on every other column from the first (parity 0) or second (1), joined in metal 2, optionally on to x
proc bars {terminals parity y {x {}}} {
    set y [on_grid $y]
    set cols [dict get $terminals cols]
    set picked {}
    for {set k $parity} {$k < [llength $cols]} {incr k 2} {
        lappend picked [lindex $cols $k]
        via1 [lindex $cols $k] $y v
    }
    set x1 [lindex $picked 0]
    set x2 [lindex $picked end]
    if {$x ne {}} {
        set x1 [expr {min($x1, $x)}]
        set x2 [expr {max($x2, $x)}]
    }
    if {$x2 > $x1} {rect metal2 [expr {$x1 - 0.13}] [expr {$y - 0.16}] [expr {$x2 + 0.13}] [expr {$y + 0.16}]}
}

# Channel lines
# Every line is a vertical metal 3 wire that runs over all the stubs that reach it, wide enough to hold its vias'
# pads, whose corners would otherwise leave notches between two vias close together.
array set line {}
array set reach {}

proc line_at {net x} {
    set ::line($net) $x
}

proc touch {net y} {
    global reach
    if {![info exists reach($net)]} {
        set reach($net) [list $y $y]
    } else {
        lassign $reach($net) low high
        set reach($net) [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    }
}

# Metal 2 from a pad at x y to the net's line
proc stub {net x y} {
    set to $::line($net)
    hwire metal2 $y $x $to
    via2 $to $y
    touch $net [absolute $y]
}

# Metal 4 from x y to the net's line
proc jumper {net x y} {
    set to $::line($net)
    hwire metal4 $y $x $to 0.4
    via3 $to $y
    touch $net [absolute $y]
}

proc draw_lines {} {
    global line reach
    frame 0 1
    foreach net [array names reach] {
        lassign $reach($net) low high
        vwire metal3 $line($net) $low [expr {max($high, $low + 0.6)}] 0.4
    }
}

# Column device
# A device beside a channel, with each terminal on a stub to its line. Terminal a is the first column (every even
# column), b the second (every odd column). Devices with contacts at one end only reach terminal a below the
# diffusion. Returns the lowest and highest y of the device's shapes.
proc column_device {generator w l nf cx cy nets {both 0}} {
    lassign $nets gate a b
    set t [mos $generator [expr {double($w) / $nf}] $l $nf $cx $cy $both]
    set wf [dict get $t wf]
    set cols [dict get $t cols]
    set toward [expr {$::line($gate) > $cx ? 1 : -1}]

    # gate
    gate_bar $t up
    set x [expr {$toward > 0 ? [dict get $t x2] - 0.16 : [dict get $t x1] + 0.16}]
    via1 $x [dict get $t up] h
    stub $gate $x [dict get $t up]

    # terminals
    set low [expr {$cy - $wf / 2.0 - ($both ? 0.39 : 0.13)}]
    if {$nf == 1} {
        lassign $cols xa xb
        if {$both} {
            set ya [expr {$cy - $wf / 4.0}]
            set yb [expr {$cy + $wf / 4.0}]
        } else {
            set ya [expr {$cy - $wf / 2.0 - 0.35}]
            set yb $cy
            rect metal1 [expr {$xa - 0.115}] [expr {$ya - 0.16}] [expr {$xa + 0.115}] $cy
            set low [expr {$ya - 0.16}]
        }
        via1 $xa $ya v
        via1 $xb $yb v
        stub $a $xa $ya
        stub $b $xb $yb
    } else {
        set ya [expr {$cy - $wf / 4.0}]
        set yb [expr {$cy + $wf / 4.0}]
        bars $t 0 $ya
        bars $t 1 $yb
        set last [expr {$nf % 2 == 0 ? $nf : $nf - 1}]
        set xa [lindex $cols [expr {$::line($a) > $cx ? $last : 0}]]
        set last [expr {$nf % 2 == 1 ? $nf : $nf - 1}]
        set xb [lindex $cols [expr {$::line($b) > $cx ? $last : 1}]]
        stub $a $xa $ya
        stub $b $xb $yb
    }
    return [list $low [expr {[dict get $t up] + 0.2}]]
}

# Deep n-well
# The well is a union of rectangles, its outline a clockwise list of corners. The n-well ring runs from 0.4 um
# outside the outline to 1.03 um inside it, painted edge by edge: an n-well painted over the whole well and erased
# from its middle turned the p-taps under it into taps that Magic also wrote with n+ implant.
proc deep_nwell {rectangles outline} {
    frame 0 1
    foreach r $rectangles {rect dnwell {*}$r}
    set outer [moved $outline 0.4]
    set inner [moved $outline -1.03]
    set count [expr {[llength $outline] / 2}]
    for {set i 0} {$i < $count} {incr i} {
        set j [expr {($i + 1) % $count}]
        set xs [list [lindex $outer [expr {2 * $i}]] [lindex $outer [expr {2 * $j}]] \
            [lindex $inner [expr {2 * $i}]] [lindex $inner [expr {2 * $j}]]]
        set ys [list [lindex $outer [expr {2 * $i + 1}]] [lindex $outer [expr {2 * $j + 1}]] \
            [lindex $inner [expr {2 * $i + 1}]] [lindex $inner [expr {2 * $j + 1}]]]
        rect nwell [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
            [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]
    }
    outline_taps $outline 0.03 nsd nsc
    outline_taps $outline -1.35 psd psc
}

# The corners of an outline moved outward by offset, for a clockwise outline
proc moved {outline offset} {
    set count [expr {[llength $outline] / 2}]
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lassign [lrange $outline [expr {2 * (($i + $count - 1) % $count)}] end] xp yp
        lassign [lrange $outline [expr {2 * $i}] end] x y
        lassign [lrange $outline [expr {2 * (($i + 1) % $count)}] end] xn yn
        set nx [expr {($yp == $y ? 0 : ($y > $yp ? -1 : 1)) + ($yn == $y ? 0 : ($yn > $y ? -1 : 1))}]
        set ny [expr {($xp == $x ? 0 : ($x > $xp ? 1 : -1)) + ($xn == $x ? 0 : ($xn > $x ? 1 : -1))}]
        lappend result [expr {$x + $offset * $nx}] [expr {$y + $offset * $ny}]
    }
    return $result
}

# Tap lines along an outline, moved outward by offset
proc outline_taps {outline offset tap contact} {
    set points [moved $outline $offset]
    set count [expr {[llength $points] / 2}]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lrange $points [expr {2 * $i}] end] x1 y1
        lassign [lrange $points [expr {2 * (($i + 1) % $count)}] end] x2 y2
        tapline $tap $contact $x1 $y1 $x2 $y2
    }
}

proc pin {name layer x y} {
    box values [internal $x] [internal $y] [internal $x] [internal $y]
    label $name c $layer
    port make
}

proc device_cell_resistor {l} {
    global drawn
    set name [string map {. p} replica_res_high_po_$l]
    if {![info exists drawn($name)]} {
        load $name
        sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
            [list w 0.35 l $l guard 0]]
        select top cell
        set drawn($name) [lrange [box values] 0 1]
        load replica
    }
    return $name
}

proc device_cell_capacitor {w} {
    global drawn
    set name [string map {. p} replica_cap_mim_$w]
    if {![info exists drawn($name)]} {
        load $name
        sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
            [list w $w l $w]]
        select top cell
        set drawn($name) [lrange [box values] 0 1]
        load replica
    }
    return $name
}

# Schematic sizes
# Every size is read from the cell's netlist by instance name, so that the drawing follows a resized device.
proc read_sizes {file} {
    global sizes
    set handle [open $file]
    set text [string map {"\n+" " "} [read $handle]]
    close $handle
    foreach card [split $text "\n"] {
        set card [lindex [split $card "\$"] 0]
        if {![regexp -nocase {^x(\S+)} $card -> name]} continue
        set values [dict create model [lindex [regexp -inline {sky130_fd_pr__\w+} $card] 0]]
        foreach {-> key value} [regexp -all -inline {(\w+)=([0-9.eE+-]+)(?=\s|$)} $card] {
            dict set values [string tolower $key] $value
        }
        set sizes([string tolower $name]) $values
    }
}

proc size {name key} {
    set value [dict get $::sizes($name) $key]
    return [expr {double($value)}]
}

proc model {name} {dict get $::sizes($name) model}
