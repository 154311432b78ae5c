set cases [file join [file dirname [info script]] cases]
source [file join [file dirname [info script]] .. scripts noise.tcl]

# RAW FILES
set raw [noise::read_raw $cases/noise_raw_known.txt]
same raw_frequencies {dict get $raw frequency} {1.000000000000000e+00 1.000000000000000e+01 1.000000000000000e+02}
near raw_vector {lindex [noise::vector $raw onoise_n.xb.nsg13_hv_pmos] 1} 8e-12 1e-24
set devices [noise::devices $raw]
same raw_device_totals_only {dict keys $devices} {n.xa.nr1 n.xb.nsg13_hv_pmos}
near raw_device_power {lindex [dict get $devices n.xb.nsg13_hv_pmos] 1} 6.4e-23 1e-35
same raw_kinds {list [noise::kind n.xa.nr1] [noise::kind n.xb.nsg13_hv_pmos] [noise::kind q.xq.qnpn13g2] [noise::kind r.xq.rt]} {rppd mos npn other}
near raw_rppd_share {dict get [noise::shares $devices 0] rppd} 0.36 1e-12
near raw_mos_share {dict get [noise::shares $devices 0] mos} 0.64 1e-12
fails raw_missing {noise::read_raw $cases/no_such_raw.txt} {missing}
fails raw_nan {noise::read_raw $cases/noise_raw_nan.txt} {not a number}
fails raw_garbled {noise::read_raw $cases/noise_raw_garbled.txt} {garbled}
fails raw_short {noise::read_raw $cases/noise_raw_short.txt} {not 3 points}
fails raw_integrated_plot {noise::read_raw $cases/noise_raw_integrated.txt} {not a noise spectrum}
fails raw_vector_absent {noise::vector $raw onoise_n.xc.nr1} {no vector}
fails raw_devices_do_not_add_up {noise::devices [noise::read_raw $cases/noise_raw_unbalanced.txt]} {does not add up}

# CORE UNITS AND DEM WEIGHTS
set units [noise::core_units $cases/noise_core.spice]
same units_found {lsort -stride 2 $units} {x13 1 x19 2 x21 3 x30 0}
fails units_missing {noise::core_units $cases/noise_core_missing_unit.spice} {not 0 1 2 3}
fails units_no_netlist {noise::core_units $cases/no_such.spice} {missing}
same weights_ota {noise::sequence n.xloops.xota_ptat.xm1.nsg13_hv_pmos $units} {1 1 -1 -1}
same weights_other {noise::sequence n.xint.xmp.nsg13_hv_pmos $units} {1 1 1 1}
near weights_unit0_triple {lindex [noise::sequence n.xloops.xcore.x30.nsg13_hv_pmos $units] 1} -0.1588351 1e-6
near weights_unit2_single {lindex [noise::sequence n.xloops.xcore.x19.nsg13_hv_pmos $units] 2} -6.295837 1e-5
near weights_unit2_triple {lindex [noise::sequence n.xloops.xcore.x19.nsg13_hv_pmos $units] 1} 1.0 1e-12

# TIMING
# With equal currents and no loop delay each phase is C*V_h/I.
set plain [noise::timing {c_int 1.5e-12 v_h 0.5 i_ptat 1e-6 i_be 1e-6 t_loop 0 periods 512}]
near timing_charge {dict get $plain t_charge} 0.75e-6 1e-15
fails timing_negative_current {noise::timing {c_int 1.5e-12 v_h 0.5 i_ptat -1e-6 i_be 1e-6 t_loop 0 periods 512}} {i_ptat is -1e-6}
near timing_conversion {dict get $plain t_conversion} 768e-6 1e-9
set timing [noise::timing {c_int 1.5e-12 v_h 0.5 i_ptat 1e-6 i_be 1.25e-6 t_loop 150e-9 periods 512}]
near timing_balance {expr {[dict get $timing t_discharge] / [dict get $timing t_charge]}} 0.8 1e-12
near timing_charge_with_delay {dict get $timing t_charge} 1.0875e-6 1e-15
near timing_duty {dict get $timing duty} [expr {1.25 / 2.25}] 1e-12
fails timing_garbled {noise::timing {c_int 1.5e-12 v_h x i_ptat 1e-6 i_be 1e-6 t_loop 1e-7 periods 512}} {v_h is x}

# SPECTRA ON THE BENCH'S GRID
set grid {}
for {set step 0} {$step <= 90} {incr step} {
    lappend grid [expr {pow(10.0, $step / 10.0)}]
}
set white [lrepeat 91 1e-24]
set flicker [lmap f $grid {expr {1e-22 / $f}}]
near interpolation_log {noise::at $grid $flicker 3e3} [expr {1e-22 / 3e3}] 1e-30

# WINDOWS
# White noise of one-sided density S integrated over T has variance S*T/2, with or without the
# OTA swap's sign changes. 1/f noise K/f gives K*T^2*(ln(1/(pi*f0*T)) + 3/2 - gamma - ln 2)
# without them. With them the reference is a direct integration of the same window on a grid
# 100 times finer, which the line sum 4*K*T*1.0518/(pi^2*f_chop) undercuts by 9%.
set period 2e-6
set state_time [expr {8 * $period}]
set t_conversion [expr {512 * $period}]
set flat [dict create weights {1 1 1 1} state_time $state_time cycles 16 period $period t_conversion $t_conversion]
set swapped [dict replace $flat weights {1 1 -1 -1}]
set white_variance [expr {1e-24 * $t_conversion / 2}]
near window_white {noise::baseband_variance $grid $white $flat} $white_variance [expr {0.01 * $white_variance}]
near window_white_swapped {noise::baseband_variance $grid $white $swapped} $white_variance [expr {0.01 * $white_variance}]
set expected [expr {1e-22 * $t_conversion**2 * (log(1.0 / (acos(-1) * $t_conversion)) + 1.5 - 0.5772157 - log(2))}]
near window_flicker {noise::baseband_variance $grid $flicker $flat} $expected [expr {0.02 * $expected}]
near window_flicker_swapped {noise::baseband_variance $grid $flicker $swapped} 3.043e-30 0.03e-30
near window_peak {noise::window 1e-3 $state_time {1 1 1 1} 16} [expr {$t_conversion**2}] [expr {1e-4 * $t_conversion**2}]
near window_swapped_peak {noise::window 1e-3 $state_time {1 1 -1 -1} 16} 0.0 1e-15

# Each harmonic m of the charge window holds (duty*sinc(pi*m*duty))^2 of T, which sums to
# (duty - duty^2)/2 for white noise, scaled by the DEM weights' mean square.
set duty 0.6
set harmonic_variance [expr {1e-24 * $t_conversion * ($duty - $duty**2) / 2}]
near harmonics_white {noise::harmonic_variance $grid $white $period $duty $t_conversion} $harmonic_variance [expr {0.01 * $harmonic_variance}]
near harmonics_weighted {noise::harmonic_variance $grid $white $period $duty $t_conversion {1 3 1 1}} [expr {3 * $harmonic_variance}] [expr {0.03 * $harmonic_variance}]

# Two crossings of white noise up to 1 GHz: each has S*B, their difference twice that.
near crossing_white {noise::crossing_variance $grid $white $t_conversion} [expr {2e-24 * (1e9 - 1)}] [expr {2e-24 * 1e9 * 0.001}]

# CONVERSION ERROR
# White noise on the PTAT copy alone: the charge windows hold T_c in all, so the variance of
# the charge is S*T_c/2 and sigma(X) = sqrt(S/(2*T_c))/I_B. The I_BE side alone, over T_d, the same.
# Then sigma(mu) = sigma(X)/(1 + X)^2 and the reading moves by slope*sigma(mu).
set silent [dict create n.xint.xmp.nsg13_hv_pmos [lrepeat 91 0.0]]
set base [dict create frequencies $grid units $units timing $timing states_per_cycle 4 cycles 16 \
    comparator [lrepeat 91 1e-30] c_int 1.5e-12 i_be 1.25e-6 x 0.8 tick 50e-9 slope 766.0]
set t_charge_total [dict get $timing t_charge_total]
set t_discharge_total [expr {512 * [dict get $timing t_discharge]}]
set copy_white [dict create n.xint.xmp.nsg13_hv_pmos $white]
set result [noise::conversion_error [dict merge $base [dict create copy $copy_white \
    discharge $silent ibe $silent sum $copy_white]]]
set expected [expr {sqrt(1e-24 / (2 * $t_charge_total)) / 1.25e-6}]
near conversion_copy_white {dict get $result sigma_x_current} $expected [expr {0.01 * $expected}]
near conversion_to_celsius {expr {[dict get $result resolution_c] / [dict get $result sigma_x]}} [expr {766.0 / 1.8**2}] 1e-9
set discharge_white [dict create n.xint.xno.nsg13_hv_nmos $white]
set result [noise::conversion_error [dict merge $base [dict create copy $silent \
    discharge $discharge_white ibe $silent sum $silent]]]
set expected [expr {sqrt(1e-24 * $t_discharge_total / 2) / (1.25e-6 * $t_charge_total)}]
near conversion_discharge_white {dict get $result sigma_x_current} $expected [expr {0.01 * $expected}]

# One source that moves I_PTAT and I_BE by the same fraction leaves X alone below the relaxation
# frequency, and only the harmonics see n_P + n_B. A wrong sign of the cross term would count it
# at low frequency too, about 25 times over.
set p_density [expr {1e-12}]
set b_density [expr {1e-12 * 1.25 / 1.0}]
set common_copy [dict create n.xbias.xm1.nsg13_hv_nmos [lrepeat 91 [expr {$p_density**2}]]]
set common_ibe [dict create n.xbias.xm1.nsg13_hv_nmos [lrepeat 91 [expr {$b_density**2}]]]
set common_sum [dict create n.xbias.xm1.nsg13_hv_nmos [lrepeat 91 [expr {($p_density + $b_density)**2}]]]
set result [noise::conversion_error [dict merge $base [dict create copy $common_copy \
    discharge $common_ibe ibe $common_ibe sum $common_sum]]]
set duty [dict get $timing duty]
set expected [expr {sqrt(($p_density + $b_density)**2 * [dict get $timing t_conversion] \
    * ($duty - $duty**2) / 2) / (1.25e-6 * $t_charge_total)}]
near conversion_common_mode_cancels {dict get $result sigma_x_current} $expected [expr {0.02 * $expected}]

# The comparator's noise and the quantisation enter at the two ends only.
set result [noise::conversion_error [dict merge $base [dict create copy $copy_white \
    discharge $silent ibe $silent sum $copy_white comparator [lrepeat 91 1e-14]]]]
set expected [expr {1.5e-12 * sqrt(2e-14 * 1e9) / (1.25e-6 * $t_charge_total)}]
near conversion_comparator {dict get $result sigma_x_comparator} $expected [expr {0.01 * $expected}]
near conversion_comparator_rms {dict get $result comparator_rms} [expr {sqrt(1e-14 * 1e9)}] [expr {0.01 * sqrt(1e-14 * 1e9)}]
set expected [expr {766.0 / 1.8**2 * 50e-9 / (sqrt(6.0) * $t_charge_total)}]
near conversion_quantisation {dict get $result quant_c} $expected [expr {1e-9 * $expected}]

# MISSING OR GARBLED INPUT
fails conversion_without_comparator {noise::conversion_error [dict merge [dict remove $base comparator] \
    [dict create copy $copy_white discharge $silent ibe $silent sum $copy_white]]} {comparator}
fails conversion_short_spectrum {noise::conversion_error [dict merge $base [dict create \
    copy [dict create n.xint.xmp.nsg13_hv_pmos [lrange $white 1 end]] discharge $silent ibe $silent sum $copy_white]]} {90 points}
fails conversion_no_device {noise::conversion_error [dict merge $base [dict create copy {} \
    discharge $silent ibe $silent sum $copy_white]]} {no device}
fails conversion_silent {noise::conversion_error [dict merge $base [dict create copy $silent \
    discharge $silent ibe $silent sum $silent]]} {not a positive one}
