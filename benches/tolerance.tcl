# Command bench (make tolerance): every transient that may take a cheaper simulator setting, run at
# the header's own setting (gear, reltol 1e-4, Sparse) and at each candidate side by side, with no
# fallback. A run that stops is reported as stopped, and where the header's own stops, reltol 5e-5
# is the reference. Rows go to tolerance_rows.txt in the run
# folder for scripts/tolerance.tcl.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts mu.tcl]
source [file join $root scripts whole_circuit.tcl]
source [file join $root scripts run_ngspice.tcl]
source [file join $root scripts model_params.tcl]
source [file join $root scripts precise_error.tcl]
source [file join $root scripts tolerance.tcl]

set folder $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
set constants [mu::load_constants [file join $root scripts conversion_constants.txt]]
set candidates $tolerance::candidates
set rows {}

proc run_outcome {run_folder job finish} {
    if {[catch {{*}$finish [run_ngspice::finish $job]} result]} {
        set cause [run_ngspice::stop_cause $run_folder]
        if {$cause eq ""} {
            error $result
        }
        return [list stopped [dict create cause $cause]]
    }
    return [list ran $result]
}

# SUPPLY BENCH'S CONVERSION
# With the argument "supply", the one counted state of the supply bench alone
if {[lindex $argv 0] eq "supply"} {
    set jobs {}
    foreach setting [concat header [dict get $candidates supply]] {
        set run_folder [file join $folder supply_$setting]
        lappend jobs $setting $run_folder [run_ngspice::start $run_folder \
            [whole::supply_deck [settings::apply [model_params::read_file $env(SIGNOFF_HEADER)] $setting] \
            $env(SIGNOFF_NETLIST)]]
    }
    foreach {setting run_folder job} $jobs {
        lassign [run_outcome $run_folder $job {return -level 0}] status result
        set key [list supply $corner $env(SIGNOFF_TEMP) $env(SIGNOFF_VDD) $setting]
        if {$status eq "stopped"} {
            if {$setting eq "header"} {
                error "the supply bench's conversion stopped at the header's setting"
            }
            lappend rows [concat $key [list stopped $result]]
            continue
        }
        set vdda_ua [expr {-1e6 * [run_ngspice::figure $run_folder vdda_current_a]}]
        set figures [dict merge [dict create vdda_ua [format %.3f $vdda_ua]] [run_ngspice::run_counts $run_folder]]
        if {$setting eq "header"} {
            set reference_ua $vdda_ua
            set verdict reference
        } else {
            set agreement [tolerance::supply $reference_ua $vdda_ua]
            dict set figures pct [format %+.3f [dict get $agreement pct]]
            set verdict [expr {[dict get $agreement agrees] ? "agrees" : "differs"}]
        }
        lappend rows [concat $key [list $verdict $figures]]
    }
    set channel [open [file join $folder tolerance_rows.txt] w]
    foreach row $rows {
        puts $channel $row
        puts "tolerance: $row"
    }
    close $channel
    exit 0
}

# MODEL'S STEERING RUNS
# The part without mismatch, precise mode, as model_precise forms its figure. The DC run keeps the
# header's setting.
set temps [model_params::temperatures]
set steering_settings [concat header [dict get $candidates steering]]
set reference_setting header
for {set index 0} {$index < [llength $steering_settings]} {incr index} {
    set setting [lindex $steering_settings $index]
    set model_folder [file join $folder steering_$setting]
    file mkdir $model_folder
    if {[catch {model_params::block_runs $model_folder $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) [list $setting]} runs]} {
        if {![regexp {stopped on its (time step|time reversal)} $runs -> cause]} {
            error $runs
        }
        if {$setting eq "reltol_5e-5"} {
            error "the steering runs stopped at the header's setting and at reltol 5e-5: $runs"
        }
        if {$setting eq "header"} {
            set reference_setting reltol_5e-5
            set steering_settings [linsert $steering_settings 1 reltol_5e-5]
        }
        lappend rows [list steering $corner - - $setting stopped [dict create cause $cause]]
        continue
    }
    set files [model_params::write_files $model_folder $runs $temps]
    set mus [model_params::convert $model_folder $files 1]
    set readings [lmap mu $mus {mu::reading $mu $constants}]
    set errors [precise::offset_errors $temps $readings 27]
    lassign [precise::worst $temps $errors] inacc where
    set figures [dict create inacc_c [format %.4f $inacc] inacc_at_c $where]
    if {$setting eq $reference_setting} {
        set reference_errors $errors
        set verdict reference
    } else {
        set agreement [tolerance::precise $reference_errors $errors]
        dict set figures worst_difference_c [format %.4f [dict get $agreement worst_c]]
        set verdict [expr {[dict get $agreement agrees] ? "agrees" : "differs"}]
    }
    lappend rows [list steering $corner - - $setting $verdict $figures]
}

# CONVERSIONS
# conv_fast's points, and at tt its supply points and the fit's 0 and 85 C points
set points {cold -40 "" room 27 "" hot 125 ""}
if {$corner eq "tt"} {
    lappend points low 27 3.0 high 27 3.6 fit_0 0 "" fit_85 85 ""
}
set cold_netlist [file join $folder cells_no_self_heating.spice]
whole::without_self_heating $env(SIGNOFF_NETLIST) $cold_netlist

# Three points (every setting of each) side by side at a time
set batches {}
set batch {}
foreach {label temperature vdd} $points {
    lappend batch $label $temperature $vdd
    if {[llength $batch] == 9} {
        lappend batches $batch
        set batch {}
    }
}
if {[llength $batch] > 0} {
    lappend batches $batch
}


# The first round runs the header's setting and every candidate but the perturbed ones, each of
# which runs in a second round only where its plain setting stopped. A point that stops at the
# header's setting is judged against reltol 5e-5, the setting that CI falls back to from it.
set first_round [concat header [lmap setting [dict get $candidates conversion] {
    expr {$setting in [dict values $tolerance::perturbed] ? [continue] : $setting}
}]]
proc run_points {folder env_header cold_netlist netlist_path runs} {
    set jobs {}
    foreach {label temperature vdd setting} $runs {
        set header [whole::header_at $env_header $temperature $vdd]
        set netlist [expr {$temperature < 0 ? $cold_netlist : $netlist_path}]
        set run_folder [file join $folder conversion_${label}_$setting]
        lappend jobs $label $setting $run_folder [run_ngspice::start $run_folder \
            [whole::conversion_deck [settings::apply $header $setting] $netlist]]
    }
    set results {}
    foreach {label setting run_folder job} $jobs {
        lassign [run_outcome $run_folder $job whole::conversion_result] status result
        if {$status eq "ran"} {
            set result [dict merge $result [run_ngspice::run_counts $run_folder]]
        }
        lappend results $label $setting [list $status $result]
    }
    return $results
}

set results [dict create]
foreach batch $batches {
    set runs {}
    foreach {label temperature vdd} $batch {
        foreach setting $first_round {
            lappend runs $label $temperature $vdd $setting
        }
    }
    foreach {label setting outcome} [run_points $folder $env(SIGNOFF_HEADER) $cold_netlist $env(SIGNOFF_NETLIST) $runs] {
        dict set results $label $setting $outcome
    }
}

set runs {}
foreach {label temperature vdd} $points {
    foreach setting $first_round {
        if {[lindex [dict get $results $label $setting] 0] ne "stopped"} continue
        if {[dict exists $tolerance::perturbed $setting]} {
            lappend runs $label $temperature $vdd [dict get $tolerance::perturbed $setting]
        }
        if {$setting eq "header"} {
            lappend runs $label $temperature $vdd reltol_5e-5
        }
    }
}
foreach {label setting outcome} [run_points $folder $env(SIGNOFF_HEADER) $cold_netlist $env(SIGNOFF_NETLIST) $runs] {
    if {$setting eq "reltol_5e-5" && [lindex $outcome 0] ne "ran"} {
        error "the conversion $label stopped at the header's setting and at reltol 5e-5"
    }
    dict set results $label $setting $outcome
}

foreach {label temperature vdd} $points {
    set vdda [expr {$vdd eq "" ? $env(SIGNOFF_VDD) : $vdd}]
    set reference_setting [expr {[dict exists $results $label reltol_5e-5] ? "reltol_5e-5" : "header"}]
    set reference [lindex [dict get $results $label $reference_setting] 1]
    foreach setting [concat header [dict get $candidates conversion] reltol_5e-5] {
        if {![dict exists $results $label $setting]} continue
        lassign [dict get $results $label $setting] status result
        if {$status eq "stopped"} {
            lappend rows [list conversion $corner $temperature $vdda $setting stopped $result]
            continue
        }
        set figures [dict create mu [dict get $result mu] mu_corr [dict get $result corrected mu] \
            reading_corr_c [format %.4f [mu::reading [dict get $result corrected mu] $constants]] \
            cpu_s [dict get $result cpu_s] analysis_s [dict get $result analysis_s] \
            timepoints [dict get $result timepoints] \
            iterations [dict get $result iterations]]
        if {$setting eq $reference_setting} {
            set verdict reference
        } else {
            set agreement [tolerance::conversion $reference $result [list mu::reading_of $constants]]
            dict set figures ticks [format %+.3f [dict get $agreement ticks]]
            dict set figures d_reading_c [format %+.4f [dict get $agreement reading_c]]
            set verdict [expr {[dict get $agreement agrees] ? "agrees" : "differs"}]
        }
        lappend rows [list conversion $corner $temperature $vdda $setting $verdict $figures]
    }
}

# ROWS
set channel [open [file join $folder tolerance_rows.txt] w]
foreach row $rows {
    puts $channel $row
    puts "tolerance: $row"
}
close $channel
