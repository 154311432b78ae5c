source [file join [file dirname [info script]] .. scripts budget.tcl]

set cases [file join [file dirname [info script]] cases]
set root $cases/budget

# SIGMA
near sigma_known {budget::sigma {1.0 2.0 4.0}} 1.5275252 1e-6
near sigma_order_free {budget::sigma {4.0 1.0 2.0}} 1.5275252 1e-6
near sigma_shift_free {budget::sigma {-26.0 -25.0 -23.0}} 1.5275252 1e-6
near sigma_equal {budget::sigma {0.3 0.3}} 0.0 1e-12
fails sigma_one_value {budget::sigma {0.3}} {2 values or more}

# ONE LOG
set values [budget::read_log [budget::log_path $root core 2] core]
near log_raw {dict get $values raw_err_room_c} 2.0 1e-9
near log_hot {dict get $values err_hot_c} 0.2 1e-9
near log_cold {dict get $values err_cold_c} 1.0 1e-9
near log_devices {dict get $values group_devices} 30 0
fails log_missing {budget::read_log $cases/budget_log_absent.log core} {missing}
fails log_garbled {budget::read_log $cases/budget_log_garbled.log core} {err_hot_c is not a number}
fails log_nan {budget::read_log $cases/budget_log_nan.log core} {raw_err_room_c is not a number}
fails log_twice {budget::read_log $cases/budget_log_twice.log core} {err_hot_c 2 times}
fails log_no_figure {budget::read_log $cases/budget_log_no_cold.log core} {err_cold_c 0 times}
fails log_other_group {budget::read_log $cases/budget_log_other_group.log core} {group otas, not core}

# SUMMARY OF A GROUP
# Three samples: untrimmed 1, 2, 4; hot 0.1, 0.2, 0.3; cold -1, 1, 0
set row [lindex [budget::summary $root core 3] 0]
same summary_group {lrange $row 0 2} {core 30 3}
near summary_raw {lindex $row 3} 1.5275252 1e-6
near summary_hot {lindex $row 4} 0.1 1e-9
near summary_cold {lindex $row 5} 1.0 1e-9
fails summary_too_few_samples {budget::summary $root core 4} {no log of sample 4 of 4}
fails summary_group_missing {budget::summary $root {core otas} 3} {group otas has no log of sample 1}

# TABLE
set table [budget::table [list {core 30 3 1.5275 0.1 1.0} {otas 16 3 0.4 0.3 0.0}]]
same table_row {lindex [split $table \n] 2} {| core | 30 | 3 | 1.528 | 0.100 | 1.000 |}
same table_root_sum_of_squares {lindex [split $table \n] end} {| root sum of squares | | | 1.579 | 0.316 | 1.000 |}
