# Counts of the conversion control to mu, the reading in C and the one-point trim.

namespace eval mu {
    variable clock_ns 50.0
    variable mu_slack 3
}

# READ THE COUNT LOG
# Lines: reset_release T | pm_rise T | state_start T K | done T K N_C N_D | valid T MU | fault T
# (T in ns, MU the logic's 16-bit result)
proc mu::read_log {path} {
    if {![file readable $path]} {
        error "count log $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set log [dict create reset_release {} pm_rise {} state_start {} done {} valid {} fault {}]
    set expected [dict create reset_release 2 pm_rise 2 state_start 3 done 5 valid 3 fault 2]
    set number {^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$}
    set index 0
    foreach line [split $text \n] {
        incr index
        set line [string trim $line]
        if {$line eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        set kind [lindex $words 0]
        if {![dict exists $expected $kind] || [llength $words] != [dict get $expected $kind]} {
            error "count log $path line $index is not understood: $line"
        }
        foreach word [lrange $words 1 end] {
            if {![regexp $number $word]} {
                error "count log $path line $index has a bad number: $line"
            }
        }
        if {$kind eq "valid" && (![string is digit -strict [lindex $words 2]]
                || [lindex $words 2] > 65535)} {
            error "count log $path line $index has no 16-bit MU: $line"
        }
        dict lappend log $kind [lrange $words 1 end]
    }
    return $log
}

# MU FROM THE COUNTS
# X is averaged, not mu, because X is linear in I_PTAT and so cancels what the DEM sequence
# alternates. Records are {time state N_c N_d}.
proc mu::from_counts {records} {
    set sum 0.0
    foreach record $records {
        lassign $record time state charge discharge
        if {$charge <= 0 || $discharge <= 0} {
            error "state $state has an empty phase (N_c $charge, N_d $discharge)"
        }
        if {$charge >= 511 || $discharge >= 511} {
            error "state $state has a saturated counter (N_c $charge, N_d $discharge)"
        }
        set sum [expr {$sum + double($discharge) / $charge}]
    }
    set x [expr {$sum / [llength $records]}]
    return [list $x [expr {$x / (1.0 + $x)}]]
}

# THE COUNTED CYCLE
# The logic's own result is the first VALID, which closes the four states counted after reset.
# Returns the VALID time, its MU code and the four done records {time state N_c N_d}.
proc mu::counted_cycle {log} {
    set valids [dict get $log valid]
    if {[llength $valids] == 0} {
        error "the log has no valid line, so the logic gave no result"
    }
    lassign [lindex $valids 0] end code
    foreach fault [dict get $log fault] {
        if {[lindex $fault 0] <= $end} {
            error "the logic raised FAULT at [lindex $fault 0] ns, before its first VALID"
        }
    }
    set cycle {}
    foreach record [dict get $log done] {
        if {[lindex $record 0] <= $end} {
            lappend cycle $record
        }
    }
    if {[llength $cycle] != 4} {
        error "[llength $cycle] counted states before the first VALID, a fast conversion has 4"
    }
    set states [lmap record $cycle {lindex $record 1}]
    if {$states ne {0 1 2 3}} {
        error "the counted states are $states, not one DEM cycle from state 0"
    }
    return [list $end $code $cycle]
}

# The charge start that opens each counted state, and the one that closes the last: five times
proc mu::openings {log cycle} {
    set starts [dict get $log state_start]
    set openings {}
    foreach record $cycle {
        lassign $record done state
        set opened ""
        foreach start $starts {
            lassign $start time start_state
            if {$start_state == $state && $time <= $done} {
                set opened $time
            }
        }
        if {$opened eq "" || ([llength $openings] > 0 && $opened <= [lindex $openings end])} {
            error "no state_start line opens the counted state $state"
        }
        lappend openings $opened
    }
    set closed ""
    foreach start $starts {
        if {[lindex $start 0] > [lindex $openings end]} {
            set closed [lindex $start 0]
            break
        }
    }
    if {$closed eq ""} {
        error "no state_start line closes the last counted state"
    }
    lappend openings $closed
    return $openings
}

# ONE CONVERSION
# The logic's MU truncates each state's X and their mean to 16 fraction bits and then 2^16 mu
# itself, so it lies below 2^16 times the counts' mu by less than 3 and never above it.
proc mu::conversion {log} {
    variable mu_slack
    lassign [mu::counted_cycle $log] end code cycle
    lassign [mu::from_counts $cycle] x mu_counts
    set mu [expr {$code / 65536.0}]
    set below [expr {($mu_counts - $mu) * 65536.0}]
    if {$below < -1e-6 || $below >= $mu_slack} {
        error [format "the logic's MU %d differs from the counts' mu %.8f by %.3f LSB, outside 0 to %d" \
            $code $mu_counts $below $mu_slack]
    }

    set opened [lindex [mu::openings $log $cycle] 0]
    set release [lindex [dict get $log reset_release] 0 0]
    if {$release eq ""} {
        error "the log has no reset_release line"
    }
    return [dict create x $x mu $mu mu_counts $mu_counts \
        t_conv_us [expr {($end - $opened) / 1000.0}] \
        t_first_us [expr {($end - $release) / 1000.0}] states [lmap record $cycle {lindex $record 1}]]
}

# CHARGE LEFT ON C
# A state's counts balance the charge on C only up to what is left on it at the state's end, at
# most about one tick of either slope. vc at the charge start that opens each counted state and
# at the one after it, in ticks of that state's discharge slope, gives the state's X without it:
# X = (N_d + (vc_close - vc_open) / slope) / N_c. times are in ns, values in V.
proc mu::charge_left {log times values} {
    variable clock_ns
    if {[llength $times] < 2 || [llength $times] != [llength $values]} {
        error "the vc wave has [llength $times] times and [llength $values] values"
    }
    lassign [mu::counted_cycle $log] end code cycle
    set openings [mu::openings $log $cycle]
    set rises [lsort -real [lmap rise [dict get $log pm_rise] {lindex $rise 0}]]
    set sum 0.0
    set ticks {}
    set slopes {}
    foreach record $cycle open [lrange $openings 0 3] close [lrange $openings 1 4] {
        lassign $record time state charge discharge
        set periods [lmap rise $rises {expr {$rise >= $open && $rise <= $close ? $rise : [continue]}}]
        if {[llength $periods] < 2 || [lindex $periods 0] != $open || [lindex $periods end] != $close} {
            error "state $state has no pm_rise lines at its opening and closing charge starts"
        }
        set slope [mu::discharge_slope $times $values $periods]
        set left [expr {[mu::wave_at $times $values $close] - [mu::wave_at $times $values $open]}]
        set extra [expr {$left / ($slope * $clock_ns)}]
        lappend ticks $extra
        lappend slopes $slope
        set sum [expr {$sum + ($discharge + $extra) / double($charge)}]
    }
    set x [expr {$sum / 4.0}]
    return [dict create x $x mu [expr {$x / (1.0 + $x)}] ticks $ticks slopes $slopes]
}

# Mean falling slope of vc (V/ns) over the middle half of each discharge. A period runs from one
# charge start to the next, and its discharge from the top of vc to the next charge start.
proc mu::discharge_slope {times values periods} {
    set sum 0.0
    foreach from [lrange $periods 0 end-1] to [lrange $periods 1 end] {
        set top_time ""
        set top -Inf
        foreach time $times value $values {
            if {$time < $from} continue
            if {$time > $to} break
            if {$value > $top} {
                set top $value
                set top_time $time
            }
        }
        if {$top_time eq "" || $to - $top_time <= 0} {
            error "the vc wave has no discharge between [format %.3f $from] and [format %.3f $to] ns"
        }
        set quarter [expr {0.25 * ($to - $top_time)}]
        set early [expr {$top_time + $quarter}]
        set late [expr {$to - $quarter}]
        set fall [expr {([mu::wave_at $times $values $early] - [mu::wave_at $times $values $late]) / ($late - $early)}]
        if {$fall <= 0} {
            error "vc does not fall between [format %.3f $early] and [format %.3f $late] ns"
        }
        set sum [expr {$sum + $fall}]
    }
    return [expr {$sum / ([llength $periods] - 1)}]
}

# vc at one time, interpolated; outside the wave is an error
proc mu::wave_at {times values time} {
    set index [lsearch -bisect -real $times $time]
    if {$index < 0 || $index >= [llength $times] - 1} {
        if {$index == [llength $times] - 1 && [lindex $times end] == $time} {
            return [lindex $values end]
        }
        error "[format %.3f $time] ns lies outside the vc wave"
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times [expr {$index + 1}]]
    set v0 [lindex $values $index]
    set v1 [lindex $values [expr {$index + 1}]]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * double($time - $t0) / double($t1 - $t0)}]
}

# Two columns, time and vc, with the time in s (ngspice's wrdata) or ns (the model's log).
# Returns {times_ns values}.
proc mu::read_wave {path scale_to_ns} {
    if {![file readable $path]} {
        error "vc wave $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set times {}
    set values {}
    set index 0
    foreach line [split $text \n] {
        incr index
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        if {[llength $words] != 2 || ![string is double -strict [lindex $words 0]]
                || ![string is double -strict [lindex $words 1]]
                || [string match -nocase *n* [join $words]]} {
            error "vc wave $path line $index is not a time and a voltage: $line"
        }
        set time [expr {[lindex $words 0] * $scale_to_ns}]
        if {[llength $times] > 0 && $time < [lindex $times end]} {
            error "vc wave $path line $index goes back in time"
        }
        lappend times $time
        lappend values [lindex $words 1]
    }
    if {[llength $times] < 2} {
        error "vc wave $path has no data"
    }
    return [list $times $values]
}

# FIXED CONVERSION
# T = A*mu + B + c2*(mu - mu0)^2, constants from scripts/fit.tcl
proc mu::reading {mu constants} {
    foreach key {a b c2 mu0} {
        if {![dict exists $constants $key]} {
            error "conversion constant $key is missing"
        }
    }
    dict with constants {
        return [expr {$a * $mu + $b + $c2 * ($mu - $mu0) ** 2}]
    }
}

# ONE-POINT OFFSET TRIM
proc mu::trimmed_error {reading temperature trim_reading trim_temperature} {
    set offset [expr {$trim_reading - $trim_temperature}]
    return [expr {$reading - $offset - $temperature}]
}

proc mu::load_constants {path} {
    if {![file readable $path]} {
        error "conversion constants $path are missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set constants [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\w+)\s*=\s*(-?[0-9.]+([eE][-+]?[0-9]+)?)$} $line -> key value]} {
            error "conversion constants $path: line not understood: $line"
        }
        dict set constants $key $value
    }
    return $constants
}

# The reading with the constants first, for use as a command prefix
proc mu::reading_of {constants mu} {
    return [mu::reading $mu $constants]
}
