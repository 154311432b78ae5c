set cases [file join [file dirname [info script]] cases]
source [file join [file dirname [info script]] .. scripts mu.tcl]

# KNOWN CONVERSION
# Four states counted after reset and the logic's MU for them. 2^16 times the counts' mu is
# 30320.986, and the logic truncates it to 30320.
set log [mu::read_log $cases/counts_known.log]
set conversion [mu::conversion $log]
near mu_is_the_logic_result {dict get $conversion mu} [expr {30320 / 65536.0}] 1e-12
near mu_counts_known {dict get $conversion mu_counts} 0.46266152977292174 1e-12
near x_mean_of_ratios {dict get $conversion x} 0.8610243922743923 1e-12
near t_conv_to_valid {dict get $conversion t_conv_us} 65.85 1e-9
near t_first_from_release {dict get $conversion t_first_us} 81.8985 1e-9
same first_cycle_states {dict get $conversion states} {0 1 2 3}

# MU FROM THE COUNTS, PHASES IN BOTH ORDERS
set records [dict get $log done]
near counts_mu_known {lindex [mu::from_counts [lrange $records 0 3]] 1} 0.46266152977292174 1e-12
set swapped [lmap record $records {
    lassign $record time state charge discharge
    list $time $state $discharge $charge
}]
near counts_mu_phases_swapped {lindex [mu::from_counts [lrange $swapped 0 3]] 1} 0.5376877364535696 1e-12
fails counts_swapped_against_mu {mu::conversion [dict replace $log done $swapped]} {differs}

# MU AGAINST THE COUNTS
# The logic's MU may lie up to 3 LSB below 2^16 times the counts' mu, never above.
proc with_mu {log code} {
    set valids [dict get $log valid]
    lset valids 0 1 $code
    return [dict replace $log valid $valids]
}
near mu_2_986_lsb_below_passes {dict get [mu::conversion [with_mu $log 30318]] mu} [expr {30318 / 65536.0}] 1e-12
fails mu_3_986_lsb_below_fails {mu::conversion [with_mu $log 30317]} {differs}
fails mu_0_014_lsb_above_fails {mu::conversion [with_mu $log 30321]} {differs}

# BAD LOGS
fails log_missing {mu::read_log $cases/no_such.log} {missing}
fails log_garbled_number {mu::read_log $cases/counts_garbled.log} {bad number}
fails log_unknown_line {mu::read_log $cases/counts_unknown_line.log} {not understood}
fails log_valid_garbled {mu::read_log $cases/counts_valid_garbled.log} {bad number}
fails log_valid_out_of_range {mu::read_log $cases/counts_valid_range.log} {no 16-bit MU}
fails log_valid_short {mu::read_log $cases/counts_valid_short.log} {not understood}
fails log_no_valid {mu::conversion [mu::read_log $cases/counts_short.log]} {no valid line}
fails log_fault_before_valid {mu::conversion [mu::read_log $cases/counts_fault_before_valid.log]} {FAULT at 41000.0}
fails log_three_states {mu::conversion [mu::read_log $cases/counts_three_states.log]} {3 counted states}
fails log_repeated_state {mu::conversion [mu::read_log $cases/counts_repeated_state.log]} {not one DEM cycle}
fails log_saturated {mu::conversion [mu::read_log $cases/counts_saturated.log]} {saturated}

# READING AND TRIM
set constants [mu::load_constants $cases/constants_known.txt]
near reading_known {mu::reading 0.5 $constants} 100.125 1e-9
near reading_below_mu0 {mu::reading 0.4 $constants} 20.125 1e-9
fails reading_constant_missing {mu::reading 0.5 [dict remove $constants c2]} {c2 is missing}
fails constants_garbled {mu::load_constants $cases/constants_garbled.txt} {not understood}
fails constants_missing {mu::load_constants $cases/no_such.txt} {missing}
near trim_cold_reads_high {mu::trimmed_error -38.0 -40 28.0 27} 1.0 1e-12
near trim_hot_reads_low {mu::trimmed_error 122.5 125 26.0 27} -1.5 1e-12

# CHARGE LEFT ON C, KNOWN ANSWER
# Four states of eight periods, each a 1000 ns charge and a 950 ns discharge (N_c 160, N_d 152),
# with slopes whose ratio gives X = 0.960, 0.974, 0.989 and 1.004 in states 0 to 3. Each state
# leaves 1.6 to 8.6 ticks of its discharge slope on C, which the counts alone miss (X = 0.95).
proc charge_left_case {} {
    set log [dict create reset_release {{0.0}} pm_rise {} state_start {} done {} valid {} fault {}]
    set times {0.0}
    set values {1.0}
    set time 1000.0
    set vc 1.0
    lappend times $time
    lappend values $vc
    set sum 0.0
    foreach state {0 1 2 3} {
        set rise_slope [expr {0.96e-3 * (1 + 0.01 * $state)}]
        set fall_slope [expr {1e-3 * (1 - 0.005 * $state)}]
        set sum [expr {$sum + $rise_slope / $fall_slope}]
        dict lappend log state_start [list $time $state]
        for {set period 0} {$period < 8} {incr period} {
            dict lappend log pm_rise [list $time]
            for {set step 1} {$step <= 100} {incr step} {
                lappend times [expr {$time + 10.0 * $step}]
                lappend values [expr {$vc + $rise_slope * 10.0 * $step}]
            }
            set time [expr {$time + 1000.0}]
            set vc [expr {$vc + $rise_slope * 1000.0}]
            for {set step 1} {$step <= 95} {incr step} {
                lappend times [expr {$time + 10.0 * $step}]
                lappend values [expr {$vc - $fall_slope * 10.0 * $step}]
            }
            set time [expr {$time + 950.0}]
            set vc [expr {$vc - $fall_slope * 950.0}]
        }
        dict lappend log done [list [expr {$time + 50.0}] $state 160 152]
    }
    dict lappend log state_start [list $time 0]
    dict lappend log pm_rise [list $time]
    lappend times [expr {$time + 500.0}]
    lappend values [expr {$vc + 0.96e-3 * 500.0}]
    set code [expr {int(floor(0.95 / 1.95 * 65536.0))}]
    dict lappend log valid [list [expr {$time + 900.0}] $code]
    return [list $log $times $values [expr {$sum / 4.0}]]
}
lassign [charge_left_case] log times values x_true
set corrected [mu::charge_left $log $times $values]
near charge_left_x_known {dict get $corrected x} $x_true 1e-9
near charge_left_mu_known {dict get $corrected mu} [expr {$x_true / (1.0 + $x_true)}] 1e-9
near charge_left_state0_ticks {lindex [dict get $corrected ticks] 0} 1.6 1e-9
near charge_left_state3_ticks {lindex [dict get $corrected ticks] 3} [expr {160 * 0.96 * 1.03 / 0.985 - 152}] 1e-9
near charge_left_state3_slope {lindex [dict get $corrected slopes] 3} 0.985e-3 1e-12
near charge_left_counts_unchanged {dict get [mu::conversion $log] x} 0.95 1e-12

# The last counted state left without its closing charge start, and a wave that ends too soon
set unclosed [dict replace $log state_start [lrange [dict get $log state_start] 0 3]]
fails charge_left_unclosed {mu::charge_left $unclosed $times $values} {closes the last}
fails charge_left_wave_short {mu::charge_left $log [lrange $times 0 2000] [lrange $values 0 2000]} {outside the vc wave}
fails charge_left_wave_flat {mu::charge_left $log $times [lmap value $values {expr {1.0}}]} {no discharge|does not fall}

# VC WAVES
lassign [mu::read_wave $cases/vc_wave_known.txt 1e9] wave_times wave_values
near wave_time_in_ns {lindex $wave_times 2} 100.0 1e-9
near wave_between_samples {mu::wave_at $wave_times $wave_values 60.0} 1.2 1e-12
near wave_falling_between_samples {mu::wave_at $wave_times $wave_values 130.0} 1.4 1e-12
fails wave_missing {mu::read_wave $cases/no_such.txt 1e9} {missing}
fails wave_garbled {mu::read_wave $cases/vc_wave_garbled.txt 1e9} {not a time and a voltage}
fails wave_backwards {mu::read_wave $cases/vc_wave_backwards.txt 1e9} {back in time}
fails wave_outside {mu::wave_at $wave_times $wave_values 500.0} {outside}
