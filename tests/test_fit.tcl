source [file join [file dirname [info script]] .. scripts fit.tcl]

# Points on T = 800 mu - 333 + 50 (mu - mu0)^2, mu0 the mu of the point nearest 27 C

set a 800.0; set b -333.0; set c2 50.0; set mu27 0.45
set curve {}
foreach mu [list $mu27 0.30 0.62 0.38 0.55] {
    lappend curve [list [expr {$a * $mu + $b + $c2 * ($mu - $mu27) ** 2}] $mu]
}

set fitted [fit::conversion $curve]
near fit_recovers_slope {dict get $fitted a} 800.0 1e-6
near fit_recovers_offset {dict get $fitted b} -333.0 1e-6
near fit_recovers_curvature {dict get $fitted c2} 50.0 1e-5
near fit_mu0_at_27 {dict get $fitted mu0} $mu27 1e-12
near fit_order_free {dict get [fit::conversion [lreverse $curve]] a} 800.0 1e-6
near fit_three_points_exact {dict get [fit::conversion [lrange $curve 0 2]] c2} 50.0 1e-5

# Falling curve mirrored about 27 C, to catch a sign slip
set falling {}
foreach point $curve {
    lassign $point temperature mu
    lappend falling [list [expr {54.0 - $temperature}] $mu]
}
near fit_falling_slope {dict get [fit::conversion $falling] a} -800.0 1e-6

fails fit_two_points {fit::conversion [lrange $curve 0 1]} {at least 3}
fails fit_garbled_point {fit::conversion [list {27 0.4} {x 0.3} {125 0.6}]} {not a temperature}
fails fit_mu_out_of_range {fit::conversion [list {27 0.4} {-40 1.3} {125 0.6}]} {outside}
fails fit_singular {fit::conversion [list {27 0.4} {27 0.4} {27 0.4}]} {singular}
fails fit_file_missing {fit::read_points [list /nonexistent/conversion.txt]} {couldn't open}

# POINTS FROM CONVERSION FILES
set cases [file join [file dirname [info script]] cases]
set read [fit::read_points [list $cases/conversion_three.txt]]
same points_all_lines_read {llength $read} 3
same points_order_kept {lindex $read 2} {125 0.582}
same points_two_files {llength [fit::read_points [list $cases/conversion_three.txt $cases/conversion_three.txt]]} 6
fails points_garbled_line {fit::read_points [list $cases/conversion_garbled.txt]} {not one temperature}
fails points_none {fit::read_points {}} {no points}
