# Command bench: fast conversions of the whole converter with its logic, three ngspice runs side by
# side at the corner's process, supply and passives. By default they convert at -40, 27 and 125 C,
# and the one-point trim is the 27 C run. With the argument "supply" they convert at 27 C and 3.0,
# 3.3 and 3.6 V, and the trim is the 3.3 V run. With "fit" five runs convert at -40, 0, 27, 85 and
# 125 C and print mu alone, for the fit of the conversion constants. Beside each counted mu the
# bench prints mu corrected for the charge left on C (mu_corr), which the fit uses.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts mu.tcl]
source [file join $root scripts whole_circuit.tcl]
source [file join $root scripts run_ngspice.tcl]
source [file join $root scripts model_params.tcl]

set folder $env(SIGNOFF_DIR)

# POINTS
# label, temperature, VDDA ("" keeps the corner's own)
switch -- [lindex $argv 0] {
    "" {
        set points {cold -40 "" room 27 "" hot 125 ""}
        set trim_label room
    }
    supply {
        set points {low 27 3.0 nominal 27 3.3 high 27 3.6}
        set trim_label nominal
    }
    fit {
        set points {minus40 -40 "" 0 0 "" 27 27 "" 85 85 "" 125 125 ""}
        set trim_label ""
    }
    default {
        error "conv_fast.tcl takes no argument, \"supply\" or \"fit\", not [lindex $argv 0]"
    }
}

# The -40 C conversions run their junctions without self-heating (selft=0). With it, the kit's
# thermal network gave NaN at ff_hot -40 C in mid-state and stalled the run, as it does at cold.
# The two junctions differ by about 16 mK, which is about 0.1 C after the trim.
set cold_netlist [file join $folder cells_no_self_heating.spice]
whole::without_self_heating $env(SIGNOFF_NETLIST) $cold_netlist

# RUNS
# A conversion that stops on its time step is run once more at reltol 5e-5. Which run stops moves
# with the order of the netlist's devices (one did at ss_cold 27 C, in HBT QB, when the loops
# became a subcircuit of their own), and the tighter tolerance gave the same counts within one tick.
proc conversion_deck {header netlist} {
    return [whole::deck [dict create header $header netlist $netlist \
        stop_us 160 ramp_us 2 release_us 4 saves "v(finished) v(xafe.vc)" \
        control {"set wr_singlescale" "wrdata vc.txt v(xafe.vc)"}]]
}

proc conversion_result {run_folder} {
    set log [mu::read_log [file join $run_folder ctrl_counts.log]]
    set result [mu::conversion $log]
    lassign [mu::read_wave [file join $run_folder vc.txt] 1e9] times values
    dict set result corrected [mu::charge_left $log $times $values]
    return $result
}

set jobs {}
set inputs [dict create]
foreach {label temperature vdd} $points {
    set header [whole::header_at $env(SIGNOFF_HEADER) $temperature $vdd]
    set netlist [expr {$temperature < 0 ? $cold_netlist : $env(SIGNOFF_NETLIST)}]
    dict set inputs $label [list $header $netlist]
    lappend jobs $label [run_ngspice::start [file join $folder $label] [conversion_deck $header $netlist]]
}
set results [dict create]
set failures {}
set retries {}
foreach {label job} $jobs {
    if {[catch {dict set results $label [conversion_result [run_ngspice::finish $job]]} message]} {
        if {[run_ngspice::stopped_on_time_step [file join $folder $label]]} {
            puts "conv_fast: $label stopped on its time step, run again at reltol 5e-5 ($message)"
            lappend retries $label
        } else {
            lappend failures "$label: $message"
        }
    }
}
set jobs {}
foreach label $retries {
    lassign [dict get $inputs $label] header netlist
    lappend jobs $label [run_ngspice::start [file join $folder ${label}_reltol_5e-5] \
        [conversion_deck "$header\n.option reltol=5e-5" $netlist]]
}
foreach {label job} $jobs {
    if {[catch {dict set results $label [conversion_result [run_ngspice::finish $job]]} message]} {
        lappend failures "$label at reltol 5e-5: $message"
    }
}
if {[llength $failures] > 0} {
    error "conversion failed: [join $failures {; }]"
}

# FIGURES
# conversion.txt holds the mu corrected for the charge left on C. It is written before the
# constants are read, so that a fit can use runs made without them.
set channel [open [file join $folder conversion.txt] w]
foreach {label temperature vdd} $points {
    puts $channel "$temperature [dict get $results $label corrected mu]"
    if {$label eq $trim_label} {
        set trim_temperature $temperature
    }
}
close $channel
if {$trim_label eq ""} {
    foreach {label temperature vdd} $points {
        puts [format "mu_%s = %.6f" $label [dict get $results $label mu]]
        puts [format "mu_corr_%s = %.6f" $label [dict get $results $label corrected mu]]
    }
    exit 0
}
set constants [mu::load_constants [file join $root scripts conversion_constants.txt]]
set trim_reading [mu::reading [dict get $results $trim_label mu] $constants]
set trim_corrected [mu::reading [dict get $results $trim_label corrected mu] $constants]

# MODEL AT THIS CORNER
# Block runs of the front end at this corner give the model's parameters at each temperature, and
# the model converts once in fast mode under the same logic. Its -40 C parameters come from block
# runs without self-heating, as the -40 C conversion above runs.
set model [dict create]
if {$trim_label eq "room"} {
    set model_folder [file join $folder model]
    file mkdir $model_folder
    set runs [model_params::block_runs $model_folder $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
    set files [model_params::write_files $model_folder $runs {27 125}]
    set cold_folder [file join $folder model_cold]
    file mkdir $cold_folder
    set cold_runs [model_params::block_runs $cold_folder $env(SIGNOFF_HEADER) $cold_netlist]
    set files [concat [model_params::write_files $cold_folder $cold_runs {-40}] $files]
    foreach {label temperature vdd} $points converted [model_params::convert_logged $model_folder $files] {
        lassign $converted model_mu counts wave
        set log [mu::read_log $counts]
        lassign [mu::read_wave $wave 1.0] times values
        dict set model $label [dict create mu $model_mu corrected [mu::charge_left $log $times $values]]
    }
}

foreach {label temperature vdd} $points {
    set result [dict get $results $label]
    set mu [dict get $result mu]
    set reading [mu::reading $mu $constants]
    set mu_corr [dict get $result corrected mu]
    set reading_corr [mu::reading $mu_corr $constants]
    puts [format "mu_%s = %.6f" $label $mu]
    puts [format "reading_%s_c = %.3f" $label $reading]
    puts [format "raw_err_%s_c = %.3f" $label [expr {$reading - $temperature}]]
    puts [format "t_conv_%s_us = %.3f" $label [dict get $result t_conv_us]]
    puts [format "t_first_%s_us = %.3f" $label [dict get $result t_first_us]]
    puts [format "conv_fast: %s, ticks of charge left on C in states 0 to 3: %s" $label \
        [join [lmap ticks [dict get $result corrected ticks] {format %+.3f $ticks}] " "]]
    puts [format "mu_corr_%s = %.6f" $label $mu_corr]
    puts [format "reading_corr_%s_c = %.3f" $label $reading_corr]
    puts [format "raw_err_corr_%s_c = %.3f" $label [expr {$reading_corr - $temperature}]]
    if {$label ne $trim_label} {
        puts [format "err_%s_c = %.3f" $label \
            [mu::trimmed_error $reading $temperature $trim_reading $trim_temperature]]
        puts [format "err_corr_%s_c = %.3f" $label \
            [mu::trimmed_error $reading_corr $temperature $trim_corrected $trim_temperature]]
    }
    if {[dict exists $model $label]} {
        set model_mu [dict get $model $label mu]
        set model_corr [dict get $model $label corrected mu]
        puts [format "model_mu_%s = %.6f" $label $model_mu]
        puts [format "model_err_%s_pct = %.4f" $label [expr {100.0 * ($model_mu - $mu) / $mu}]]
        puts [format "model_mu_corr_%s = %.6f" $label $model_corr]
    }
}

# MODEL AGAINST THE TRANSISTORS ON THE READING
# Both corrected, each trimmed at its own 27 C conversion
if {[dict size $model] > 0} {
    set model_trim [mu::reading [dict get $model $trim_label corrected mu] $constants]
    foreach {label temperature vdd} $points {
        if {$label eq $trim_label} continue
        set transistors [mu::trimmed_error [mu::reading [dict get $results $label corrected mu] $constants] \
            $temperature $trim_corrected $trim_temperature]
        set modelled [mu::trimmed_error [mu::reading [dict get $model $label corrected mu] $constants] \
            $temperature $model_trim $trim_temperature]
        puts [format "model_trim_err_%s_c = %.3f" $label [expr {$modelled - $transistors}]]
    }
}
