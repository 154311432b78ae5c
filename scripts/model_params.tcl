# Block runs of the front end and the real-number model's parameter files made from them.

source [file join [file dirname [file normalize [info script]]] settings.tcl]

namespace eval model_params {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Temperatures of the DC runs: two sweeps out from 27 C, so that the trim point is simulated.
    variable temps_up {27 41 55 69 83 97 111 125}
    variable temps_down {27 10.25 -6.5 -23.25 -40}

    # Temperatures of the steering runs, between which their figures are interpolated
    variable steering_temps {-40 27 125}

    # vc is held at the middle of its swing for the DC currents
    variable vc_mid 1.4
}

proc model_params::read_file {path} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc model_params::temperatures {} {
    variable temps_up
    variable temps_down
    return [lsort -real -unique [concat $temps_up $temps_down]]
}

# The integrating capacitor's drawn size, read from mt_integrator in the netlist
proc model_params::capacitor_size {netlist_text} {
    if {![regexp -nocase {\.subckt\s+mt_integrator\s.*?\.ends} $netlist_text body]} {
        error "the netlist has no mt_integrator"
    }
    if {![regexp -line -nocase {^x\S+\s+vc\s+vss\s+cap_cmim\s+w=(\S+)\s+l=(\S+)} $body -> width length]} {
        error "mt_integrator has no cap_cmim on vc"
    }
    return [list $width $length]
}

# DC DECK
# Each DEM state charging, and state 0 discharging, over temperature; the discharge copy's ratio
# to I_BE is taken from state 0, because its NMOS mirror is the same in every state.
proc model_params::dc_deck {header netlist_path} {
    variable root
    variable temps_up
    variable temps_down
    variable vc_mid
    lassign [capacitor_size [read_file $netlist_path]] width length
    set body [read_file [file join $root benches model afe_dc.cir]]
    set step_up [expr {([lindex $temps_up end] - 27.0) / ([llength $temps_up] - 1)}]
    set step_down [expr {([lindex $temps_down end] - 27.0) / ([llength $temps_down] - 1)}]
    set vectors "i(vhold) i(vibe) v(gp) v(g) v(vsingle) v(vtriple) v(rbe) v(xcmp.vhi) v(xcmp.vlo)"

    set sweeps [list "option itl1=100" "let vddv = @vsupply\[dc\]" {set vddv = "$&vddv"}]
    foreach {state phase} {0 1 1 1 2 1 3 1 0 0} {
        foreach unit {0 1 2 3} {
            set on [expr {$unit == $state}]
            lappend sweeps "alter vs$unit dc = [expr {$on ? {$vddv} : 0}]" \
                "alter vs${unit}b dc = [expr {$on ? 0 : {$vddv}}]"
        }
        set x [expr {$state & 1}]
        set swap [expr {$state >> 1}]
        lappend sweeps "alter vx dc = [expr {$x ? {$vddv} : 0}]" "alter vxb dc = [expr {$x ? 0 : {$vddv}}]" \
            "alter vsw dc = [expr {$swap ? {$vddv} : 0}]" "alter vswb dc = [expr {$swap ? 0 : {$vddv}}]" \
            "alter vint dc = [expr {$phase ? {$vddv} : 0}]" "alter vintb dc = [expr {$phase ? 0 : {$vddv}}]"
        lappend sweeps "dc temp 27 [lindex $temps_up end] $step_up" \
            "wrdata dc_${state}_${phase}_up.txt $vectors" \
            "dc temp 27 [lindex $temps_down end] $step_down" \
            "wrdata dc_${state}_${phase}_down.txt $vectors"
    }

    set control [string map [list @SWEEPS@ [join $sweeps \n]] [read_file [file join $root benches model afe_dc.control]]]
    return [join [list "Mako-Therm front end, DC block runs" $header ".include $netlist_path" \
        ".include [file join $root cells mt_loops.spice]" ".param vmid=$vc_mid" $body \
        "* Reference copy of the integrating capacitor, for its value at this corner. It draws" \
        "* mismatch, so it comes after the front end that the steering deck repeats." \
        "xcref cref 0 cap_cmim w=$width l=$length" "vcref cref 0 dc $vc_mid ac 1" \
        $control ".end"] \n]
}

# Rows of a wrdata file with one scale column, as lists of numbers; the first line names them.
proc model_params::read_table {path columns} {
    set lines [split [string trim [read_file $path]] \n]
    if {[llength $lines] < 2} {
        error "$path has no data"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $columns} {
            error "$path: a line has [llength $values] columns, expected $columns: $line"
        }
        foreach value $values {
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                error "$path: bad number $value"
            }
        }
        lappend rows $values
    }
    return $rows
}

# DC results: a dict by temperature of state dicts with i_charge, i_be, gp, g, and of the
# discharge copy's current in state 0. A loop that does not regulate is an error.
proc model_params::read_dc {folder} {
    set results [dict create]
    foreach {state phase} {0 1 1 1 2 1 3 1 0 0} {
        foreach direction {up down} {
            set path [file join $folder dc_${state}_${phase}_${direction}.txt]
            foreach row [read_table $path 10] {
                lassign $row temp current i_be gp g vsingle vtriple rbe tap_high tap_low
                set temp [format %g $temp]
                # A running loop holds its inputs within the OTA's offset, a few mV at most
                if {abs($vsingle - $vtriple) > 20e-3 || abs($vtriple - $rbe) > 20e-3} {
                    error "$path: the loops do not regulate at $temp C"
                }
                if {$phase} {
                    if {$current < 0.2e-6 || $current > 5e-6} {
                        error "$path: no charge current at $temp C ($current A)"
                    }
                    dict set results $temp $state [dict create i_charge $current i_be $i_be gp $gp g $g \
                        tap_high $tap_high tap_low $tap_low]
                } else {
                    if {-$current < 0.2e-6 || -$current > 5e-6} {
                        error "$path: no discharge current at $temp C ($current A)"
                    }
                    dict set results $temp discharge_0 [expr {-$current}]
                    dict set results $temp i_be_discharge_0 $i_be
                }
            }
        }
    }
    foreach temp [temperatures] {
        set key [format %g $temp]
        foreach item {0 1 2 3 discharge_0} {
            if {![dict exists $results $key $item]} {
                error "the DC runs have no $item at $temp C"
            }
        }
    }
    return $results
}

# The capacitor's value from the AC line that the DC deck prints
proc model_params::read_capacitor {log_text} {
    if {![regexp -line {^c_int_f = (\S+)\s*$} $log_text -> value] || ![string is double -strict $value]} {
        error "the DC run printed no c_int_f"
    }
    if {$value < 0.1e-12 || $value > 10e-12} {
        error "c_int_f of $value F is not the integrating capacitor"
    }
    return $value
}

# STEERING DECK
# The lines of a deck body's FRONT END section, without its comments
proc model_params::front_end {body} {
    set lines {}
    set inside 0
    foreach line [split $body \n] {
        set line [string trim $line]
        if {$line eq "* FRONT END"} {
            set inside 1
        } elseif {$inside && $line eq ""} {
            break
        } elseif {$inside && [string index $line 0] ne "*"} {
            lappend lines $line
        }
    }
    if {[llength $lines] == 0} {
        error "the deck body has no FRONT END section"
    }
    return $lines
}

# The integrator on its own capacitor oscillates through the comparator at one DEM state, with the
# loops' gates from the DC run at the same temperature. One run for each temperature, in one
# ngspice session. points: a list of temperature, gp, g, the start of vc and the stop time (us).
# The front end must be the DC deck's own, line for line, because the kit draws each device's
# mismatch in the order of expansion, and the steering figures are divided by the DC currents.
proc model_params::steering_deck {header netlist_path points setting} {
    variable root
    set stdcells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
    set body [read_file [file join $root benches model afe_steering.cir]]
    if {[front_end $body] ne [front_end [read_file [file join $root benches model afe_dc.cir]]]} {
        error "the front ends of afe_steering.cir and afe_dc.cir differ"
    }
    lassign [lrange $points 0 3] temp gp g start
    set control [list ".param gpv=$gp gv=$g vstart=$start" {*}[settings::lines $setting] ".control" \
        "set num_threads=1" "option numdgt=8" "set wr_singlescale"]
    foreach {temp gp g start stop_us} $points {
        lappend control "alterparam vstart=$start" "reset" "option temp=$temp" "alter vgp dc = $gp" "alter vg dc = $g" \
            "tran 2n ${stop_us}u" "wrdata steering_[format %g $temp].txt v(vc) v(pm) v(inthb) v(cmp) v(xcmp.ref)"
    }
    lappend control ".endc"
    return [join [list "Mako-Therm front end, steering block runs" $header ".include $netlist_path" \
        ".include [file join $root cells mt_loops.spice]" ".include $stdcells" $body \
        {*}$control ".end"] \n]
}

# STEERING FIGURES
# rows: time, vc, pm (VDDD), intb (VDDA), cmp (VDDD), the comparator's reference. From the last
# whole discharge and charge phases: each phase's slope of vc (V/s), the step of vc at each steering
# edge, both thresholds and comparator delays, and the level shifter's delay at each edge.
proc model_params::crossings {times values level} {
    set found {}
    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        set before [expr {[lindex $values [expr {$index - 1}]] - $level}]
        set after [expr {[lindex $values $index] - $level}]
        if {$before < 0 && $after >= 0 || $before >= 0 && $after < 0} {
            set t0 [lindex $times [expr {$index - 1}]]
            set t1 [lindex $times $index]
            set time [expr {$t0 + ($t1 - $t0) * $before / ($before - $after)}]
            lappend found [list $time [expr {$after >= 0 ? "rise" : "fall"}]]
        }
    }
    return $found
}

proc model_params::line_fit {times values from to} {
    set n 0
    set sum_t 0.0
    set sum_v 0.0
    set sum_tt 0.0
    set sum_tv 0.0
    foreach t $times v $values {
        if {$t < $from || $t > $to} continue
        incr n
        set sum_t [expr {$sum_t + $t}]
        set sum_v [expr {$sum_v + $v}]
        set sum_tt [expr {$sum_tt + $t * $t}]
        set sum_tv [expr {$sum_tv + $t * $v}]
    }
    if {$n < 5} {
        error "only $n points between [format %.4g $from] and [format %.4g $to] s for a line"
    }
    set mean_t [expr {$sum_t / $n}]
    set mean_v [expr {$sum_v / $n}]
    set slope [expr {($sum_tv - $n * $mean_t * $mean_v) / ($sum_tt - $n * $mean_t * $mean_t)}]
    return [list $slope [expr {$mean_v - $slope * $mean_t}]]
}

proc model_params::first_after {edges kind time} {
    foreach edge $edges {
        lassign $edge when what
        if {$what eq $kind && $when > $time} {
            return $when
        }
    }
    error "no $kind edge after [format %.4g $time] s"
}

proc model_params::last_before {edges kind time} {
    set found ""
    foreach edge $edges {
        lassign $edge when what
        if {$what eq $kind && $when < $time} {
            set found $when
        }
    }
    if {$found eq ""} {
        error "no $kind edge before [format %.4g $time] s"
    }
    return $found
}

proc model_params::steering_figures {rows vdda vddd} {
    set columns [lindex [lsort -integer [lmap row $rows {llength $row}]] 0]
    if {[llength $rows] < 20 || $columns != 6} {
        error "the steering run has [llength $rows] rows of $columns columns"
    }
    foreach name {times vc pm intb cmp ref} index {0 1 2 3 4 5} {
        set $name [lmap row $rows {lindex $row $index}]
    }
    set difference [lmap v $vc r $ref {expr {$v - $r}}]
    set pm_edges [crossings $times $pm [expr {0.5 * $vddd}]]
    set intb_edges [crossings $times $intb [expr {0.5 * $vdda}]]
    set cmp_edges [crossings $times $cmp [expr {0.5 * $vddd}]]
    set decisions [crossings $times $difference 0.0]

    # The last pm rise that is followed by a fall closes the charge phase that is measured, and the
    # discharge phase before it ends at that rise.
    set falls [lmap edge $pm_edges {expr {[lindex $edge 1] eq "fall" ? [lindex $edge 0] : [continue]}}]
    if {[llength $falls] < 2} {
        error "the steering run has [llength $falls] discharge starts, it needs two"
    }
    set pm_fall_last [lindex $falls end]
    set pm_rise [last_before $pm_edges rise $pm_fall_last]
    set pm_fall [last_before $pm_edges fall $pm_rise]

    # Steering edges: intb falls to charge and rises to discharge
    set steer_discharge [first_after $intb_edges rise $pm_fall]
    set steer_charge [first_after $intb_edges fall $pm_rise]
    set steer_end [first_after $intb_edges rise $pm_fall_last]
    set discharge_time [expr {$steer_charge - $steer_discharge}]
    set charge_time [expr {$steer_end - $steer_charge}]

    # Slopes over the middle of each phase, and the step at the charge and discharge starts
    lassign [line_fit $times $vc [expr {$steer_discharge + 0.25 * $discharge_time}] \
        [expr {$steer_charge - 0.25 * $discharge_time}]] slope_d offset_d
    lassign [line_fit $times $vc [expr {$steer_charge + 0.25 * $charge_time}] \
        [expr {$steer_end - 0.25 * $charge_time}]] slope_c offset_c
    if {$slope_c <= 0 || $slope_d >= 0} {
        error "vc does not rise while charging and fall while discharging ([format %.4g $slope_c], [format %.4g $slope_d] V/s)"
    }
    set step_charge [expr {($offset_c + $slope_c * $steer_charge) - ($offset_d + $slope_d * $steer_charge)}]
    lassign [line_fit $times $vc [expr {$steer_discharge - 0.75 * $charge_time}] \
        [expr {$steer_discharge - 0.25 * $charge_time}]] slope_before offset_before
    set step_discharge [expr {($offset_d + $slope_d * $steer_discharge) - ($offset_before + $slope_before * $steer_discharge)}]

    # Thresholds and delays: the decision is where vc crosses the reference
    set up [last_before $decisions rise $pm_fall_last]
    set down [last_before $decisions fall $pm_rise]
    # An offset can make the comparator switch before vc reaches its reference, and then the
    # reference's own step makes the crossing. The threshold is then vc at the output's edge.
    set cmp_rise [first_after $cmp_edges rise [expr {$up - 100e-9}]]
    set cmp_fall [first_after $cmp_edges fall [expr {$down - 100e-9}]]
    if {$cmp_rise > $pm_fall_last || $cmp_fall > $pm_rise} {
        error "the comparator's output does not follow its decisions"
    }
    set t_rise [expr {max($cmp_rise - $up, 0.0)}]
    set t_fall [expr {max($cmp_fall - $down, 0.0)}]
    set v_high [interpolate $times $vc [expr {$cmp_rise - $t_rise}]]
    set v_low [interpolate $times $vc [expr {$cmp_fall - $t_fall}]]
    return [dict create slope_charge $slope_c slope_discharge $slope_d \
        step_charge $step_charge step_discharge $step_discharge \
        v_high $v_high v_low $v_low t_cmp_rise $t_rise t_cmp_fall $t_fall \
        t_shift_charge [expr {$steer_charge - $pm_rise}] \
        t_shift_discharge [expr {$steer_end - $pm_fall_last}]]
}

proc model_params::interpolate {xs ys x} {
    set index [lsearch -bisect -real $xs $x]
    if {$index < 0 || $index >= [llength $xs] - 1} {
        error "[format %.4g $x] lies outside [format %.4g [lindex $xs 0]] to [format %.4g [lindex $xs end]]"
    }
    set x0 [lindex $xs $index]
    set x1 [lindex $xs [expr {$index + 1}]]
    set y0 [lindex $ys $index]
    set y1 [lindex $ys [expr {$index + 1}]]
    if {$x1 == $x0} {
        return $y0
    }
    return [expr {$y0 + ($y1 - $y0) * double($x - $x0) / double($x1 - $x0)}]
}

# Quadratic through three points, or a line through two
proc model_params::polynomial {xs ys x} {
    if {[llength $xs] == 2} {
        lassign $xs x0 x1
        lassign $ys y0 y1
        return [expr {$y0 + ($y1 - $y0) * double($x - $x0) / double($x1 - $x0)}]
    }
    if {[llength $xs] != 3} {
        error "interpolation takes two or three points, not [llength $xs]"
    }
    set sum 0.0
    for {set i 0} {$i < 3} {incr i} {
        set term [lindex $ys $i]
        for {set j 0} {$j < 3} {incr j} {
            if {$i == $j} continue
            set term [expr {$term * double($x - [lindex $xs $j]) / double([lindex $xs $i] - [lindex $xs $j])}]
        }
        set sum [expr {$sum + $term}]
    }
    return $sum
}

# PARAMETER FILE
# c_int is the capacitor itself. The copies' currents into it are their DC currents scaled by the
# slopes of the steering run, because part of each copy's current charges its own output node and
# the rest of vc's capacitance as vc moves, more so for the discharge copy's larger output node.
proc model_params::parameters {temp dc capacitor steering} {
    variable steering_temps
    set key [format %g $temp]
    if {![dict exists $dc $key]} {
        error "no DC run at $temp C"
    }
    set point [dict get $dc $key]

    # Steering figures as factors on the DC currents at their own temperatures
    set figures [dict create]
    foreach steering_temp $steering_temps {
        set steering_key [format %g $steering_temp]
        if {![dict exists $steering $steering_key] || ![dict exists $dc $steering_key]} {
            error "no steering or DC run at $steering_temp C"
        }
        set run [dict get $steering $steering_key]
        set at [dict get $dc $steering_key]
        set i_charge_0 [dict get $at 0 i_charge]
        set i_discharge_0 [dict get $at discharge_0]
        dict lappend figures charge_factor [expr {$capacitor * [dict get $run slope_charge] / $i_charge_0}]
        dict lappend figures discharge_factor [expr {-$capacitor * [dict get $run slope_discharge] / $i_discharge_0}]
        foreach name {step_charge step_discharge v_high v_low t_cmp_rise t_cmp_fall t_shift_charge t_shift_discharge} {
            dict lappend figures $name [dict get $run $name]
        }
    }
    set at_temp [dict create]
    dict for {name values} $figures {
        set value [polynomial $steering_temps $values $temp]
        # A delay that is near zero at one point must not turn negative between points
        if {[string match t_* $name]} {
            set value [expr {max($value, 0.0)}]
        }
        dict set at_temp $name $value
    }

    set lines [list "temp_c $temp" "c_int_f $capacitor"]
    foreach {name key_name scale} {v_high v_high_v 1 v_low v_low_v 1 t_cmp_rise t_cmp_rise_s 1
        t_cmp_fall t_cmp_fall_s 1 t_shift_charge t_shift_charge_s 1 t_shift_discharge t_shift_discharge_s 1} {
        lappend lines "$key_name [format %.6e [expr {[dict get $at_temp $name] * $scale}]]"
    }
    lappend lines "q_charge_c [format %.6e [expr {$capacitor * [dict get $at_temp step_charge]}]]"
    lappend lines "q_discharge_c [format %.6e [expr {$capacitor * [dict get $at_temp step_discharge]}]]"
    set mirror [expr {[dict get $point discharge_0] / [dict get $point i_be_discharge_0]}]
    foreach state {0 1 2 3} {
        set i_charge [dict get $point $state i_charge]
        lappend lines "i_charge_a_$state [format %.8e [expr {$i_charge * [dict get $at_temp charge_factor]}]]"
    }
    foreach state {0 1 2 3} {
        set i_discharge [expr {[dict get $point $state i_be] * $mirror}]
        lappend lines "i_discharge_a_$state [format %.8e [expr {$i_discharge * [dict get $at_temp discharge_factor]}]]"
    }
    foreach state {0 1 2 3} {
        lappend lines "i_unit_a_$state [format %.8e [dict get $point $state i_charge]]"
    }
    foreach state {0 1 2 3} {
        lappend lines "i_be_a_$state [format %.8e [dict get $point $state i_be]]"
    }
    return [join $lines \n]
}

# BLOCK RUNS
# The DC run first, then one steering run per steering temperature side by side, through the chain
# of simulator settings given (settings::fallback). The DC run keeps the header's setting. Returns
# a dict with dc, capacitor, steering (by temperature) and steering_run (the setting that produced
# the steering figures and those that stopped before it).
proc model_params::block_runs {folder header_path netlist_path steering_chain} {
    variable steering_temps
    set dc_job [run_ngspice::start [file join $folder dc] \
        [dc_deck [whole::header_at $header_path 27] $netlist_path]]
    set dc_folder [run_ngspice::finish $dc_job]
    set dc [read_dc $dc_folder]
    set capacitor [read_capacitor [read_file [file join $dc_folder ngspice.log]]]

    set points {}
    foreach temp $steering_temps {
        set point [dict get $dc [format %g $temp] 0]
        set i_charge [dict get $point i_charge]
        set i_be [dict get $point i_be]
        # A part charge from the start level, then a discharge, a charge and the next edge
        set stop_us [expr {1e6 * 1.6e-12 * (1.5 / $i_charge + 0.85 / $i_be) + 0.6}]
        # vc starts between the comparator's taps, far from both thresholds
        set start [expr {0.5 * ([dict get $point tap_high] + [dict get $point tap_low])}]
        lappend points $temp [dict get $point gp] [dict get $point g] [format %.4f $start] [format %.3f $stop_us]
    }
    set header [read_file $header_path]
    set outcome [run_ngspice::with_fallback [list steering [file join $folder steering] $steering_chain] \
        [list model_params::steering_deck_for $header $netlist_path $points] {return -level 0}]
    set steering_folder [dict get $outcome steering result]
    set vdda [header_value $header_path vdd]
    set vddd [header_value $header_path vddd]
    set steering [dict create]
    foreach temp $steering_temps {
        set rows [read_table [file join $steering_folder steering_[format %g $temp].txt] 6]
        dict set steering [format %g $temp] [steering_figures $rows $vdda $vddd]
    }
    return [dict create dc $dc capacitor $capacitor steering $steering steering_run [dict get $outcome steering]]
}

proc model_params::steering_deck_for {header netlist_path points label setting} {
    return [steering_deck $header $netlist_path $points $setting]
}

proc model_params::header_value {header_path name} {
    set text [read_file $header_path]
    if {![regexp -line "^\\.param $name=(\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
        error "the header $header_path sets no .param $name"
    }
    return $value
}

# MODEL RUNS
# mt_ctrl around the model, compiled once into the folder
proc model_params::image {folder} {
    variable root
    set image [file join $folder model_conversion.vvp]
    if {![file exists $image]} {
        set sources [concat [lsort [glob -directory [file join $root rtl] *.sv]] \
            [file join $root model mt_afe_model.sv] [file join $root benches cosim mt_ctrl_log.sv] \
            [file join $root benches model model_conversion.sv]]
        exec iverilog -g2012 -o $image -s model_conversion {*}$sources 2>@1
    }
    return $image
}

# One conversion for a parameter file, in Icarus; extra plusargs may ask for logs. Returns mu.
proc model_params::convert_one {image file mode {plusargs {}}} {
    if {[catch {exec vvp -n $image +afe_params=$file +mode=$mode {*}$plusargs 2>@1} output]} {
        error "the model failed on $file: $output"
    }
    if {![regexp -line {^mu = (\S+)$} $output -> mu] || ![string is double -strict $mu]} {
        error "the model printed no mu for $file: $output"
    }
    return $mu
}

# One conversion for each parameter file. Returns the mus.
proc model_params::convert {folder files mode} {
    set image [image $folder]
    return [lmap file $files {convert_one $image $file $mode}]
}

# Fast conversions with their count logs and vc at every clock edge, one pair of files beside each
# parameter file. Returns a list of {mu count_log vc_log}.
proc model_params::convert_logged {folder files} {
    set image [image $folder]
    set results {}
    foreach file $files {
        set stem [file rootname $file]
        set counts ${stem}_counts.log
        set wave ${stem}_vc.txt
        lappend results [list [convert_one $image $file 0 [list +count_log=$counts +vc_log=$wave]] $counts $wave]
    }
    return $results
}

# One parameter file for each temperature; returns their paths
proc model_params::write_files {folder runs temps} {
    set files {}
    foreach temp $temps {
        set path [file join $folder afe_params_[format %g $temp].txt]
        set channel [open $path w]
        puts $channel "# Generated by scripts/model_params.tcl from the block runs in this folder."
        puts $channel [parameters $temp [dict get $runs dc] [dict get $runs capacitor] [dict get $runs steering]]
        close $channel
        lappend files $path
    }
    return $files
}
