# Command bench: fast conversions of the whole converter with its logic, ngspice runs side by side
# at the corner's process, supply and passives. By default they convert at -40, 27 and 125 C, and
# at tt also at 27 C and 3.0 and 3.6 V, and the one-point trim is the 27 C, 3.3 V run. With "fit"
# five runs convert at -40, 0, 27, 85 and 125 C and print mu alone, for the fit of the conversion
# constants. Beside each counted mu the bench prints mu corrected for the charge left on C
# (mu_corr), which the fit uses.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts mu.tcl]
source [file join $root scripts whole_circuit.tcl]
source [file join $root scripts run_ngspice.tcl]
source [file join $root scripts model_params.tcl]

set folder $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)

# POINTS
# label, temperature, VDDA ("" keeps the corner's own)
switch -- [lindex $argv 0] {
    "" {
        set points {cold -40 "" room 27 "" hot 125 ""}
        if {$corner eq "tt"} {
            lappend points low 27 3.0 high 27 3.6
        }
        set trim_label room
    }
    fit {
        set points {minus40 -40 "" 0 0 "" 27 27 "" 85 85 "" 125 125 ""}
        set trim_label ""
    }
    default {
        error "conv_fast.tcl takes no argument or \"fit\", not [lindex $argv 0]"
    }
}

# The -40 C conversions run their junctions without self-heating (selft=0). With it, the kit's
# thermal network gave NaN at ff_hot -40 C in mid-state and stalled the run, as it does at cold.
# The two junctions differ by about 16 mK, which is about 0.1 C after the trim.
set cold_netlist [file join $folder cells_no_self_heating.spice]
whole::without_self_heating $env(SIGNOFF_NETLIST) $cold_netlist

# RUNS
# Each conversion starts at the setting that make tolerance chose for it and falls back on a stop
# (settings::fallback). Which run stops moves with the order of the netlist's devices and with the
# setting, and the settings of every chain read the same within the tolerance of make tolerance.
proc conversion_for {inputs label setting} {
    lassign [dict get $inputs $label] header netlist
    return [whole::conversion_deck [settings::apply $header $setting] $netlist]
}

set chosen [settings::read_chosen [file join $root tolerance settings.txt]]
set jobs {}
set inputs [dict create]
foreach {label temperature vdd} $points {
    set header [whole::header_at $env(SIGNOFF_HEADER) $temperature $vdd]
    set netlist [expr {$temperature < 0 ? $cold_netlist : $env(SIGNOFF_NETLIST)}]
    dict set inputs $label [list $header $netlist]
    set setting [settings::chosen $chosen conversion $corner $temperature \
        [expr {$vdd eq "" ? $env(SIGNOFF_VDD) : $vdd}]]
    lappend jobs $label [file join $folder $label] [settings::fallback $setting]
}
set outcomes [run_ngspice::with_fallback $jobs [list conversion_for $inputs] whole::conversion_result]
set results [dict create]
foreach {label temperature vdd} $points {
    puts [run_ngspice::settings_line conv_fast $label [dict get $outcomes $label]]
    dict set results $label [dict get $outcomes $label result]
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
    set steering_chain [settings::fallback [settings::chosen $chosen steering $corner]]
    set model_folder [file join $folder model]
    file mkdir $model_folder
    set runs [model_params::block_runs $model_folder $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $steering_chain]
    puts [run_ngspice::settings_line conv_fast "the model's steering runs" [dict get $runs steering_run]]
    set files [model_params::write_files $model_folder $runs {27 125}]
    set cold_folder [file join $folder model_cold]
    file mkdir $cold_folder
    set cold_runs [model_params::block_runs $cold_folder $env(SIGNOFF_HEADER) $cold_netlist $steering_chain]
    puts [run_ngspice::settings_line conv_fast "the model's -40 C steering runs" [dict get $cold_runs steering_run]]
    set files [concat [model_params::write_files $cold_folder $cold_runs {-40}] $files]
    foreach label {cold room hot} converted [model_params::convert_logged $model_folder $files] {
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
        if {$label eq $trim_label || ![dict exists $model $label]} continue
        set transistors [mu::trimmed_error [mu::reading [dict get $results $label corrected mu] $constants] \
            $temperature $trim_corrected $trim_temperature]
        set modelled [mu::trimmed_error [mu::reading [dict get $model $label corrected mu] $constants] \
            $temperature $model_trim $trim_temperature]
        puts [format "model_trim_err_%s_c = %.3f" $label [expr {$modelled - $transistors}]]
    }
}
