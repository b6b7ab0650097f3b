# Model bench: transistor runs at the corner, the fit, and the model's trim, lock and ramp

set here [file dirname [file normalize [info script]]]
source [file join $here loop_run.tcl]
source [file join $here trim.tcl]
source [file join $here trim_readings.tcl]
source [file join $here model_fit.tcl]
set root [file dirname $here]

set folder [looprun::environment SIGNOFF_DIR]
set corner [looprun::environment SIGNOFF_CORNER]
set corner_header [looprun::environment SIGNOFF_HEADER]
set process [looprun::environment SIGNOFF_PROCESS]
set corner_vdd [looprun::environment SIGNOFF_VDD]
set corner_temp [looprun::environment SIGNOFF_TEMP]
set corner_vddl [looprun::environment SIGNOFF_VDDL]
set trim_header [looprun::header_at $corner_header [file join $folder trim_header.spice] 27 1.8 0.55]

set grid_temps {0 27 70}
set grid_vddls {0.52 0.58}

# Run the detector and pump from timed edges: no skew, and +/-20 and +/-40 ns without and with the boost.
# A cycle with no skew settles the jump of ACQUIRE. Beside them a second pair charges the loop filter from
# 0 V with FB 40 ns late and the boost on for 23 cycles. Returns the deck and its cycles as skew, C1 and ACQUIRE.
proc detector_deck {folder header} {
    global root
    set cycles {{0 0.2 0} {0 0.2 0} {20 0.2 0} {-20 0.2 0} {40 0.2 0} {-40 0.2 0}}
    lappend cycles {0 0.2 1} {20 0.2 1} {40 0.2 1} {-20 0.2 1} {-40 0.2 1}
    while {[llength $cycles] < 24} {
        lappend cycles {0 0.2 0}
    }
    set vdd {{vdd}}
    foreach name {ref fb kill c1 acquire fb_ramp} {
        set points($name) {}
    }
    set k 0
    foreach cycle $cycles {
        lassign $cycle skew c1 acquiring
        set start [expr {200.0 * $k}]
        set ref_fall [expr {$start + 110.0}]
        set fb_fall [expr {$ref_fall + $skew}]
        lappend points(ref) "[expr {$start + 10}]n 0 [expr {$start + 11}]n $vdd ${ref_fall}n $vdd [expr {$ref_fall + 1}]n 0"
        lappend points(fb) "${fb_fall}n $vdd [expr {$fb_fall + 1}]n 0 [expr {$start + 190}]n 0 [expr {$start + 191}]n $vdd"
        lappend points(fb_ramp) "[expr {$ref_fall + 40}]n $vdd [expr {$ref_fall + 41}]n 0 [expr {$start + 190}]n 0 [expr {$start + 191}]n $vdd"
        lappend points(kill) "[expr {$start + 170}]n 0 [expr {$start + 171}]n $vdd [expr {$start + 180}]n $vdd [expr {$start + 181}]n 0"
        lappend points(c1) "[expr {$start + 2}]n $c1 [expr {$start + 195}]n $c1"
        set level [expr {$acquiring ? $vdd : 0}]
        lappend points(acquire) "[expr {$start + 2}]n $level [expr {$start + 195}]n $level"
        incr k
    }
    set deck [list "* globodybias model detector" \
        ".include \"$header\"" \
        ".include \"[looprun::environment SIGNOFF_NETLIST]\"" \
        ".include \"$root/cells/globodybias.spice\"" \
        ".include \"$root/benches/model_detector.inc\"" \
        "vref ref_source 0 pwl(0 0 [join $points(ref)])" \
        "vfb fb_source 0 pwl(0 $vdd [join $points(fb)])" \
        "vref_ramp ref_ramp_source 0 pwl(0 0 [join $points(ref)])" \
        "vfb_ramp fb_ramp_source 0 pwl(0 $vdd [join $points(fb_ramp)])" \
        "vkill kill_source 0 pwl(0 0 [join $points(kill)])" \
        "vpump_force pump_out 0 pwl(0 0.2 [join $points(c1)])" \
        "vacquire_source acquire_source 0 pwl(0 0 [join $points(acquire)])" \
        ".options num_threads=1" \
        ".control" \
        "let cycles = $k" \
        "let stop_time = [expr {200 * $k}]n" \
        ".include \"$root/benches/model_detector_measure.inc\"" \
        ".endc" ".end"]
    set path [file join $folder detector.sp]
    looprun::write_file $path "[join $deck \n]\n"
    return [list $path $cycles]
}

# Join the detector run's charges and widths to its cycles, as skew, C1 in mV and ACQUIRE before them.
proc detector_pulses {text cycles} {
    set lines {}
    foreach line [split $text "\n"] {
        if {[string match "model_pulse *" $line]} {
            set fields [lrange $line 1 end]
            set k [lindex $fields 0]
            if {[llength $fields] != 4 || ![string is integer -strict $k] || $k < 1 || $k >= [llength $cycles]} {
                error "model: garbled detector line: $line"
            }
            lassign [lindex $cycles $k] skew c1 acquiring
            lappend lines "model_pulse $k $skew [expr {1000 * $c1}] $acquiring [join [lrange $fields 1 end]]"
        }
    }
    return [modelfit::pulses [join $lines "\n"]]
}

# Expected lock of a code at a temperature and VDDL: the trim's line through its readings at 27 C and 0.55 V,
# 3 mV higher for each degree colder and 3.5 mV higher for each millivolt of VDDL lower.
proc expected_lock {code temp vddl} {
    global target step exact
    return [expr {$target + $step * ($code - $exact) + 0.003 * (27 - $temp) - 3.5 * ($vddl - 0.55)}]
}

# Run the model once and return its figures, with the ramp's lines as ramp.
proc run_model {folder args} {
    set command [list vvp -n [file join $folder model.vvp]]
    foreach {name value} $args {
        lappend command +$name=$value
    }
    if {[catch {exec {*}$command 2>@1} text]} {
        error "model: the run failed: $text"
    }
    set values [looprun::values $text]
    set ramp {}
    foreach line [split $text "\n"] {
        if {[string match "model_ramp *" $line]} {
            lappend ramp [lrange $line 1 end]
        }
    }
    dict set values ramp $ramp
    return $values
}

proc model_figure {values name} {
    return [dict get [looprun::figures $values $name] $name]
}

# transistor trim, with the detector run beside its first reading
lassign [detector_deck $folder $corner_header] detector_path detector_cycles
set extra [list detector [dict create deck $detector_path]]
lassign [trimread::trim $folder $trim_header $process $extra] code exact step target runs
looprun::say "code = $code"

# Force the well in six steps of 40 mV at each grid point, at the corner's VDDA, at a code two away from the
# trim's, so that the corner's own point of the grid is not the run that the model is compared with, centred
# on the expected lock.
set grid_code [expr {$code <= 13 ? $code + 2 : $code - 2}]
set grid_runs {}
foreach temp $grid_temps {
    foreach vddl $grid_vddls {
        set header [looprun::header_at $corner_header [file join $folder grid_${temp}_$vddl.spice] $temp $corner_vdd $vddl]
        set first [format %.3f [expr {min(0.26, max(0.0, [expected_lock $grid_code $temp $vddl] - 0.10))}]]
        lappend grid_runs grid_${temp}_$vddl [dict create header $header code $grid_code wfirst $first wstep 0.04 steps 6 print_steps 1]
    }
}

# The transistors' locked well at the trim's code and the corner's conditions, with the limit open as in the
# trim's readings, centred on the same estimate; it runs beside the grid and is not used in the fit. Where
# the corner's conditions are the trim's and the trim read that code, the reading serves; it enters the fit
# only through the delay's slope with the code.
set trim_conditions [expr {$corner_temp == 27 && $corner_vdd == 1.8 && $corner_vddl == 0.55}]
if {$trim_conditions && [dict exists $runs reading$code]} {
    dict set runs reference [dict get $runs reading$code]
    looprun::say "model: the reference is the trim's reading at code $code"
} else {
    set first [format %.3f [expr {min(0.25, max(0.0, [expected_lock $code $corner_temp $corner_vddl] - 0.105))}]]
    lappend grid_runs reference [dict create header $corner_header code $code wfirst $first wstep 0.03 steps 8]
}
set runs [dict merge $runs [looprun::simulate_all $folder $grid_runs]]
looprun::say "grid_code = $grid_code"

# delay over the grid
set values {}
set all_steps {}
set driver_offsets {}
foreach temp $grid_temps t {0 1 2} {
    lappend values grid_temp\[$t\] $temp
    foreach vddl $grid_vddls v {0 1} {
        set run [dict get $runs grid_${temp}_$vddl]
        set steps [modelfit::steps [looprun::read_file [file join $folder grid_${temp}_$vddl.log]]]
        lassign [modelfit::delay_fit $steps] coefficients low high offset
        foreach c $coefficients i {0 1 2} {
            lappend values delay_coef\[$t\]\[$v\]\[$i\] $c
        }
        lappend values well_low\[$t\]\[$v\] $low well_high\[$t\]\[$v\] $high error_offset\[$t\]\[$v\] $offset
        set all_steps [concat $all_steps $steps]
        if {[dict exists $run well_locked_mv] && [dict get $run well_locked_mv] ne "nan"} {
            lappend driver_offsets [expr {([dict get $run well_locked_mv] - [dict get $run replica_well_mv]) / 1000.0}]
        }
    }
}
foreach vddl $grid_vddls v {0 1} {
    lappend values grid_vddl\[$v\] $vddl
}

# delay against code, from the two trim readings
set reading_codes [lsort -integer [lmap name [dict keys $runs reading*] {string range $name 7 end}]]
set other [lindex [lsearch -all -inline -not -exact $reading_codes 8] 0]
if {$other eq ""} {
    error "model: the trim read only code 8, so the delay's slope with the code is unknown"
}
set fit8 [modelfit::delay_fit [modelfit::steps [looprun::read_file [file join $folder reading8.log]]]]
set fit_other [modelfit::delay_fit [modelfit::steps [looprun::read_file [file join $folder reading$other.log]]]]
lassign [modelfit::code_slope $fit8 $fit_other $other] slope0 slope1
lappend values code_slope0 $slope0 code_slope1 $slope1 grid_code $grid_code

# interface, pump and limit
set grid_values [dict get $runs grid_27_[lindex $grid_vddls 0]]
# The kill ends a late completion at its delay after CKL falls, which is the timing error less REF's path.
set ref_path [model_figure $grid_values ref_path_ns]
lappend values ref_path_ns $ref_path kill_ns [expr {[model_figure $grid_values kill_delay_ns] - $ref_path}]
lassign [modelfit::pump_fit $all_steps] pump_offset up_ua down_ua
set detector_log [looprun::read_file [file join $folder detector.log]]
lassign [modelfit::detector_fit [detector_pulses $detector_log $detector_cycles]] \
    reset_ns boost_ua boost_delay_ns
lappend values up_ua $up_ua down_ua $down_ua offset_ns $pump_offset reset_ns $reset_ns \
    boost_ua $boost_ua boost_delay_ns $boost_delay_ns

# the pump's low end as the loop meets it from 0 V
set low_levels {0.0 0.02 0.04 0.07 0.1 0.15}
foreach level $low_levels share [modelfit::low_end $detector_log $low_levels] i {0 1 2 3 4 5} {
    lappend values low_well\[$i\] $level low_share\[$i\] $share
}

# lock timer's trip into a 20 ns UP and DN pulse
set long_line [lsearch -inline -regexp [split $detector_log "\n"] {^model_long }]
if {[llength $long_line] != 3 || ![string is double -strict [lindex $long_line 1]] || ![string is double -strict [lindex $long_line 2]]} {
    error "model: the detector run printed no lock timer trip"
}
lappend values long_up_ns [lindex $long_line 1] long_down_ns [lindex $long_line 2]
if {![llength $driver_offsets]} {
    error "model: no grid run locked inside its steps, so the driver's offset is unknown"
}
lappend values driver_offset_v [expr {[tcl::mathop::+ {*}$driver_offsets] / [llength $driver_offsets]}]

# Blocks that the transistor runs here do not measure take their design values: the loop filter
# (cells/loop_filter.spice), the limit as a sharp gate at its 390 mV trip (well_limit bench), the
# replica-well follower (about 600 kHz and under 1 mV in the replica_well bench), the 97 kHz domain filter,
# and the driver (about 130 kHz, 0.1 V/us) into 500 ohm and 100 pF.
lappend values c1_pf 5.0 c2_pf 2.7 r_kohm 200.0 limit_v 0.39 limit_width_v 0.001 \
    follower_offset_v 0.0005 follower_tau_ns 265.0 \
    domain_tau_ns 1640.0 driver_tau_ns 1220.0 driver_slew_v_per_ns 1e-4 well_tau_ns 50.0
foreach {name value} $values {
    looprun::say "model_parameter $name $value"
}
modelfit::write_parameters [file join $folder model_params.svh] \
    "globodybias model parameters at $corner, written by scripts/model_bench.tcl from this run's transistor runs" $values

# build the model
set sources [concat [lsort [glob [file join $root model *.sv]]] [list [file join $root rtl control.sv]]]
if {[catch {exec iverilog -g2012 -I $folder -o [file join $folder model.vvp] {*}$sources 2>@1} message]} {
    error "model: iverilog failed: $message"
}

# the model's trim, with the project's procedure on the model's readings at 27 C and 0.55 V
proc model_reading {folder code} {
    set values [run_model $folder code $code vddl 0.55 temp 27 cycles 250]
    set well [expr {[model_figure $values model_well_mv] / 1000.0}]
    looprun::say "model_reading_code${code}_mv = [format %.2f [expr {1000 * $well}]]"
    return $well
}
set model_volts(8) [model_reading $folder 8]
set plan [trim::plan 8 $model_volts(8)]
set readings {}
if {[llength $plan] == 1} {
    lappend readings [list 8 $model_volts(8)]
}
foreach c $plan {
    lappend readings [list $c [model_reading $folder $c]]
}
lassign [trim::choose $readings] model_code
looprun::say "model_code = $model_code"

# the model's lock at the corner, from a 0 V well, at the transistor trim's code
set lock [run_model $folder code $code vddl $corner_vddl temp $corner_temp cycles 250]
foreach name {model_well_mv model_delay_ns model_delay_error_pct model_lock_cycles model_lock_rise_cycles model_lock_falls} {
    looprun::say "[string range $name 6 end] = [model_figure $lock $name]"
}
set model_well [model_figure $lock model_well_mv]

set transistor_mv [expr {1000 * [trimread::pad_volts [dict get $runs reference] $code transistor]}]
looprun::say "well_error_mv = [format %.2f [expr {abs($model_well - $transistor_mv)}]]"
looprun::say "model: the model's lock against the extracted core's zero-charge well, code $code at $corner"

# 0 to 70 C at the corner's supplies, at the model's code
set ramp [run_model $folder code $model_code vddl $corner_vddl temp 0 ramp_to 70 cycles 250 ramp_cycles 7000]
foreach point [dict get $ramp ramp] {
    lassign $point temp well_mv delay_ns
    looprun::say [format "ramp_at_%.0fc_well_mv = %.2f" $temp $well_mv]
    looprun::say [format "ramp_at_%.0fc_delay_ns = %.3f" $temp $delay_ns]
}

# Lock time at every code, from a 0 V well at the corner; the slowest counts over the codes that lock, within
# 4% of 100 ns, with the well inside 0.05 to 0.40 V, and reads 1000 if none does.
set slowest 0
set counted 0
for {set c 0} {$c < 16} {incr c} {
    set values [run_model $folder code $c vddl $corner_vddl temp $corner_temp cycles 250]
    set cycles_needed [model_figure $values model_lock_cycles]
    set well_mv [model_figure $values model_well_mv]
    set error_pct [model_figure $values model_delay_error_pct]
    looprun::say [format "model_code_%d: lock %d cycles, well %.1f mV, delay error %.2f%%" $c $cycles_needed $well_mv $error_pct]
    if {$error_pct <= 4 && $well_mv >= 50 && $well_mv <= 400} {
        set slowest [expr {max($slowest, $cycles_needed)}]
        incr counted
    }
}
looprun::say "codes_locked_in_range = $counted"
looprun::say "lock_cycles_over_codes = [expr {$counted ? $slowest : 1000}]"
