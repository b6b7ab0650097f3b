# Level-shifter pair layout

# The REF shifter's mirror row, buffer and risers sit left of x = 0 and the FB shifter's right of it, drawn once
# and mirrored. The input row repeats one finger and its wires every 1.4 um, so every finger has the same
# neighbours. Lengths are in um.

set output build/layout/shifter_pair.gds
units internal
snap internal

proc internal {value} {return [expr {round($value * 200.0)}]}

proc rect {layer x1 y1 x2 y2} {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    paint $layer
}

proc mirrored {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

# Via2 of 0.28 um with its metal 2 and metal 3 pads
proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.17}] [expr {$x + 0.165}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Guard ring along four centre lines, tap 0.17 um wide under 0.4 um of metal 1
proc ring {tap contact x1 y1 x2 y2} {
    set h 0.085
    foreach {layer half} [list $tap $h locali $h metal1 0.2] {
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y2 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x2 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    }
    foreach layer [list $contact mcon] {
        rect $layer [expr {$x1 + 0.35}] [expr {$y1 - $h}] [expr {$x2 - 0.35}] [expr {$y1 + $h}]
        rect $layer [expr {$x1 + 0.35}] [expr {$y2 - $h}] [expr {$x2 - 0.35}] [expr {$y2 + $h}]
        rect $layer [expr {$x1 - $h}] [expr {$y1 + 0.35}] [expr {$x1 + $h}] [expr {$y2 - 0.35}]
        rect $layer [expr {$x2 - $h}] [expr {$y1 + 0.35}] [expr {$x2 + $h}] [expr {$y2 - 0.35}]
    }
}

# Draw one kit device into a cell of its own
proc device {cell generator parameters} {
    load $cell
    sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $parameters]
}

# Place a device cell with its drawing origin at x y
proc place {cell x y} {
    load $cell
    select top cell
    lassign [box values] llx lly
    load shifter_pair
    box values [expr {[internal $x] + $llx}] [expr {[internal $y] + $lly}] \
        [expr {[internal $x] + $llx}] [expr {[internal $y] + $lly}]
    getcell $cell
}

# Devices
device shifter_pair_input sky130_fd_pr__nfet_01v8_lvt {w 4 l 0.5 nf 1 guard 0 topc 1 botc 0}
device shifter_pair_mirror sky130_fd_pr__pfet_01v8_lvt {w 0.5 l 0.35 nf 1 guard 0 topc 1 botc 0}
device shifter_pair_buffer_p1 sky130_fd_pr__pfet_01v8 {w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0}
device shifter_pair_buffer_p2 sky130_fd_pr__pfet_01v8 {w 2 l 0.15 nf 1 guard 0 topc 1 botc 0}
device shifter_pair_buffer_n1 sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 nf 1 guard 0 topc 0 botc 1}
device shifter_pair_buffer_n2 sky130_fd_pr__nfet_01v8 {w 1 l 0.15 nf 1 guard 0 topc 0 botc 1}

load shifter_pair

# Tracks
array set track {
    CKL 3.3 CKL_N 4.0 MUX_N 4.7 MUX 5.4
    REF_SHIFTED 7.0 REF_MIRROR 7.8 FB_MIRROR 9.4 FB_SHIFTED 10.2
}
set shields {6.2 8.6 11.0}
set gate_top 5.585
set drain_top [expr {$track(FB_SHIFTED) + 0.185}]
set riser_bottom [expr {$track(REF_SHIFTED) - 0.185}]
set shifted_jog [expr {[lindex $shields end] + 0.8}]
set mirror_jog [expr {$shifted_jog + 0.7}]
set edge 7.9
set strap_x 7.475

# Input row
# Finger order A B C D D C B A, A and B for REF, C and D for FB. Every finger has its drain on its right, so each
# drain faces the next finger's source, and a grounded metal 2 shield runs between each drain wire and the next
# gate wire. Each finger then sees the same neighbours whichever net it serves.
set fingers {
    -5.11 CKL REF_MIRROR -3.71 CKL_N REF_SHIFTED -2.31 MUX FB_MIRROR -0.91 MUX_N FB_SHIFTED
    0.49 MUX_N FB_SHIFTED 1.89 MUX FB_MIRROR 3.29 CKL_N REF_SHIFTED 4.69 CKL REF_MIRROR
}
foreach {x gate drain} $fingers {
    place shifter_pair_input $x 0
    set drain_x [expr {$x + 0.42}]
    set source_x [expr {$x - 0.395}]

    # gate up to its track
    rect metal1 [expr {$x - 0.23}] 2.005 [expr {$x + 0.23}] 2.265
    rect via1 [expr {$x - 0.13}] 2.005 [expr {$x + 0.13}] 2.265
    rect metal2 [expr {$x - 0.13}] 1.975 [expr {$x + 0.13}] 2.295
    rect metal2 [expr {$x - 0.07}] 1.975 [expr {$x + 0.07}] $gate_top
    via2 $x $track($gate)

    # drain up to its track
    rect metal1 [expr {$drain_x - 0.13}] 1.525 [expr {$drain_x + 0.13}] 1.845
    rect via1 [expr {$drain_x - 0.13}] 1.555 [expr {$drain_x + 0.13}] 1.815
    rect metal2 [expr {$drain_x - 0.13}] 1.525 [expr {$drain_x + 0.13}] 1.845
    rect metal2 [expr {$drain_x - 0.07}] 1.525 [expr {$drain_x + 0.07}] $drain_top
    via2 $drain_x $track($drain)

    # source down to the ring
    rect metal1 [expr {$source_x - 0.115}] -2.38 [expr {$source_x + 0.115}] -2.155
}

# dummies, every terminal on the ring
foreach x {-6.51 6.09} {
    place shifter_pair_input $x 0
    rect metal1 [expr {$x - 0.51}] -2.38 [expr {$x - 0.28}] -2.155
    rect metal1 [expr {$x + 0.28}] -2.38 [expr {$x + 0.51}] -2.155
    rect metal1 [expr {$x - 0.23}] 2.235 [expr {$x + 0.23}] 2.43
}
ring psd psc -$strap_x -2.58 $strap_x 2.63

# shields, grounded on the ring
for {set k -4} {$k <= 4} {incr k} {
    set x [expr {1.4 * $k}]
    rect metal2 [expr {$x - 0.07}] 1.5 [expr {$x + 0.07}] $drain_top
    rect metal2 [expr {$x - 0.13}] 2.47 [expr {$x + 0.13}] 2.79
    rect via1 [expr {$x - 0.13}] 2.5 [expr {$x + 0.13}] 2.76
}

# Channel
# Every drain track has the same length, a VSS shield on one side and its own shifter's other track on the other,
# and is crossed by every drain wire. Each REF net so meets the same wiring as its FB twin, and no REF track runs
# beside an FB track. The mirror row's wires join the tracks outside the input row, so that the mirrored part of
# the cell couples evenly into the input row's wires.
proc track {y x1 x2} {rect metal3 $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]}
track $track(CKL) -$edge 5.3
track $track(CKL_N) -$edge 5.3
track $track(MUX_N) -5.3 $edge
track $track(MUX) -5.3 $edge
foreach name {REF_SHIFTED REF_MIRROR FB_MIRROR FB_SHIFTED} {
    track $track($name) -6.87 6.87
}
foreach y $shields {
    track $y [expr {-$strap_x - 0.165}] [expr {$strap_x + 0.165}]
    via2 -$strap_x $y
    via2 $strap_x $y
}

# Wilson mirrors
# Outer to inner on each side: dummy, diode, mirror, follower.
set y [expr {$mirror_jog + 1.6}]
set dummy_x -5.5
set diode_x -4.1
set mirror_x -2.7
set follow_x -1.3
foreach x [list $dummy_x $diode_x $mirror_x $follow_x] {
    place shifter_pair_mirror $x $y
    place shifter_pair_mirror [expr {-$x}] $y
}
set ring_bottom [expr {$y - 0.855}]
set ring_middle [expr {$y + 0.92}]

# supply terminals down to the ring, dummy gate up to it
foreach x [list [expr {$dummy_x - 0.32}] [expr {$dummy_x + 0.32}] [expr {$diode_x - 0.32}] [expr {$mirror_x - 0.32}]] {
    mirrored metal1 [expr {$x - 0.115}] [expr {$y - 0.655}] [expr {$x + 0.115}] [expr {$y - 0.43}]
}
mirrored metal1 [expr {$dummy_x - 0.155}] [expr {$y + 0.505}] [expr {$dummy_x + 0.155}] [expr {$y + 0.72}]

# diode gate to its drain, and the gate strap on to the follower's source
mirrored metal1 $diode_x $y [expr {$diode_x + 0.435}] [expr {$y + 0.505}]
mirrored metal1 [expr {$diode_x - 0.155}] [expr {$y + 0.275}] [expr {$follow_x - 0.3}] [expr {$y + 0.505}]
mirrored metal1 [expr {$follow_x - 0.45}] [expr {$y - 0.1}] [expr {$follow_x - 0.3}] [expr {$y + 0.505}]

# follower gate over to the mirror's drain
mirrored metal1 [expr {$follow_x - 0.16}] [expr {$y + 0.275}] [expr {$follow_x + 0.16}] [expr {$y + 0.565}]
mirrored via1 [expr {$follow_x - 0.13}] [expr {$y + 0.29}] [expr {$follow_x + 0.13}] [expr {$y + 0.55}]
mirrored metal2 [expr {$mirror_x + 0.18}] [expr {$y + 0.29}] [expr {$follow_x + 0.16}] [expr {$y + 0.55}]

# mirror drain down to its jog, out to its riser and down to the track
set x [expr {$mirror_x + 0.32}]
mirrored metal1 [expr {$x - 0.13}] [expr {$y - 0.34}] [expr {$x + 0.13}] [expr {$y - 0.02}]
mirrored via1 [expr {$x - 0.13}] [expr {$y - 0.31}] [expr {$x + 0.13}] [expr {$y - 0.05}]
mirrored metal2 [expr {$x - 0.13}] [expr {$y - 0.34}] [expr {$x + 0.13}] [expr {$y - 0.02}]
mirrored metal2 [expr {$x - 0.07}] [expr {$mirror_jog - 0.185}] [expr {$x + 0.07}] [expr {$y + 0.55}]
set riser -6.0
mirrored metal3 [expr {$riser - 0.165}] [expr {$mirror_jog - 0.17}] [expr {$x + 0.165}] [expr {$mirror_jog + 0.17}]
foreach at [list $x [expr {-$x}] $riser [expr {-$riser}]] {via2 $at $mirror_jog}
mirrored metal2 [expr {$riser - 0.07}] $riser_bottom [expr {$riser + 0.07}] [expr {$mirror_jog + 0.185}]
via2 $riser $track(REF_MIRROR)
via2 [expr {-$riser}] $track(FB_MIRROR)

# follower drain down to its jog, out to its riser, down to the track and up to the buffer
set x [expr {$follow_x + 0.32}]
mirrored metal1 [expr {$x - 0.13}] [expr {$y - 0.34}] [expr {$x + 0.13}] [expr {$y - 0.02}]
mirrored via1 [expr {$x - 0.13}] [expr {$y - 0.31}] [expr {$x + 0.13}] [expr {$y - 0.05}]
mirrored metal2 [expr {$x - 0.13}] [expr {$y - 0.34}] [expr {$x + 0.13}] [expr {$y - 0.02}]
mirrored metal2 [expr {$x - 0.07}] [expr {$shifted_jog - 0.185}] [expr {$x + 0.07}] [expr {$y - 0.02}]
set riser -6.7
set buffer_input [expr {$y + 4.79}]
mirrored metal3 [expr {$riser - 0.165}] [expr {$shifted_jog - 0.17}] [expr {$x + 0.165}] [expr {$shifted_jog + 0.17}]
foreach at [list $x [expr {-$x}] $riser [expr {-$riser}]] {via2 $at $shifted_jog}
mirrored metal2 [expr {$riser - 0.07}] $riser_bottom [expr {$riser + 0.07}] [expr {$buffer_input + 0.13}]
via2 $riser $track(REF_SHIFTED)
via2 [expr {-$riser}] $track(FB_SHIFTED)

# Output buffers
# The first inverter sits outside the second. Gate vias sit over the source side, clear of the drain wire.
set first_x -4.3
set second_x -2.6
set p_gate [expr {$y + 3.715}]
set n_gate [expr {$y + 5.585}]
foreach {cell x dy} [list shifter_pair_buffer_p1 $first_x 3.32 shifter_pair_buffer_p2 $second_x 2.53 \
        shifter_pair_buffer_n1 $first_x 5.96 shifter_pair_buffer_n2 $second_x 6.25] {
    place $cell $x [expr {$y + $dy}]
    place $cell [expr {-$x}] [expr {$y + $dy}]
}
foreach b [list $first_x $second_x] {
    # gates
    mirrored metal1 [expr {$b - 0.66}] [expr {$p_gate - 0.16}] [expr {$b + 0.145}] [expr {$p_gate + 0.16}]
    mirrored via1 [expr {$b - 0.63}] [expr {$p_gate - 0.13}] [expr {$b - 0.37}] [expr {$p_gate + 0.13}]
    mirrored metal1 [expr {$b - 0.66}] [expr {$n_gate - 0.16}] [expr {$b + 0.145}] [expr {$n_gate + 0.16}]
    mirrored via1 [expr {$b - 0.63}] [expr {$n_gate - 0.13}] [expr {$b - 0.37}] [expr {$n_gate + 0.13}]
    mirrored metal2 [expr {$b - 0.64}] [expr {$p_gate - 0.16}] [expr {$b - 0.36}] [expr {$n_gate + 0.16}]

    # drains
    mirrored metal1 [expr {$b + 0.09}] [expr {$y + 3.03}] [expr {$b + 0.35}] [expr {$y + 3.35}]
    mirrored via1 [expr {$b + 0.09}] [expr {$y + 3.06}] [expr {$b + 0.35}] [expr {$y + 3.32}]
    mirrored metal1 [expr {$b + 0.09}] [expr {$y + 5.905}] [expr {$b + 0.35}] [expr {$y + 6.225}]
    mirrored via1 [expr {$b + 0.09}] [expr {$y + 5.935}] [expr {$b + 0.35}] [expr {$y + 6.195}]
    mirrored metal2 [expr {$b + 0.08}] [expr {$y + 3.03}] [expr {$b + 0.36}] [expr {$y + 6.225}]
}

# sources to the rings
mirrored metal1 [expr {$first_x - 0.335}] [expr {$y + 1.12}] [expr {$first_x - 0.105}] [expr {$y + 2.93}]
mirrored metal1 [expr {$second_x - 0.335}] [expr {$y + 1.12}] [expr {$second_x - 0.105}] [expr {$y + 1.35}]
mirrored metal1 [expr {$first_x - 0.335}] [expr {$y + 6.325}] [expr {$first_x - 0.105}] [expr {$y + 7.135}]
mirrored metal1 [expr {$second_x - 0.335}] [expr {$y + 6.905}] [expr {$second_x - 0.105}] [expr {$y + 7.135}]

# first inverter's output to the second's gate, and the shifted node in to the first
mirrored metal2 [expr {$first_x + 0.08}] [expr {$buffer_input - 0.13}] [expr {$second_x - 0.36}] [expr {$buffer_input + 0.13}]
mirrored metal2 [expr {$riser - 0.07}] [expr {$buffer_input - 0.13}] [expr {$first_x - 0.36}] [expr {$buffer_input + 0.13}]

# Wells and rings
set ring_top [expr {$y + 4.23}]
set ring_low [expr {$y + 5.085}]
set ring_high [expr {$y + 7.335}]
ring nsd nsc -6.39 $ring_bottom 6.39 $ring_middle
ring nsd nsc -6.39 $ring_middle 6.39 $ring_top
rect nwell -6.655 [expr {$ring_bottom - 0.265}] 6.655 [expr {$ring_top + 0.265}]
ring psd psc -$strap_x $ring_low $strap_x $ring_high

# VSS straps join the bottom and top rings
foreach x [list -$strap_x $strap_x] {
    rect metal2 [expr {$x - 0.15}] -2.78 [expr {$x + 0.15}] [expr {$ring_high + 0.2}]
    foreach via_y [list -2.0 0 2.0 [expr {$ring_low + 0.5}] [expr {$ring_high - 0.6}]] {
        rect via1 [expr {$x - 0.13}] [expr {$via_y - 0.13}] [expr {$x + 0.13}] [expr {$via_y + 0.13}]
    }
}

# Ports
proc pin {name layer x y} {
    box values [internal $x] [internal $y] [internal $x] [internal $y]
    label $name c $layer
    port make
}
pin CKL metal3 [expr {0.2 - $edge}] $track(CKL)
pin CKL_N metal3 [expr {0.2 - $edge}] $track(CKL_N)
pin MUX metal3 [expr {$edge - 0.2}] $track(MUX)
pin MUX_N metal3 [expr {$edge - 0.2}] $track(MUX_N)
pin REF metal2 [expr {$second_x + 0.22}] [expr {$y + 4.2}]
pin FB metal2 [expr {-$second_x - 0.22}] [expr {$y + 4.2}]
pin VDDA metal1 -6.24 $ring_middle
pin VSS metal1 [expr {0.15 - $strap_x}] -2.58

# Write
file mkdir [file dirname $output]
select top cell
gds write $output
quit -noprompt
