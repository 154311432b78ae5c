# Command bench: precise-mode inaccuracy of the real-number model over -40 to 125 C, with its
# parameters from block runs of the front end at this corner and mismatch sample.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts whole_circuit.tcl]
source [file join $root scripts run_ngspice.tcl]
source [file join $root scripts mu.tcl]
source [file join $root scripts model_params.tcl]
source [file join $root scripts precise_error.tcl]
source [file join $root scripts mismatch_group.tcl]

set folder $env(SIGNOFF_DIR)
set trim_temp 27

# MISMATCH OF ONE GROUP
# With a group named, the block runs take a copy of the netlist with mm_ok=0 on every device
# outside that group.
set netlist $env(SIGNOFF_NETLIST)
set group [lindex $argv 0]
if {$group ne ""} {
    lassign [mismatch_group::hold [model_params::read_file $netlist] $group] text devices
    set netlist [file join $folder cells_$group.spice]
    set channel [open $netlist w]
    puts -nonewline $channel $text
    close $channel
    set counts [mismatch_group::counts $devices]
    puts "model_precise: mismatch in group $group only, [dict get $counts $group] of [llength $devices] devices\
        ([join [lmap {name count} $counts {list $name $count}] {, }])"
}

# BLOCK RUNS AND PARAMETER FILES
set chosen [settings::read_chosen [file join $root tolerance settings.txt]]
set steering_setting [settings::chosen $chosen steering $env(SIGNOFF_CORNER)]
set runs [model_params::block_runs $folder $env(SIGNOFF_HEADER) $netlist [settings::fallback $steering_setting]]
puts [run_ngspice::settings_line model_precise steering [dict get $runs steering_run]]
set temps [model_params::temperatures]
set files [model_params::write_files $folder $runs $temps]

# PRECISE CONVERSIONS
set mus [model_params::convert $folder $files 1]
set constants [mu::load_constants [file join $root scripts conversion_constants.txt]]
set readings [lmap mu $mus {mu::reading $mu $constants}]

# FIGURES
set errors [precise::offset_errors $temps $readings $trim_temp]
lassign [precise::worst $temps $errors] inacc where
lassign [precise::gain_trim $temps $mus $trim_temp [list mu::reading_of $constants]] factor gain_errors
lassign [precise::worst $temps $gain_errors] inacc_gain where_gain
foreach temp $temps mu $mus error $errors {
    puts [format "model: %7.2f C  mu %.6f  trimmed error %+.3f C" $temp $mu $error]
}
puts "model_precise: figures from the real-number model in precise mode, parameters from block runs at this corner"
puts [format "inacc_c = %.4f" $inacc]
puts [format "inacc_at_c = %.2f" $where]
puts [format "inacc_gain_c = %.4f" $inacc_gain]
puts [format "gain_trim = %.6f" $factor]
puts [format "raw_err_room_c = %.4f" [expr {[lindex $readings [lsearch -real $temps $trim_temp]] - $trim_temp}]]
puts [format "err_cold_c = %.4f" [lindex $errors [lsearch -real $temps -40]]]
puts [format "err_hot_c = %.4f" [lindex $errors [lsearch -real $temps 125]]]
if {$group ne ""} {
    puts "group_devices = [dict get $counts $group]"
}
