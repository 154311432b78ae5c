set cases [file join [file dirname [info script]] cases]
source [file join [file dirname [info script]] .. scripts cpu_table.tcl]

proc sample_lines {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

# KNOWN SAMPLES
# pid 100 is sampled at 30 s and then 60 s, pid 101 at 120 s, pid 102 at 9 s and then 6 s
set minutes [cpu::table [sample_lines $cases/cpu_samples.txt]]
near cpu_bench_sums_processes {dict get $minutes "makotherm conv_fast"} 3.0 1e-9
near cpu_largest_sample_counts_last_first {dict get $minutes "makotherm loop_pm"} 0.15 1e-9
set reversed [cpu::table [lreverse [sample_lines $cases/cpu_samples.txt]]]
near cpu_largest_sample_counts_reversed {dict get $reversed "makotherm loop_pm"} 0.15 1e-9
near cpu_bench_sums_reversed {dict get $reversed "makotherm conv_fast"} 3.0 1e-9
near cpu_other_check {dict get $minutes "makotherm_core lvs"} 0.2 1e-9
same cpu_fault_folder {cpu::bench_of /x/build/signoff/makotherm/faults/startup_cut/spec/startup/tt} {makotherm fault startup_cut}
same cpu_unknown_folder {cpu::bench_of /tmp/elsewhere} other

# BAD SAMPLES
fails cpu_garbled_line {cpu::table [sample_lines $cases/cpu_samples_garbled.txt]} {line 2 is not understood}
fails cpu_no_samples {cpu::table {}} {no samples}
fails cpu_file_missing {sample_lines $cases/no_such.txt} {couldn't open}
