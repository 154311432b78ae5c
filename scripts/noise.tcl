# Noise densities from ngspice .noise to the rms error of a precise conversion.

namespace eval noise {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
}

# RAW FILES
# An ASCII raw file of one noise spectrum plot, as a dict: the frequencies, the names in file
# order, each name's column and the values as one flat list, point after point. Every value
# must be a finite number.
proc noise::read_raw {path} {
    if {![file readable $path]} {
        error "noise raw file $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set split_at [string first "\nValues:" $text]
    if {$split_at < 0} {
        error "noise raw file $path has no values"
    }
    set lines [split [string range $text 0 $split_at-1] \n]
    set body [string range $text [expr {$split_at + 8}] end]
    set variables ""
    set points ""
    set plot ""
    set names {}
    set listing 0
    foreach line $lines {
        if {$listing} {
            set fields [split $line \t]
            if {[llength $fields] < 3 || [lindex $fields 1] != [llength $names]} {
                error "noise raw file $path: variable [llength $names] is not understood"
            }
            lappend names [lindex $fields 2]
            continue
        }
        regexp {^Plotname:\s*(.*?)\s*$} $line -> plot
        regexp {^No\. Variables:\s*(\d+)\s*$} $line -> variables
        regexp {^No\. Points:\s*(\d+)\s*$} $line -> points
        if {[regexp {^Flags:\s*(.*?)\s*$} $line -> flags] && $flags ne "real"} {
            error "noise raw file $path is not real data (flags: $flags)"
        }
        if {[string match "Variables:*" $line]} {
            set listing 1
        }
    }
    if {$plot ne "Noise Spectral Density Curves"} {
        error "noise raw file $path holds the plot '$plot', not a noise spectrum"
    }
    if {$variables eq "" || $points eq "" || [llength $names] != $variables} {
        error "noise raw file $path lists [llength $names] variables, not its count '$variables'"
    }
    if {[lindex $names 0] ne "frequency"} {
        error "noise raw file $path does not start with frequency"
    }

    # values
    if {[regexp -nocase {nan|inf} $body]} {
        error "noise raw file $path has a value that is not a number (a negative density gives nan)"
    }
    if {[regexp {[^-+0-9.eE \t\n\r]} $body]} {
        error "noise raw file $path has a garbled value"
    }
    set tokens [regexp -all -inline {\S+} $body]
    set stride [expr {$variables + 1}]
    if {[llength $tokens] != $points * $stride} {
        error "noise raw file $path holds [llength $tokens] words, not $points points of $variables values"
    }
    for {set point 0} {$point < $points} {incr point} {
        if {[lindex $tokens [expr {$point * $stride}]] != $point} {
            error "noise raw file $path: point $point does not start where expected"
        }
    }
    foreach token $tokens {
        if {![string is double -strict $token]} {
            error "noise raw file $path has a garbled value: $token"
        }
    }
    set columns [dict create]
    set index 0
    foreach name $names {
        dict set columns $name $index
        incr index
    }
    set raw [dict create names $names columns $columns points $points stride $stride tokens $tokens]
    dict set raw frequency [noise::vector $raw frequency]
    return $raw
}

# One vector of a raw file. A missing one is an error.
proc noise::vector {raw name} {
    if {![dict exists $raw columns $name]} {
        error "the noise raw file has no vector $name"
    }
    set column [expr {[dict get $raw columns $name] + 1}]
    set stride [dict get $raw stride]
    set tokens [dict get $raw tokens]
    set values {}
    for {set point 0} {$point < [dict get $raw points]} {incr point} {
        lappend values [lindex $tokens [expr {$point * $stride + $column}]]
    }
    return $values
}

# Power density (unit squared per Hz) of a density vector.
proc noise::power {densities} {
    return [lmap value $densities {expr {double($value) * $value}}]
}

# Power density of each device, by device name without the onoise_ prefix. ngspice writes each
# device's total before its parts, and each part's name is the total's name and a suffix.
proc noise::devices {raw} {
    set devices [dict create]
    set current ""
    foreach name [dict get $raw names] {
        if {![string match onoise_* $name] || $name eq "onoise_spectrum"} continue
        if {$current ne "" && [string first "${current}_" $name] == 0} continue
        set current $name
        dict set devices [string range $name 7 end] [noise::power [noise::vector $raw $name]]
    }
    if {[dict size $devices] == 0} {
        error "the noise raw file lists no device (was the analysis run with a summary count?)"
    }
    set total [noise::power [noise::vector $raw onoise_spectrum]]
    set index 0
    foreach spectrum $total {
        set sum 0.0
        dict for {device power} $devices {
            set sum [expr {$sum + [lindex $power $index]}]
        }
        if {abs($sum - $spectrum) > 0.02 * $spectrum} {
            error "the devices' noise ($sum) does not add up to the output noise ($spectrum) at point $index"
        }
        incr index
    }
    return $devices
}

# Kind of a device from the name of its innermost element.
proc noise::kind {device} {
    set leaf [lindex [split $device .] end]
    switch -regexp -- $leaf {
        {^nsg13_(hv|lv)_(n|p)mos$} {return mos}
        {^nr\d*$} {return rppd}
        {^qnpn13g2} {return npn}
        default {return other}
    }
}

# Share of each kind in one power spectrum at one point.
proc noise::shares {devices index} {
    set shares [dict create mos 0.0 rppd 0.0 npn 0.0 other 0.0]
    set total 0.0
    dict for {device power} $devices {
        set value [lindex $power $index]
        dict set shares [noise::kind $device] [expr {[dict get $shares [noise::kind $device]] + $value}]
        set total [expr {$total + $value}]
    }
    if {$total <= 0} {
        error "no device makes noise at point $index"
    }
    dict for {kind value} $shares {
        dict set shares $kind [expr {$value / $total}]
    }
    return $shares
}

# CORE UNITS
# The unit PMOS of mt_ptat_core in a netlist (gate gp, drain or source a0..a3), as a dict from
# the lower-case instance name to the unit's index. The extracted core renames its devices.
proc noise::core_units {netlist_path} {
    if {![file readable $netlist_path]} {
        error "netlist $netlist_path is missing"
    }
    set channel [open $netlist_path r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text " " text
    set inside 0
    set units [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq "mt_ptat_core"}]
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match x* [lindex $words 0]] || [llength $words] < 6} continue
        lassign $words name drain gate source bulk model
        if {$model ne "sg13_hv_pmos" || $gate ne "gp"} continue
        foreach net [list $drain $source] {
            if {[regexp {^a([0-3])$} $net -> unit]} {
                dict set units $name $unit
            }
        }
    }
    set found [lsort [dict values $units]]
    if {$found ne {0 1 2 3}} {
        error "netlist $netlist_path: the units of mt_ptat_core found are {$found}, not 0 1 2 3"
    }
    return $units
}

# DEM WEIGHTS
# Weight of a device's noise in each DEM state, relative to state 0, where the .noise runs.
# Devices are named by their path in model_noise.sp (xloops.xota_ptat, xloops.xota_vbe,
# xloops.xcore). The OTAs are swapped in states 2 and 3. A unit's noise moves the copy by
# -(1 + 1/ln 3) of itself while it feeds the single side and by 1/(3 ln 3) while it feeds the
# triple side.
proc noise::sequence {device units} {
    set ratio [expr {-1.0 / (3.0 * (log(3.0) + 1.0))}]
    if {[regexp {^n\.xloops\.xota_(ptat|vbe)\.} $device]} {
        return {1 1 -1 -1}
    }
    if {[regexp {^n\.xloops\.xcore\.([^.]+)\.nsg13_hv_pmos$} $device -> name] && [dict exists $units $name]} {
        set unit [dict get $units $name]
        if {$unit == 0} {
            return [list 1 $ratio $ratio $ratio]
        }
        set weights {1 1 1 1}
        lset weights $unit [expr {1.0 / $ratio}]
        return $weights
    }
    return {1 1 1 1}
}

# TIMING
# Phase times of the relaxation loop: C*V_h/I, plus the loop delay and the time that undoes the
# other phase's overshoot. Options: c_int, v_h, i_ptat, i_be, t_loop, periods.
proc noise::timing {options} {
    dict with options {}
    foreach name {c_int v_h i_ptat i_be t_loop periods} {
        if {![string is double -strict [set $name]] || [set $name] < 0
                || ([set $name] == 0 && $name ne "t_loop")} {
            error "timing: $name is [set $name], not a positive number"
        }
    }
    set t_charge [expr {$c_int * $v_h / $i_ptat + $t_loop * (1.0 + $i_be / $i_ptat)}]
    set t_discharge [expr {$c_int * $v_h / $i_be + $t_loop * (1.0 + $i_ptat / $i_be)}]
    set period [expr {$t_charge + $t_discharge}]
    return [dict create t_charge $t_charge t_discharge $t_discharge period $period \
        duty [expr {$t_charge / $period}] t_conversion [expr {$periods * $period}] \
        t_charge_total [expr {$periods * $t_charge}]]
}

# SPECTRA
# Value of a spectrum at a frequency, interpolated on log scales (linear where a value is not positive).
proc noise::at {frequencies spectrum frequency} {
    set last [expr {[llength $frequencies] - 1}]
    if {$frequency <= [lindex $frequencies 0]} {
        return [lindex $spectrum 0]
    }
    if {$frequency >= [lindex $frequencies $last]} {
        return [lindex $spectrum $last]
    }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $frequencies $middle] <= $frequency} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [noise::between $frequencies $spectrum $low $frequency]
}

proc noise::between {frequencies spectrum low frequency} {
    set f1 [lindex $frequencies $low]
    set f2 [lindex $frequencies $low+1]
    set s1 [lindex $spectrum $low]
    set s2 [lindex $spectrum $low+1]
    if {$s1 > 0 && $s2 > 0} {
        set fraction [expr {log($frequency / $f1) / log($f2 / $f1)}]
        return [expr {exp(log($s1) + $fraction * (log($s2) - log($s1)))}]
    }
    return [expr {$s1 + ($s2 - $s1) * ($frequency - $f1) / ($f2 - $f1)}]
}

# Values of a spectrum on a rising list of frequencies.
proc noise::resample {frequencies spectrum grid} {
    set last [expr {[llength $frequencies] - 1}]
    set low 0
    set values {}
    foreach frequency $grid {
        if {$frequency <= [lindex $frequencies 0]} {
            lappend values [lindex $spectrum 0]
            continue
        }
        if {$frequency >= [lindex $frequencies $last]} {
            lappend values [lindex $spectrum $last]
            continue
        }
        while {[lindex $frequencies $low+1] < $frequency} {
            incr low
        }
        lappend values [noise::between $frequencies $spectrum $low $frequency]
    }
    return $values
}

# Integration grid for the band below half the relaxation frequency: logarithmic up to 1/T,
# then fine enough to follow the conversion window's ripple, whose period is 1/T.
proc noise::baseband_grid {f_start t_conversion period} {
    set f_corner [expr {1.0 / $t_conversion}]
    set f_stop [expr {0.5 / $period}]
    if {$f_start >= $f_corner} {
        error "the noise analysis starts at $f_start Hz, above the conversion's 1/T ($f_corner Hz)"
    }
    set grid {}
    set steps 400
    for {set step 0} {$step < $steps} {incr step} {
        lappend grid [expr {$f_start * pow($f_corner / $f_start, double($step) / $steps)}]
    }
    set count [expr {int(ceil(20.0 * ($f_stop - $f_corner) / $f_corner))}]
    for {set step 0} {$step <= $count} {incr step} {
        lappend grid [expr {$f_corner + ($f_stop - $f_corner) * double($step) / $count}]
    }
    return $grid
}

# WINDOWS
# |W(f)|^2 of a conversion whose states each last state_time and carry the weights of one DEM
# cycle in turn, over cycles cycles.
proc noise::window {frequency state_time weights cycles} {
    set pi [expr {acos(-1.0)}]
    set states [llength $weights]
    set x [expr {$pi * $frequency * $state_time}]
    set segment [expr {$x == 0 ? 1.0 : sin($x) / $x}]
    set cycle [noise::cycle_power $weights [expr {2.0 * $x}]]
    set denominator [expr {sin($states * $x)}]
    if {abs($denominator) < 1e-9} {
        set repeat [expr {double($cycles) * $cycles}]
    } else {
        set repeat [expr {pow(sin($cycles * $states * $x) / $denominator, 2)}]
    }
    return [expr {pow($state_time * $segment, 2) * $cycle * $repeat}]
}

# |sum of weight_p * exp(-j p phase)|^2 over the states of one DEM cycle.
proc noise::cycle_power {weights phase} {
    set real 0.0
    set imaginary 0.0
    set index 0
    foreach weight $weights {
        set real [expr {$real + $weight * cos($index * $phase)}]
        set imaginary [expr {$imaginary - $weight * sin($index * $phase)}]
        incr index
    }
    return [expr {$real * $real + $imaginary * $imaginary}]
}

proc noise::mean_square {weights} {
    set sum 0.0
    foreach weight $weights {
        set sum [expr {$sum + $weight * $weight}]
    }
    return [expr {$sum / [llength $weights]}]
}

# Trapezoid integral of values over a grid.
proc noise::integral {grid values} {
    set sum 0.0
    set previous_f ""
    foreach frequency $grid value $values {
        if {$previous_f ne ""} {
            set sum [expr {$sum + 0.5 * ($value + $previous_v) * ($frequency - $previous_f)}]
        }
        set previous_f $frequency
        set previous_v $value
    }
    return $sum
}

# Variance of the weighted conversion window's integral (A^2 s^2) from one power spectrum (A^2/Hz),
# without the charge windows' harmonics. Below half the relaxation frequency it is integrated on a
# fine grid. Above it, the DEM weights' own lines at k/(states*state_time) remain, each holding T
# times its Fourier coefficient squared, up to 64 relaxation harmonics or the analysis' end.
# Options: weights, state_time, cycles, period, t_conversion.
proc noise::baseband_variance {frequencies spectrum options} {
    dict with options {}
    set grid [noise::baseband_grid [lindex $frequencies 0] $t_conversion $period]
    set values [noise::resample $frequencies $spectrum $grid]
    set weighted [lmap frequency $grid value $values {
        expr {$value * [noise::window $frequency $state_time $weights $cycles]}
    }]
    set sum [noise::integral $grid $weighted]

    set pi [expr {acos(-1.0)}]
    set states [llength $weights]
    set f_cycle [expr {1.0 / ($states * $state_time)}]
    set f_stop [expr {min([lindex $frequencies end], 64.0 / $period)}]
    for {set line [expr {int(floor(0.5 / $period / $f_cycle)) + 1}]} {$line * $f_cycle <= $f_stop} {incr line} {
        set x [expr {$pi * $line / $states}]
        set coefficient [expr {pow(sin($x) / $x / $states, 2) * [noise::cycle_power $weights [expr {2.0 * $x}]]}]
        if {$coefficient < 1e-30} continue
        set power [noise::at $frequencies $spectrum [expr {$line * $f_cycle}]]
        set sum [expr {$sum + $coefficient * $power * $t_conversion}]
    }
    return $sum
}

# The same around the harmonics of the relaxation frequency. The charge window's Fourier
# coefficient at harmonic m is duty*sinc(pi*m*duty), and each harmonic's line holds T times the
# DEM weights' mean square of its power.
proc noise::harmonic_variance {frequencies spectrum period duty t_conversion {weights {1}}} {
    set pi [expr {acos(-1.0)}]
    set f_last [lindex $frequencies end]
    set sum 0.0
    for {set harmonic 1} {$harmonic / $period <= $f_last} {incr harmonic} {
        set x [expr {$pi * $harmonic * $duty}]
        set coefficient [expr {$duty * sin($x) / $x}]
        set power [noise::at $frequencies $spectrum [expr {$harmonic / $period}]]
        set sum [expr {$sum + $coefficient * $coefficient * $power * $t_conversion}]
    }
    return [expr {$sum * [noise::mean_square $weights]}]
}

# Variance of the difference of one noise voltage taken at the start and at the end of a
# conversion (V^2), 4 sin^2(pi f T) weighted. Above 20/T the weight's mean, 2, is used, with each
# step of the spectrum integrated as a power law.
proc noise::crossing_variance {frequencies spectrum t_conversion} {
    set pi [expr {acos(-1.0)}]
    set f_switch [expr {20.0 / $t_conversion}]
    set f_start [lindex $frequencies 0]
    if {$f_start >= $f_switch} {
        error "the noise analysis starts at $f_start Hz, above 20/T ($f_switch Hz)"
    }
    set grid {}
    set steps 4000
    for {set step 0} {$step <= $steps} {incr step} {
        lappend grid [expr {$f_start + ($f_switch - $f_start) * double($step) / $steps}]
    }
    set values [noise::resample $frequencies $spectrum $grid]
    set weighted [lmap frequency $grid value $values {
        expr {$value * 4.0 * pow(sin($pi * $frequency * $t_conversion), 2)}
    }]
    set sum [noise::integral $grid $weighted]
    set points [concat [list $f_switch] [lmap frequency $frequencies {
        if {$frequency <= $f_switch} continue
        set frequency
    }]]
    set powers [noise::resample $frequencies $spectrum $points]
    for {set index 0} {$index < [llength $points] - 1} {incr index} {
        set f1 [lindex $points $index]
        set f2 [lindex $points $index+1]
        set s1 [lindex $powers $index]
        set s2 [lindex $powers $index+1]
        if {$s1 > 0 && $s2 > 0 && abs(log($s2 / $s1)) > 1e-9} {
            set slope [expr {log($s2 / $s1) / log($f2 / $f1)}]
            if {abs($slope + 1.0) < 1e-9} {
                set part [expr {$s1 * $f1 * log($f2 / $f1)}]
            } else {
                set part [expr {$s1 * $f1 / ($slope + 1.0) * (pow($f2 / $f1, $slope + 1.0) - 1.0)}]
            }
        } else {
            set part [expr {0.5 * ($s1 + $s2) * ($f2 - $f1)}]
        }
        set sum [expr {$sum + 2.0 * $part}]
    }
    return $sum
}

# CONVERSION ERROR
# X of each state is N_d/N_c. With I_P and I_B noisy, the charge balance of the conversion gives
#   dX = (int_charge n_P dt - int_discharge n_B dt) / (I_B * T_c)
# where T_c is the conversion's total charge time. Below half the relaxation frequency the charge
# and discharge windows weigh n_P and n_B by duty and 1 - duty. Around each harmonic the two
# windows' coefficients are opposite, so n_P + n_B counts there. The comparator's noise and the
# quantisation enter only at the two ends of the conversion, because the charge balance carries
# each crossing's error into the next period.
#
# Options: copy, discharge, ibe, sum (device power spectra of the four current analyses, in A^2/Hz
# on one frequency grid), frequencies, units (core_units), timing (noise::timing), states_per_cycle,
# cycles, comparator (input-referred power spectrum, V^2/Hz), c_int, i_be, x, tick, slope (dT/dmu).
proc noise::conversion_error {options} {
    dict with options {}
    set duty [dict get $timing duty]
    set period [dict get $timing period]
    set t_conversion [dict get $timing t_conversion]
    set t_charge_total [dict get $timing t_charge_total]
    set state_time [expr {$t_conversion / ($cycles * $states_per_cycle)}]
    set points [llength $frequencies]
    foreach name {copy discharge ibe sum} {
        dict for {device power} [set $name] {
            if {[llength $power] != $points} {
                error "$name: device $device has [llength $power] points, the grid has $points"
            }
        }
    }
    foreach name {copy discharge ibe sum} {
        if {[dict size [set $name]] == 0} {
            error "$name: no device spectra"
        }
    }

    # combined spectra by DEM weights
    set zero [lrepeat $points 0.0]
    set low [dict create]
    set high [dict create]
    set all [lsort -unique [concat [dict keys $copy] [dict keys $discharge] [dict keys $ibe] [dict keys $sum]]]
    foreach device $all {
        set p [expr {[dict exists $copy $device] ? [dict get $copy $device] : $zero}]
        set b [expr {[dict exists $discharge $device] ? [dict get $discharge $device] : $zero}]
        set i [expr {[dict exists $ibe $device] ? [dict get $ibe $device] : $zero}]
        set s [expr {[dict exists $sum $device] ? [dict get $sum $device] : $zero}]
        set weights [noise::sequence $device $units]
        if {![dict exists $low $weights]} {
            dict set low $weights $zero
            dict set high $weights $zero
        }
        set low_class [dict get $low $weights]
        set high_class [dict get $high $weights]
        set index 0
        foreach pv $p bv $b iv $i sv $s {
            set cross [expr {0.5 * ($sv - $pv - $iv)}]
            lset low_class $index [expr {[lindex $low_class $index] + $duty * $duty * $pv
                + (1.0 - $duty) * (1.0 - $duty) * $bv - 2.0 * $duty * (1.0 - $duty) * $cross}]
            lset high_class $index [expr {[lindex $high_class $index] + $pv + $bv + 2.0 * $cross}]
            incr index
        }
        dict set low $weights $low_class
        dict set high $weights $high_class
    }

    # current noise
    set variance 0.0
    dict for {weights spectrum} $low {
        set part [noise::baseband_variance $frequencies $spectrum [dict create weights $weights \
            state_time $state_time cycles $cycles period $period t_conversion $t_conversion]]
        set harmonics [noise::harmonic_variance $frequencies [dict get $high $weights] $period \
            $duty $t_conversion $weights]
        set variance [expr {$variance + $part + $harmonics}]
    }
    if {$variance <= 0} {
        error "the current noise gives a variance of $variance, not a positive one"
    }
    set sigma_x_current [expr {sqrt($variance) / ($i_be * $t_charge_total)}]

    # comparator at both ends
    set crossing [noise::crossing_variance $frequencies $comparator $t_conversion]
    if {$crossing <= 0} {
        error "the comparator noise gives a variance of $crossing, not a positive one"
    }
    set sigma_x_comparator [expr {$c_int * sqrt($crossing) / ($i_be * $t_charge_total)}]

    # to mu and the reading
    set sigma_x [expr {hypot($sigma_x_current, $sigma_x_comparator)}]
    set to_celsius [expr {$slope / pow(1.0 + $x, 2)}]
    set sigma_x_quantisation [expr {$tick / (sqrt(6.0) * $t_charge_total)}]
    return [dict create sigma_x $sigma_x sigma_x_current $sigma_x_current \
        sigma_x_comparator $sigma_x_comparator comparator_rms [expr {sqrt($crossing / 2.0)}] \
        resolution_c [expr {$to_celsius * $sigma_x}] quant_c [expr {$to_celsius * $sigma_x_quantisation}]]
}
