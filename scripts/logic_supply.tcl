# The logic's VDDD current over a real oscillation period, from the charge of short transistor
# windows weighted by the ticks that the whole converter counted.

namespace eval logic_supply {
    variable periods_per_state 8
    variable edge_clocks 8
}

# Mean ticks (charge plus discharge) per oscillation period over the counted DEM cycle of a count
# log read by mu::read_log.
proc logic_supply::ticks_per_period {log} {
    variable periods_per_state
    set records [lrange [dict get $log done] 0 3]
    if {[llength $records] < 4} {
        error "only [llength $records] counted states in the log, a DEM cycle needs 4"
    }
    set ticks 0
    foreach record $records {
        lassign $record time state charge discharge
        if {$charge <= 0 || $discharge <= 0} {
            error "state $state has an empty phase (N_c $charge, N_d $discharge)"
        }
        incr ticks [expr {$charge + $discharge}]
    }
    return [expr {double($ticks) / (4 * $periods_per_state)}]
}

# q_edges is the charge of the clocks that hold a period's edges (a comparator edge, the
# synchroniser, a PM edge each way), q_tick that of one plain counted tick, both in coulomb as
# ngspice gives them (negative out of the supply). Every clock of a period beyond the edge clocks
# is a plain tick. The result is the supply current in uA.
proc logic_supply::current_ua {q_edges q_tick ticks clock_ns} {
    variable edge_clocks
    foreach {name value} [list q_edges $q_edges q_tick $q_tick ticks $ticks clock_ns $clock_ns] {
        if {![string is double -strict $value]} {
            error "$name is not a number: $value"
        }
    }
    if {$q_edges >= 0 || $q_tick >= 0} {
        error "the logic drew no charge from VDDD (q_edges $q_edges, q_tick $q_tick)"
    }
    if {$ticks < $edge_clocks} {
        error "a period of $ticks ticks is shorter than its $edge_clocks edge clocks"
    }
    set charge [expr {$q_edges + ($ticks - $edge_clocks) * $q_tick}]
    return [expr {-1e6 * $charge / ($ticks * $clock_ns * 1e-9)}]
}
