set cases [file join [file dirname [info script]] cases]
source [file join [file dirname [info script]] .. scripts run_ngspice.tcl]

proc log_fault {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [run_ngspice::fault $text]
}

proc log_fault_allowing {path may_fail} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [run_ngspice::fault $text $may_fail]
}

same ngspice_clean_run {log_fault $cases/ngspice_clean.log} ""
same ngspice_own_stop_is_clean {log_fault $cases/ngspice_stopped.log} ""
same ngspice_own_stop_as_pause_is_clean {log_fault $cases/ngspice_paused.log} ""
same ngspice_pause_without_stop_fails {log_fault $cases/ngspice_paused_unasked.log} "doAnalyses: pause requested"
same ngspice_nonconvergence_fails {log_fault $cases/ngspice_nonconvergence.log} "doAnalyses: Too many iterations without convergence"
same ngspice_timestep_fails {regexp {Timestep too small} [log_fault $cases/ngspice_timestep.log]} 1
same ngspice_reversal_after_stop_fails {regexp {time reversal} [log_fault $cases/ngspice_reversal.log]} 1
same ngspice_error_line_fails {regexp {unknown subckt} [log_fault $cases/ngspice_error_line.log]} 1
same ngspice_listed_measure_may_fail {log_fault_allowing $cases/ngspice_measure_failed.log {t_high t_low}} ""
same ngspice_unlisted_measure_fails {regexp {measure\s+t_high} [log_fault $cases/ngspice_measure_failed.log]} 1
fails ngspice_log_missing {run_ngspice::finish [list /nonexistent [open |true r]]} {couldn't open}

# FIGURES FROM A LOG
near figure_read {run_ngspice::figure $cases/run_figures idd_vdda_ua} -2.831e-05 1e-12
near figure_plain {run_ngspice::figure $cases/run_figures moving} 0.0004 1e-12
fails figure_garbled {run_ngspice::figure $cases/run_figures idd_vddd_afe_ua} {no figure idd_vddd_afe_ua}
fails figure_absent {run_ngspice::figure $cases/run_figures t_start_us} {no figure t_start_us}
fails figure_meas_line_is_not_the_figure {run_ngspice::figure $cases/run_figures idd_vdda} {no figure idd_vdda}

# WHY A RUN STOPPED
set stop_run [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] mt_stop_[pid]]
file mkdir $stop_run
foreach {name log expected} {
    stop_cause_time_step ngspice_timestep.log "time step"
    stop_cause_reversal ngspice_reversal.log "time reversal"
    stop_cause_nonconvergence ngspice_nonconvergence.log ""
    stop_cause_clean ngspice_clean.log ""
} {
    same $name {
        file copy -force $cases/$log [file join $stop_run ngspice.log]
        run_ngspice::stop_cause $stop_run
    } $expected
}
fails stop_cause_log_missing {run_ngspice::stop_cause [file join $cases no_such_run]} {couldn't open}

# COUNTS OF A RUN
# 3 min 18.25 s of user and 1.5 s of system time in the children
same run_counts_known {
    file copy -force $cases/ngspice_counts.log [file join $stop_run ngspice.log]
    file copy -force $cases/cpu_times_known.txt [file join $stop_run cpu_times.txt]
    run_ngspice::run_counts $stop_run
} {iterations 147997 timepoints 50135 analysis_s 198.25 cpu_s 199.75}
fails run_counts_times_short {
    file copy -force $cases/cpu_times_short.txt [file join $stop_run cpu_times.txt]
    run_ngspice::run_counts $stop_run
} {holds no times of the children}
fails run_counts_times_missing {
    file delete [file join $stop_run cpu_times.txt]
    run_ngspice::run_counts $stop_run
} {couldn't open}
same run_ngspice_times_of_a_run {
    set job [run_ngspice::start [file join $stop_run real] "times run\n.end"]
    catch {run_ngspice::finish $job}
    expr {[run_ngspice::cpu_seconds [file join $stop_run real cpu_times.txt]] >= 0.0}
} 1
fails run_counts_garbled {
    file copy -force $cases/ngspice_counts_garbled.log [file join $stop_run ngspice.log]
    run_ngspice::run_counts $stop_run
} {no 'Transient timepoints'}
fails run_counts_absent {
    file copy -force $cases/ngspice_clean.log [file join $stop_run ngspice.log]
    run_ngspice::run_counts $stop_run
} {no 'Transient iterations'}
file delete -force $stop_run

# FALLBACK
# A stand-in for ngspice: each deck names the log that its run leaves.
set fallback_root [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] mt_fallback_[pid]]
rename run_ngspice::start run_ngspice::start_ngspice
proc run_ngspice::start {folder deck} {
    file mkdir $folder
    file copy -force [file join $::cases $deck] [file join $folder ngspice.log]
    return [list $folder [open |true r]]
}
# Logs by label and setting
set fallback_logs {
    a,klu_1e-3 ngspice_timestep.log  a,header ngspice_clean.log
    b,klu_1e-3 ngspice_clean.log
    c,klu_1e-3 ngspice_reversal.log  c,header ngspice_timestep.log  c,reltol_5e-5 ngspice_clean.log
    d,klu_1e-3 ngspice_error_line.log
    e,header ngspice_timestep.log  e,reltol_5e-5 ngspice_timestep.log
}
proc fallback_deck {label setting} {
    return [dict get $::fallback_logs $label,$setting]
}
proc fallback_jobs {labels} {
    set jobs {}
    foreach label $labels {
        set first [expr {$label eq "e" ? "header" : "klu_1e-3"}]
        lappend jobs $label [file join $::fallback_root $label] [list $first header reltol_5e-5]
    }
    return $jobs
}
set outcome [run_ngspice::with_fallback [fallback_jobs {a b c}] fallback_deck {file tail}]
same fallback_after_a_stop {dict get $outcome a setting} header
same fallback_stop_recorded {dict get $outcome a stopped} {klu_1e-3 {time step}}
same fallback_own_folder {dict get $outcome a result} a_header
same fallback_first_setting_kept {list [dict get $outcome b setting] [dict get $outcome b stopped] [dict get $outcome b result]} {klu_1e-3 {} b}
same fallback_two_stops {dict get $outcome c stopped} {klu_1e-3 {time reversal} header {time step}}
same fallback_last_setting {dict get $outcome c setting} reltol_5e-5
same fallback_line {run_ngspice::settings_line conv_fast c [dict get $outcome c]} \
    "conv_fast: c at setting reltol_5e-5 after klu_1e-3 (stopped on its time reversal), header (stopped on its time step)"
same fallback_line_plain {run_ngspice::settings_line conv_fast b [dict get $outcome b]} "conv_fast: b at setting klu_1e-3"
fails fallback_other_failure {run_ngspice::with_fallback [fallback_jobs {b d}] fallback_deck {file tail}} {d at klu_1e-3: .*unknown subckt}
fails fallback_chain_ends {run_ngspice::with_fallback [fallback_jobs {e}] fallback_deck {file tail}} {e stopped on its time step at reltol_5e-5, the last}
rename run_ngspice::start ""
rename run_ngspice::start_ngspice run_ngspice::start
file delete -force $fallback_root
