# Command bench: precise-mode resolution estimated from .noise at the corner. ngspice has no
# periodic noise analysis, and its devices make no noise in a transient.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts noise.tcl]
source [file join $root scripts mu.tcl]
source [file join $root scripts run_ngspice.tcl]

# Precise conversion: 16 DEM cycles of 4 states of 8 periods. The loop delay (comparator, clock
# resampling and level shifter) is the budget's 150 ns.
set cycles 16
set states_per_cycle 4
set periods_per_state 8
set t_loop 150e-9
set tick [expr {$mu::clock_ns * 1e-9}]

# DECK
set channel [open [file join $root benches model_noise.sp] r]
set template [read $channel]
close $channel
set title_end [string first \n $template]
set deck [join [list [string range $template 0 [expr {$title_end - 1}]] \
    ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" \
    ".include [file join $root cells mt_loops.spice]" \
    [string range $template [expr {$title_end + 1}] end]] \n]
set folder [run_ngspice::finish [run_ngspice::start [file join $env(SIGNOFF_DIR) noise] $deck]]

set channel [open $env(SIGNOFF_HEADER) r]
set header [read $channel]
close $channel
if {[regexp -all -line {^\.temp\s+\S+\s*$} $header] != 1
        || ![regexp -line {^\.temp\s+(\S+)\s*$} $header -> temperature]} {
    error "the header $env(SIGNOFF_HEADER) does not have exactly one .temp line"
}
set kelvin [expr {$temperature + 273.15}]

foreach name {i_copy_a i_ibe_a i_discharge_a c_int_f v_low_v v_high_v comparator_d3_v
        comparator_out_fraction rppd_in_a_rthz rppd_out_v_rthz npn_in_a_rthz npn_out_v_rthz
        switch_in_a_rthz switch_out_v_rthz} {
    set $name [run_ngspice::figure $folder $name]
}

# MODEL CHECKS
# Each reference device's input-referred current noise against its ideal value: 4kT/R for the
# rppd bar and the switch (R from the transimpedance), 2qI for the junction at 1 uA.
set rppd_ratio [expr {pow($rppd_in_a_rthz, 2) / (4.0 * $noise::boltzmann * $kelvin * $rppd_in_a_rthz / $rppd_out_v_rthz)}]
set switch_ratio [expr {pow($switch_in_a_rthz, 2) / (4.0 * $noise::boltzmann * $kelvin * $switch_in_a_rthz / $switch_out_v_rthz)}]
set npn_ratio [expr {pow($npn_in_a_rthz, 2) / (2.0 * $noise::charge * 1e-6)}]
puts [format "rppd_noise_ratio = %.4f" $rppd_ratio]
puts [format "npn_noise_ratio = %.4f" $npn_ratio]
puts [format "switch_noise_ratio = %.4f" $switch_ratio]
set failures {}
foreach {name ratio} [list rppd $rppd_ratio npn $npn_ratio switch $switch_ratio] {
    if {$ratio < 0.8 || $ratio > 1.25} {
        lappend failures "the $name reference makes [format %.3f $ratio] of its ideal noise"
    }
}

# OPERATING POINT
if {$comparator_out_fraction < 0.9 || $comparator_d3_v < 0.2 || $comparator_d3_v > 0.8} {
    lappend failures "the comparator is not at its lower threshold with the output high (d3 $comparator_d3_v V)"
}
foreach name {i_copy_a i_ibe_a i_discharge_a} {
    if {[set $name] < 0.3e-6 || [set $name] > 3e-6} {
        lappend failures "$name is [set $name], not near its design value"
    }
}
if {[llength $failures] > 0} {
    error "model_noise: [join $failures {; }]"
}

# SPECTRA
set raws [dict create]
foreach name {copy ibe sum discharge comparator} {
    dict set raws $name [noise::read_raw [file join $folder noise_$name.raw]]
}
set frequencies [dict get $raws copy frequency]
dict for {name raw} $raws {
    if {[dict get $raw frequency] ne $frequencies} {
        error "the $name analysis has another frequency grid"
    }
}
set spectra [dict create]
foreach name {copy ibe sum discharge} {
    dict set spectra $name [noise::devices [dict get $raws $name]]
}

# Each kind of device must make noise in the copy current.
set index [lsearch -real -sorted -bisect $frequencies 1e5]
set shares [noise::shares [dict get $spectra copy] $index]
foreach kind {rppd npn mos} {
    if {[dict get $shares $kind] <= 0} {
        error "no $kind device makes noise in the PTAT copy"
    }
}

# The comparator's output noise is referred to its input by the low-frequency gain.
set output [noise::power [noise::vector [dict get $raws comparator] onoise_spectrum]]
set input [noise::power [noise::vector [dict get $raws comparator] inoise_spectrum]]
set gain_squared [expr {[lindex $output 0] / [lindex $input 0]}]
if {$gain_squared < 100.0**2} {
    error "the comparator's gain to d3 is [format %.1f [expr {sqrt($gain_squared)}]], so it is not at its threshold"
}
set comparator [lmap value $output {expr {$value / $gain_squared}}]

# CONVERSION
set timing [noise::timing [dict create c_int $c_int_f v_h [expr {$v_high_v - $v_low_v}] \
    i_ptat $i_copy_a i_be $i_discharge_a t_loop $t_loop \
    periods [expr {$cycles * $states_per_cycle * $periods_per_state}]]]
set x [expr {$i_copy_a / $i_discharge_a}]
set constants [mu::load_constants [file join $root scripts conversion_constants.txt]]
set mu [expr {$x / (1.0 + $x)}]
set slope [expr {[dict get $constants a] + 2.0 * [dict get $constants c2] * ($mu - [dict get $constants mu0])}]
set result [noise::conversion_error [dict create copy [dict get $spectra copy] \
    discharge [dict get $spectra discharge] ibe [dict get $spectra ibe] sum [dict get $spectra sum] \
    frequencies $frequencies units [noise::core_units $env(SIGNOFF_NETLIST)] timing $timing \
    states_per_cycle $states_per_cycle cycles $cycles comparator $comparator c_int $c_int_f \
    i_be $i_discharge_a x $x tick $tick slope $slope]]

# FIGURES
set copy_total [noise::power [noise::vector [dict get $raws copy] onoise_spectrum]]
set discharge_total [noise::power [noise::vector [dict get $raws discharge] onoise_spectrum]]
puts "model_noise: resolution_c is an estimate from .noise at one operating point in DEM state 0, not from a simulated conversion. The densities are at 1 kHz. quant_c is printed apart and is not included."
puts [format "shares of the PTAT copy noise at 100 kHz: MOS %.1f%%, rppd %.1f%%, npn %.1f%%" \
    [expr {100 * [dict get $shares mos]}] [expr {100 * [dict get $shares rppd]}] [expr {100 * [dict get $shares npn]}]]
puts [format "i_ptat_noise_pa_rthz = %.4f" [expr {1e12 * sqrt([noise::at $frequencies $copy_total 1e3])}]]
puts [format "i_be_noise_pa_rthz = %.4f" [expr {1e12 * sqrt([noise::at $frequencies $discharge_total 1e3])}]]
puts [format "comparator_noise_uv_rms = %.3f" [expr {1e6 * [dict get $result comparator_rms]}]]
puts [format "t_period_us = %.4f" [expr {1e6 * [dict get $timing period]}]]
puts [format "sigma_x_ppm = %.3f" [expr {1e6 * [dict get $result sigma_x]}]]
puts [format "sigma_x_comparator_ppm = %.4f" [expr {1e6 * [dict get $result sigma_x_comparator]}]]
puts [format "quant_c = %.5f" [dict get $result quant_c]]
puts [format "resolution_c = %.5f" [dict get $result resolution_c]]
