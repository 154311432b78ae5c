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
set time_step_run [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] mt_time_step_[pid]]
file mkdir $time_step_run
same ngspice_stopped_on_time_step {
    file copy -force $cases/ngspice_timestep.log [file join $time_step_run ngspice.log]
    run_ngspice::stopped_on_time_step $time_step_run
} 1
same ngspice_nonconvergence_is_no_time_step {
    file copy -force $cases/ngspice_nonconvergence.log [file join $time_step_run ngspice.log]
    run_ngspice::stopped_on_time_step $time_step_run
} 0
same ngspice_clean_is_no_time_step {
    file copy -force $cases/ngspice_clean.log [file join $time_step_run ngspice.log]
    run_ngspice::stopped_on_time_step $time_step_run
} 0
file delete -force $time_step_run
fails ngspice_time_step_log_missing {run_ngspice::stopped_on_time_step [file join $cases no_such_run]} {couldn't open}
fails ngspice_log_missing {run_ngspice::finish [list /nonexistent [open |true r]]} {couldn't open}

# FIGURES FROM A LOG
near figure_read {run_ngspice::figure $cases/run_figures idd_vdda_ua} -2.831e-05 1e-12
near figure_plain {run_ngspice::figure $cases/run_figures moving} 0.0004 1e-12
fails figure_garbled {run_ngspice::figure $cases/run_figures idd_vddd_afe_ua} {no figure idd_vddd_afe_ua}
fails figure_absent {run_ngspice::figure $cases/run_figures t_start_us} {no figure t_start_us}
fails figure_meas_line_is_not_the_figure {run_ngspice::figure $cases/run_figures idd_vdda} {no figure idd_vdda}
