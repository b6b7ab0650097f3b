# Replica layout

set output build/layout/replica.gds
units internal
snap internal
source [file join [file dirname [info script]] replica_draw.tcl]

load replica

# Floor plan
# One row per chain, its stages in order. Each pair of rows shares a band of the deep n-well for the discharge
# devices, and the bands join a spine of the same well that holds the tap mux and the other PWR devices. Lengths
# are in um.
set pair_pitch 54.0
set band_half 7.5
set stage_pitch 9.2
set chain_right [expr {3 * $stage_pitch}]
set channel_left [expr {$chain_right + 1.4}]
set channel_pitch 1.2
set spine_left 54.5
set spine_width 22.6
set spine_right [expr {$spine_left + $spine_width}]
set spine_top [expr {2 * $pair_pitch + $band_half}]
set band_left -2.0

# Stage
# Local y runs from the band's centre line out through the VSS strip to the VDDL strip. Local x starts at the
# stage's left edge. The stage's vertical wires are metal 3: DYN, IN, OUT and, for the first stages, the VSS source.
array set stage_x {dyn 0.5 source 1.6 in 3.0 out 4.0 strap 0.3 discharge 0.93 output_n 1.0 reset 7.2
    output_p 1.2 precharge 4.45}
array set stage_y {kill 10.0 output_n 13.0 reset 11.0 vss 18.0 ev 19.0 gate_p 19.6 jog 25.0
    vddl 26.6 nwell 18.6 top 27.0}

proc track_y {j} {expr {12.0 + $j}}

# The discharge hangs from the band's PWR guard ring. Its upper gate contacts sit 0.55 um inside the ring's centre
# line, just clear of the ring's p+ implant, so that a wider device grows toward the band's centre line and the
# mirrored row's device rather than into the ring.
set discharge_top [expr {$band_half - 1.35 - 0.55}]

proc discharge_y {wf} {
    set wf [expr {round($wf * 100) / 100.0}]
    expr {$::discharge_top - 0.275 - $wf / 2.0}
}

proc stage {xs j wn nfn wpre nfpre wpo nfp wno nfno} {
    global stage_x stage_y

    # discharge in the band, PWR strap on its left
    set wf [expr {double($wn) / $nfn}]
    set x0 [expr {$xs + $stage_x(discharge)}]
    set cy [discharge_y $wf]
    set d [mos [model discharge] $wf 1.0 $nfn [expr {$x0 + $nfn * 1.29 / 2.0}] $cy]
    gate_bar $d up [expr {$xs + $stage_x(in) + 0.16}]
    set top [dict get $d up]
    via12 [expr {$xs + $stage_x(in)}] $top
    set xd [lindex [dict get $d cols] 1]
    set dyn_y [expr {$cy + $wf / 4.0}]
    set source_y [expr {$cy - $wf / 4.0}]
    if {$nfn == 1} {
        via1 $xd $dyn_y v
        via1 $x0 $source_y v
    } else {
        bars $d 0 $source_y
        bars $d 1 $dyn_y
    }
    hwire metal2 $dyn_y [expr {$xs + $stage_x(dyn)}] $xd
    via2 [expr {$xs + $stage_x(dyn)}] $dyn_y
    if {$j == 0} {
        set x [expr {$xs + $stage_x(source)}]
        hwire metal2 $source_y $x0 $x
        via2 $x $source_y
        vwire metal3 $x $source_y $stage_y(vss)
        via12 $x $stage_y(vss)
    } else {
        vwire metal2 $x0 0 $source_y
    }

    # output inverter's NMOS and the output reset in the VSS strip
    set wf [expr {double($wno) / $nfno}]
    set n [mos [model output_n] $wf 0.15 $nfno [expr {$xs + $stage_x(output_n) + $nfno * 0.24}] \
        $stage_y(output_n)]
    # The DYN wire joins the two rows of gate contacts, which alternate between the ends of the fingers.
    foreach side {down up} {
        gate_bar $n $side [expr {$xs + $stage_x(dyn) - 0.16}]
        via12 [expr {$xs + $stage_x(dyn)}] [dict get $n $side]
    }
    set out_y [expr {$stage_y(output_n) - $wf / 4.0}]
    set vss_y [expr {$stage_y(output_n) + $wf / 4.0}]
    bars $n 1 $out_y
    bars $n 0 $vss_y
    set r [mos [model reset] [size reset w] [size reset l] 1 [expr {$xs + $stage_x(reset)}] \
        $stage_y(reset)]
    gate_bar $r down
    lassign [dict get $r cols] reset_out reset_vss
    via1 $reset_out $stage_y(reset) v
    hwire metal2 $out_y [lindex [dict get $n cols] 1] $reset_out
    via1 $reset_vss $stage_y(reset) v
    via2 $reset_vss $stage_y(reset)
    vwire metal3 $reset_vss $stage_y(reset) $vss_y
    via2 $reset_vss $vss_y
    hwire metal2 $vss_y [lindex [dict get $n cols] 0] $reset_vss
    vwire metal2 $reset_vss $vss_y $stage_y(vss) 0.26
    via1 $reset_vss $stage_y(vss) v

    # KILL to the reset gate
    set x [expr {$xs + $stage_x(reset)}]
    via1 $x [dict get $r down] h
    vwire metal2 $x $stage_y(kill) [dict get $r down] 0.26

    # OUT up from the NMOS drains to its track and the PMOS drains
    set x [expr {$xs + $stage_x(out)}]
    via2 $x $out_y
    via2 $x [track_y $j]

    # output PMOS and precharge in the VDDL strip
    set wf [expr {double($wpo) / $nfp}]
    set cy [expr {$stage_y(gate_p) + 0.435 + $wf / 2.0}]
    set p [mos [model output_p] $wf 0.35 $nfp [expr {$xs + $stage_x(output_p) + $nfp * 0.32}] $cy]
    gate_bar $p down [expr {$xs + $stage_x(dyn) - 0.16}]
    via12 [expr {$xs + $stage_x(dyn)}] [dict get $p down]
    set drain_y [expr {$cy - $wf / 4.0}]
    bars $p 1 $drain_y [expr {$x + 0.1}]
    via2 $x $drain_y
    vwire metal3 $x $out_y $drain_y
    set supply_y [expr {$cy + $wf / 4.0}]
    bars $p 0 $supply_y
    set x [lindex [dict get $p cols] 2]
    vwire metal2 $x $supply_y $stage_y(vddl) 0.26
    via1 $x $stage_y(vddl) v

    set wf [expr {double($wpre) / $nfpre}]
    set cy [expr {$stage_y(gate_p) + 0.435 + $wf / 2.0}]
    set p [mos [model precharge] $wf 0.35 $nfpre \
        [expr {$xs + $stage_x(precharge) + $nfpre * 0.32}] $cy]
    gate_bar $p down
    set x [expr {[dict get $p x2] - 0.16}]
    via1 $x [dict get $p down] h
    vwire metal2 $x $stage_y(ev) [dict get $p down] 0.26
    set drain_y [expr {$cy - $wf / 4.0}]
    bars $p 1 $drain_y
    set x [lindex [dict get $p cols] 1]
    via2 $x $drain_y
    vwire metal3 $x $drain_y $stage_y(jog)
    hwire metal3 $stage_y(jog) [expr {$xs + $stage_x(dyn)}] $x 0.3
    set supply_y [expr {$cy + $wf / 4.0}]
    bars $p 0 $supply_y
    set x [lindex [dict get $p cols] end]
    vwire metal2 $x $supply_y $stage_y(vddl) 0.26
    via1 $x $stage_y(vddl) v

    # DYN from the discharge drain to the jog, IN from the previous output or EV down to the discharge gate
    vwire metal3 [expr {$xs + $stage_x(dyn)}] $dyn_y $stage_y(jog)
    set x [expr {$xs + $stage_x(in)}]
    set y [expr {$j == 0 ? $stage_y(ev) : [track_y [expr {$j - 1}]]}]
    vwire metal3 $x $top $y
    via2 $x $y
}

# Sizes
read_sizes cells/replica.spice
foreach name {clock_slope_c ramp_cap width_cap} {
    if {[size $name w] != [size $name l]} {error "$name is drawn square"}
}
foreach {name l} {discharge 1 output_n 0.15 output_p 0.35 precharge 0.35} {
    if {[size $name l] != $l} {error "the stage's $name is drawn for L = $l um"}
}

# Facing discharge devices
# Stages k and k + 1 face each other across a band. Their lower gate contacts need 0.54 um between centres, a
# 0.33 um poly pad each and 0.21 um of poly spacing.
for {set k 0} {$k < 16} {incr k 2} {
    set low 0.0
    foreach stage [list $k [expr {$k + 1}]] {
        set wf [expr {[size stage$stage wn] / [size stage$stage nfn]}]
        set low [expr {$low + [discharge_y $wf] - round($wf * 100) / 200.0 - 0.275}]
    }
    if {[internal $low] < [internal 0.54]} {
        error "the discharge devices of stages $k and [expr {$k + 1}] meet across their band"
    }
}

# Channel beside the chains
set x $channel_left
foreach net {VSS_L VDDL_L EV_L KILL_L TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13
        TAP14 TAP15} {
    line_at $net $x
    set x [expr {$x + $channel_pitch}]
}

# Spine lines
set spine_x {FOOT 2.0 TRIM0_N 7.0 TRIM0 7.8 TRIM1_N 11.0 TRIM1 11.8 TRIM2_N 15.0 TRIM2 15.8 TRIM3_N 19.0 TRIM3 19.8
    MUX_SPINE 20.6}
foreach {net x} $spine_x {line_at $net [expr {$spine_left + $x}]}
foreach {level x} {1 8.6 2 12.6 3 16.6} {
    for {set i 0} {$i < 16 >> $level} {incr i} {line_at TREE${level}_$i [expr {$spine_left + $x}]}
}

# Channel beside the spine
set x [expr {$spine_right + 1.6}]
# NBIAS sits between two supplies: beside REF it took 16 fF from it and dropped from 0.64 to 0.31 V at each REF edge.
# MUX sits between two supplies too: beside MUX_N it took 16 fF from a node that moves the other way.
foreach net {REF VSS NBIAS VDDA MUX VDDL CKL BCLK EVB CKL_N EV LAUNCH_N MUX_N KILL} {
    line_at $net $x
    set x [expr {$x + 0.8}]
}
set right_channel_end $x

# Kill path lines, 1 um apart to keep the ramp and width nodes light
set x [expr {$spine_left + 14.5}]
foreach net {REFB RAMP_TAIL RAMP SENSE WIDTH_TAIL WIDTH PULSE_STACK KILL_B} {
    line_at $net $x
    set x [expr {$x + 1.0}]
}

# Chains
# Chain c runs in row c from the top. Rows 0, 2 and 4 sit above their band, rows 1, 3 and 5 below it, mirrored.
for {set c 0} {$c < 6} {incr c} {
    set pair [expr {2 - $c / 2}]
    frame [expr {$pair * $pair_pitch}] [expr {$c % 2 == 0 ? 1 : -1}]
    for {set j 0} {$c + 6 * $j < 16} {incr j} {
        set k [expr {$c + 6 * $j}]
        set xs [expr {$j * $stage_pitch}]
        set values {}
        foreach key {wn nfn wpre nfpre wpo nfp wno nfno} {lappend values [size stage$k $key]}
        stage $xs $j {*}$values
        stub TAP$k [expr {$xs + $stage_x(out)}] [track_y $j]
    }

    # rails, strips and tracks
    tapline psd psc -0.5 $stage_y(vss) [expr {$chain_right - 0.3}] $stage_y(vss)
    tapline nsd nsc -0.5 $stage_y(vddl) [expr {$chain_right - 0.3}] $stage_y(vddl)
    rect nwell -1.0 $stage_y(nwell) [expr {$chain_right + 0.3}] $stage_y(top)
    foreach {net y} [list VSS_L $stage_y(vss) VDDL_L $stage_y(vddl)] {
        hwire metal1 $y [expr {$chain_right - 0.3}] $line($net) 0.4
        via12 $line($net) $y
        touch $net [absolute $y]
    }
    stub EV_L $stage_x(in) $stage_y(ev)
    stub KILL_L $stage_x(reset) $stage_y(kill)
}

# Bands
# The PWR strap beside each discharge device keeps its p-well joined to the guard ring.
for {set pair 0} {$pair < 3} {incr pair} {
    frame [expr {$pair * $pair_pitch}] 1
    set columns [expr {$pair == 0 ? 2 : 3}]
    for {set j 0} {$j < $columns} {incr j} {
        set x [expr {$j * $stage_pitch + $stage_x(strap)}]
        tapline psd psc $x [expr {1.35 - $band_half}] $x [expr {$band_half - 1.35}]
    }
    stub FOOT [expr {$stage_pitch + $stage_x(discharge)}] 0
}
frame 0 1

# Tap mux
# Tap k sits in slot k of the spine with its first select device beside it. Each later select device sits halfway
# between the two it joins, and each level has its own column of TRIM lines and tree lines.
set slot_top [expr {$spine_top - 4.6}]
proc slot_y {s} {expr {$::slot_top - 6.0 * $s}}
proc select_y {level i} {expr {[slot_y [expr {$i << $level}]] - 1.0 - 3.0 * ((1 << $level) - 1)}}
array set select_x {0 5.71 1 9.83 2 13.83 3 17.83}

proc select_device {level i} {
    global spine_left select_x
    set y [select_y $level $i]
    set xs [expr {$spine_left + $select_x($level)}]
    set t [mos [model select${level}_$i] [size select${level}_$i w] [size select${level}_$i l] 1 \
        [expr {$xs + 0.22}] $y]
    lassign [dict get $t cols] xs xd
    via1 $xs $y v
    via1 $xd $y v
    if {$level > 0} {stub TREE${level}_$i $xs $y}
    stub [expr {$level < 3 ? "TREE[expr {$level + 1}]_[expr {$i / 2}]" : "MUX_SPINE"}] $xd $y
    gate_bar $t up
    set x [expr {$xs + 0.22}]
    via1 $x [dict get $t up] h
    stub TRIM$level[expr {$i % 2 == 0 ? "_N" : ""}] $x [dict get $t up]
}

for {set s 0} {$s < 16} {incr s} {
    set cy [slot_y $s]
    set x [expr {$spine_left + 4.19}]
    set t [mos [model tap$s] [expr {[size tap$s w] / 3}] [size tap$s l] 3 $x $cy]
    bars $t 0 [expr {$cy + 1.0}] $line(FOOT)
    via2 $line(FOOT) [expr {$cy + 1.0}]
    touch FOOT [expr {$cy + 1.0}]
    bars $t 1 [expr {$cy - 1.0}] [expr {$spine_left + $select_x(0)}]
    gate_bar $t up
    via12 $x [dict get $t up]
    pad metal3 $x [dict get $t up] 0.5 0.5
    via3 $x [dict get $t up]
    jumper TAP$s $x [dict get $t up]
    select_device 0 $s
}
for {set level 1} {$level < 4} {incr level} {
    for {set i 0} {$i < 16 >> $level} {incr i} {select_device $level $i}
}

# Other PWR devices
# They sit below the taps in the tap column, each on its own rows of stubs to the channel beside the spine.
set y [expr {[slot_y 15] - 3.0}]
foreach {name nets} {
    foot {EV VSS FOOT}
    foot_clamp {EVB VSS FOOT}
    keeper_low {EVB VSS EV}
    latch_n {EV VSS EVB}
    launch_invert_n {BCLK VSS LAUNCH_N}
    clock_invert_n {CKL VSS CKL_N}
    mux_invert_n {MUX VSS MUX_N}
} {
    set w [size $name w]
    set l [size $name l]
    set nf [expr {int([size $name nf])}]
    set wf [expr {$w / $nf}]
    set cy [expr {$y - $wf / 2.0 - 0.6}]
    set x [expr {$spine_left + 3.23 + $nf * ($l + 0.29) / 2.0}]
    lassign [column_device [model $name] $w $l $nf $x $cy $nets 1] low
    set y [expr {$low - 0.8}]
}
set spine_bottom [expr {$y - 1.4}]

# Spine straps
foreach x {2.6 9.2 13.2 17.2} {
    set x [expr {$spine_left + $x}]
    tapline psd psc $x [expr {$spine_bottom + 1.35}] $x [expr {$spine_top - 1.35}]
}

# Deep n-well, its VDDA ring and its PWR guard ring
set bands {}
set outline [list $band_left $spine_top $spine_right $spine_top $spine_right $spine_bottom $spine_left $spine_bottom]
for {set pair 0} {$pair < 3} {incr pair} {
    set y [expr {$pair * $pair_pitch}]
    lappend bands [list $band_left [expr {$y - $band_half}] $spine_right [expr {$y + $band_half}]]
    if {$pair < 2} {
        lappend outline $spine_left [expr {$y - $band_half}] $band_left [expr {$y - $band_half}] \
            $band_left [expr {$y + $band_half}] $spine_left [expr {$y + $band_half}]
    } else {
        lappend outline $spine_left [expr {$y - $band_half}] $band_left [expr {$y - $band_half}]
    }
}
deep_nwell [concat $bands [list [list $spine_left $spine_bottom $spine_right $spine_top]]] $outline

# PMOS column beside the spine's channel, VDDL devices in one n-well beside its n-tap strip
set strap_x [expr {$right_channel_end + 0.6}]
set left_column [expr {$strap_x + 0.73}]
set y [slot_y 6]
set group_top $y
set column_right $left_column
foreach {name nets} {
    launch_invert_p {BCLK VDDL LAUNCH_N}
    launch {LAUNCH_N VDDL EV}
    latch_p {EV VDDL EVB}
    mux_precharge {EV VDDL MUX}
    clock_invert_p {CKL VDDL CKL_N}
    mux_invert_p {MUX VDDL MUX_N}
} {
    set w [size $name w]
    set l [size $name l]
    set nf [expr {int([size $name nf])}]
    set cy [expr {$y - $w / $nf / 2.0 - 0.8}]
    set half [expr {$nf * ($l + 0.29) / 2.0}]
    lassign [column_device [model $name] $w $l $nf [expr {$left_column + $half}] $cy $nets] low
    set column_right [expr {max($column_right, $left_column + 2 * $half)}]
    set y [expr {$low - 0.8}]
}
tapline nsd nsc $strap_x [expr {$group_top + 0.4}] $strap_x [expr {$y + 0.3}]
via1 $strap_x [expr {$group_top + 0.4}] v
stub VDDL $strap_x [expr {$group_top + 0.4}]
rect nwell [expr {$strap_x - 0.5}] [expr {$y - 0.2}] [expr {$column_right + 0.7}] [expr {$group_top + 0.9}]

# Kill path
# Below the spine, one device to a row in signal order, NMOS and then PMOS left of the kill path's own lines, so
# that the ramp and width nodes stay short. The EV pull-down leads.
set n_strap [expr {$spine_left + 5.4}]
set p_strap [expr {$spine_left + 9.6}]
set y [expr {$spine_bottom - 6.5}]
set block_top $y
set block_right [expr {$p_strap + 0.73}]
foreach {name nets} {
    evaluate_kill {KILL VSS EV}
    ref_invert_p {REF VDDA REFB}
    ref_invert_n {REF VSS REFB}
    ramp_reset {REFB VDDA RAMP}
    ramp_switch {REFB RAMP_TAIL RAMP}
    ramp_source {NBIAS VSS RAMP_TAIL}
    sense_p {RAMP VDDA SENSE}
    sense_n {RAMP VSS SENSE}
    width_reset {SENSE VDDA WIDTH}
    width_switch {SENSE WIDTH_TAIL WIDTH}
    width_source {NBIAS VSS WIDTH_TAIL}
    pulse_sense_p {SENSE VDDA KILL_B}
    pulse_width_p {WIDTH VDDA KILL_B}
    pulse_sense_n {SENSE PULSE_STACK KILL_B}
    pulse_width_n {WIDTH VSS PULSE_STACK}
    kill_drive_p {KILL_B VDDA KILL}
    kill_drive_n {KILL_B VSS KILL}
} {
    set w [size $name w]
    set l [size $name l]
    set pmos [string match *pfet* [model $name]]
    set cy [expr {$y - $w / 2.0 - ($pmos ? 0.8 : 0.7)}]
    set half [expr {($l + 0.29) / 2.0}]
    set x [expr {($pmos ? $p_strap : $n_strap) + 0.63 + ($pmos ? 0.1 : 0) + $half}]
    lassign [column_device [model $name] $w $l 1 $x $cy $nets] low
    if {$pmos} {set block_right [expr {max($block_right, $x + $half + 0.145)}]}
    set row($name) $cy
    set y [expr {$low - 0.8}]
}
tapline psd psc $n_strap $block_top $n_strap [expr {$y + 0.4}]
via1 $n_strap $block_top v
stub VSS $n_strap $block_top
tapline nsd nsc $p_strap [expr {$block_top + 0.8}] $p_strap [expr {$y + 0.3}]
via1 $p_strap [expr {$block_top + 0.8}] v
stub VDDA $p_strap [expr {$block_top + 0.8}]
rect nwell [expr {$p_strap - 0.5}] [expr {$y - 0.2}] [expr {$block_right + 0.6}] [expr {$block_top + 1.3}]

# Ramp and width capacitors left of their rows, the top plate up and over the bottom plate's tab to its line, the
# tab down and over to VSS
set x [expr {$spine_left + 0.3}]
foreach {w net y} [list [size ramp_cap w] RAMP $row(ramp_switch) [size width_cap w] WIDTH $row(width_switch)] {
    place_cell [device_cell_capacitor $w] $x $y
    set above [expr {$y + $w / 2.0 + 1.0}]
    vwire metal4 [expr {$x - 0.73}] $y $above 0.4
    jumper $net [expr {$x - 0.73}] $above
    set tab [expr {$x + $w / 2.0 + 0.67}]
    set below [expr {$y - $w / 2.0 - 1.3}]
    vwire metal4 $tab $y $below 0.4
    jumper VSS $tab $below
}

# Clock slope resistor, BCLK on its upper head
if {[size clock_slope_r w] != 0.35} {error "the clock slope resistor is drawn 0.35 um wide"}
set length [size clock_slope_r l]
set head [expr {($length - 0.16) / 2.0 + 1.48}]
set x [expr {$column_right + 3.0}]
set y 30.0
place_cell [device_cell_resistor $length] $x $y
via1 $x [expr {$y + $head}] v
stub BCLK $x [expr {$y + $head}]
via1 $x [expr {$y - $head}] v
stub CKL $x [expr {$y - $head}]

# Clock slope capacitor, its bottom plate's tab down and over to VSS
set w [size clock_slope_c w]
set x [expr {$column_right + 12.0}]
place_cell [device_cell_capacitor $w] $x 0
jumper CKL [expr {$x - 0.73}] 0
set tab [expr {$x + $w / 2.0 + 0.67}]
set below [expr {-$w / 2.0 - 1.3}]
vwire metal4 $tab 0 $below 0.4
jumper VSS $tab $below

# Buses over the spine, and the VDDA ring and the spine's MUX line to their channel lines
foreach {net s} {EV 10 KILL 11 VDDL 12 VSS 13} {
    set y [expr {[slot_y $s] - 2.8}]
    via3 $line(${net}_L) $y
    touch ${net}_L $y
    jumper $net $line(${net}_L) $y
}
set y [expr {[slot_y 14] - 2.8}]
set x [expr {$spine_right + 0.03}]
via12 $x $y
pad metal3 $x $y 0.5 0.5
via3 $x $y
jumper VDDA $x $y
set y [expr {([select_y 3 0] + [select_y 3 1]) / 2.0}]
via3 $line(MUX_SPINE) $y
touch MUX_SPINE $y
jumper MUX $line(MUX_SPINE) $y

# Ports
# Each port is labelled at the top of its own line, so that no line runs further than its devices need.
draw_lines
foreach net {VDDA VSS VDDL BCLK CKL CKL_N MUX MUX_N REF KILL NBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM0_N TRIM1_N TRIM2_N
        TRIM3_N} {
    pin $net metal3 $line($net) [lindex $reach($net) 1]
}
pin PWR metal1 [expr {$spine_left + 10.0}] [expr {$spine_top - 1.35}]

# Write
file mkdir [file dirname $output]
select top cell
gds write $output
quit -noprompt
