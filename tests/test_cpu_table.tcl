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

# BY CORNER
# conv_fast takes 1.5 CPU minutes at tt (two processes) and 2.0 at ss_cold
set corners [cpu::table [sample_lines $cases/cpu_samples_corners.txt] 1]
near cpu_corner_tt {dict get $corners "makotherm conv_fast tt"} 1.5 1e-9
near cpu_corner_ss_cold {dict get $corners "makotherm conv_fast ss_cold"} 2.0 1e-9
near cpu_corner_fault {dict get $corners "makotherm fault startup_cut ff_hot"} 0.1 1e-9
near cpu_corner_none {dict get $corners "makotherm_core lvs"} 0.2 1e-9
near cpu_corner_total_same {dict get [cpu::table [sample_lines $cases/cpu_samples_corners.txt]] "makotherm conv_fast"} 3.5 1e-9
same cpu_corner_of_plain {cpu::corner_of /x/build/signoff/makotherm/spec/loop_pm/ss_cold_temp_-40} ss_cold_temp_-40
same cpu_corner_of_none {cpu::corner_of /tmp/elsewhere} ""
same cpu_corner_of_sample {cpu::corner_of /x/build/signoff/makotherm/spec/ota_offset/tt_temp_125_sample_12} tt_temp_125
