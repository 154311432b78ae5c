# The logic's VDDD current over a DEM state, from the charge of short transistor windows weighted
# by the ticks of the whole converter's first counted state and the states of a conversion.

namespace eval logic_supply {
    variable periods_per_state 8
    variable edge_clocks 5
    # The divider runs for 20 clocks in every counted state (the closing edge, LOAD and 18 ratio
    # steps) and for 19 more after the last state of a conversion (MEAN, 16 steps of MU, REPORT
    # and the clock on which VALID falls).
    variable divider_state_clocks 20
    variable divider_result_clocks 19
}

# The first counted state of a count log read by mu::read_log, as {time state N_c N_d}: the done
# record of the earliest time, which must be DEM state 0 with no FAULT before it.
proc logic_supply::first_counted_state {log} {
    set first ""
    foreach record [dict get $log done] {
        if {$first eq "" || [lindex $record 0] < [lindex $first 0]} {
            set first $record
        }
    }
    if {$first eq ""} {
        error "no counted state closed in the log"
    }
    lassign $first time state
    if {$state != 0} {
        error "the first counted state is state $state, not state 0"
    }
    foreach fault [dict get $log fault] {
        if {[lindex $fault 0] <= $time} {
            error "the logic raised FAULT at [lindex $fault 0] ns, before the first counted state closed"
        }
    }
    return $first
}

# Mean ticks (charge plus discharge) per oscillation period of the first counted state
proc logic_supply::ticks_per_period {log} {
    variable periods_per_state
    lassign [logic_supply::first_counted_state $log] time state charge discharge
    if {$charge <= 0 || $discharge <= 0} {
        error "state $state has an empty phase (N_c $charge, N_d $discharge)"
    }
    return [expr {double($charge + $discharge) / $periods_per_state}]
}

# The supply window of the first counted state, from t_open to t_close in ns, must start at the
# state's own charge start and last its N_c + N_d clocks, each within a tenth of a clock.
proc logic_supply::check_window {log t_open t_close clock_ns} {
    foreach {name value} [list t_open $t_open t_close $t_close] {
        if {![string is double -strict $value]} {
            error "$name is not a number: $value"
        }
    }
    set record [logic_supply::first_counted_state $log]
    lassign $record time state charge discharge
    set opened [lindex [mu::openings $log [list $record]] 0]
    set tolerance [expr {0.1 * $clock_ns}]
    if {abs($t_open - $opened) > $tolerance} {
        error [format "the window opens at %.1f ns, but the first counted state at %.1f ns" $t_open $opened]
    }
    set clocks [expr {($t_close - $t_open) / $clock_ns}]
    if {abs($clocks - ($charge + $discharge)) > 0.1} {
        error [format "the window lasts %.2f clocks, but the first counted state %d" $clocks \
            [expr {$charge + $discharge}]]
    }
    return $clocks
}

# States of a fast conversion, which is one DEM cycle: as many as the state register of the
# sequencer's source text (rtl/mt_dem_sequencer.sv) can hold.
proc logic_supply::states_per_conversion {sequencer} {
    set ports [regexp -all -inline -line {^\s*output\s+logic\s+\[(\d+):0\]\s+state\M} $sequencer]
    if {[llength $ports] != 2} {
        error "the sequencer has [expr {[llength $ports] / 2}] state ports of the form output logic \[N:0\] state, expected one"
    }
    return [expr {1 << ([lindex $ports 1] + 1)}]
}

# q_edges is the charge of the clocks that hold a period's edges (each way a comparator edge, two
# synchroniser clocks and a PM edge, with one discharge tick between), q_tick that of one plain
# counted tick, q_step that of one ratio step of the divider with the count running beside it, all
# in coulomb as ngspice gives them (negative out of the supply). Every clock of a period beyond
# the edge clocks is a plain tick, and every clock of the divider costs a ratio step's charge
# beyond a plain tick. Returns the supply current in uA of the counting, of the divider and of both.
proc logic_supply::current_ua {q_edges q_tick q_step ticks states clock_ns} {
    variable periods_per_state
    variable edge_clocks
    variable divider_state_clocks
    variable divider_result_clocks
    foreach {name value} [list q_edges $q_edges q_tick $q_tick q_step $q_step ticks $ticks \
            states $states clock_ns $clock_ns] {
        if {![string is double -strict $value]} {
            error "$name is not a number: $value"
        }
    }
    if {$q_edges >= 0 || $q_tick >= 0 || $q_step >= 0} {
        error "the logic drew no charge from VDDD (q_edges $q_edges, q_tick $q_tick, q_step $q_step)"
    }
    if {$q_step >= $q_tick} {
        error "a clock of the divider drew no more than a plain tick (q_step $q_step, q_tick $q_tick)"
    }
    if {$ticks < $edge_clocks} {
        error "a period of $ticks ticks is shorter than its $edge_clocks edge clocks"
    }
    if {![string is integer -strict $states] || $states < 1} {
        error "a conversion of $states states"
    }
    set counting [expr {$periods_per_state * ($q_edges + ($ticks - $edge_clocks) * $q_tick)}]
    set clocks [expr {$divider_state_clocks + double($divider_result_clocks) / $states}]
    set dividing [expr {$clocks * ($q_step - $q_tick)}]
    set state_time [expr {$periods_per_state * $ticks * $clock_ns * 1e-9}]
    set counting_ua [expr {-1e6 * $counting / $state_time}]
    set dividing_ua [expr {-1e6 * $dividing / $state_time}]
    return [dict create counting $counting_ua dividing $dividing_ua total [expr {$counting_ua + $dividing_ua}]]
}

# ROUTED NETLIST
# write_cdl keeps the RTL's names (sequencer.period\[0\], pm$_DFF_PN1_), which ngspice does not
# read as they are. A bit index [k] becomes _k, the name is lower-cased, and every other character
# becomes an underscore.
proc logic_supply::spice_name {name} {
    set name [regsub -all {\[(\d+)\]} [string map [list \\ ""] $name] {_\1}]
    return [string tolower [regsub -all {[^A-Za-z0-9_]} $name _]]
}

# Logical lines of a SPICE or CDL text, continuations joined and comments dropped
proc logic_supply::statements {text} {
    set statements {}
    foreach line [split $text \n] {
        if {[regexp {^\+(.*)$} $line -> rest]} {
            if {[llength $statements] == 0} {
                error "a continuation line opens the netlist"
            }
            lset statements end "[lindex $statements end] $rest"
        } elseif {[string trim $line] ne "" && ![string match {\**} $line]} {
            lappend statements [string trim $line]
        }
    }
    return $statements
}

proc logic_supply::cell_ports {text} {
    set ports [dict create]
    foreach statement [logic_supply::statements $text] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $statement -> name list]} {
            dict set ports [string tolower $name] [string tolower [regexp -all -inline {\S+} $list]]
        }
    }
    return $ports
}

# The routed netlist as a subcircuit with its ports in the given order (SPICE names). Every cell
# must have the same ports in the same order in the kit's CDL, which write_cdl followed, and in
# the kit's SPICE models. Returns the text and the flops, each as instance, register and whether
# the cell holds the register inverted.
proc logic_supply::routed_spice {cdl cdl_cells spice_cells ports name} {
    set cdl_ports [logic_supply::cell_ports $cdl_cells]
    set spice_ports [logic_supply::cell_ports $spice_cells]
    set nodes [dict create]
    set instances [dict create]
    set header ""
    set ended 0
    set lines {}
    set flops {}
    foreach statement [logic_supply::statements $cdl] {
        set words [regexp -all -inline {\S+} $statement]
        if {$ended} {
            error "routed netlist: text after .ENDS: $statement"
        } elseif {[string equal -nocase [lindex $words 0] .subckt]} {
            if {$header ne ""} {
                error "routed netlist: a second subcircuit [lindex $words 1]"
            }
            set header [lrange $words 2 end]
        } elseif {[string equal -nocase [lindex $words 0] .ends]} {
            set ended 1
        } elseif {$header ne "" && [string match {[Xx]*} [lindex $words 0]]} {
            set cell [string tolower [lindex $words end]]
            set connections [lrange $words 1 end-1]
            if {![dict exists $cdl_ports $cell] || ![dict exists $spice_ports $cell]} {
                error "routed netlist: cell $cell is not in both of the kit's libraries"
            }
            if {[dict get $cdl_ports $cell] ne [dict get $spice_ports $cell]} {
                error "cell $cell has ports [dict get $cdl_ports $cell] in the CDL but [dict get $spice_ports $cell] in the SPICE models"
            }
            if {[llength $connections] != [llength [dict get $cdl_ports $cell]]} {
                error "routed netlist: [lindex $words 0] has [llength $connections] connections for the [llength [dict get $cdl_ports $cell]] ports of $cell"
            }
            set raw [string map [list \\ ""] [string range [lindex $words 0] 1 end]]
            set instance x[logic_supply::spice_name $raw]
            if {[dict exists $instances $instance]} {
                error "routed netlist: instances $raw and [dict get $instances $instance] both become $instance"
            }
            dict set instances $instance $raw
            set spice_nodes {}
            foreach node $connections {
                set plain [logic_supply::spice_name $node]
                if {[dict exists $nodes $plain] && [dict get $nodes $plain] ne $node} {
                    error "routed netlist: nets $node and [dict get $nodes $plain] both become $plain"
                }
                dict set nodes $plain $node
                lappend spice_nodes $plain
            }
            lappend lines "$instance [join $spice_nodes] $cell"

            # A flop's instance is named after its register and the cell type that Yosys mapped
            # (n_c\[0\]$_DFF_PN0_). A register that resets to 1 sits inverted in a resetting cell.
            if {[regexp {^sg13g2_(dfrbp|dfrbpq)_\d$} $cell]} {
                set register $raw
                set inverted 0
                if {[regexp {^(.*?)\$_(\w+)$} $raw -> register type]} {
                    set inverted [regexp {^(DFF|DFFE)_[PN][PN]1[PN]?_$} $type]
                }
                lappend flops [list $instance $register $inverted]
            } elseif {[regexp {^sg13g2_(sdf|dl[hl])} $cell]} {
                error "routed netlist: no initial state is known for cell $cell ([lindex $words 0])"
            }
        } else {
            error "routed netlist: line not understood: $statement"
        }
    }
    if {$header eq "" || !$ended} {
        error "routed netlist: no whole subcircuit"
    }

    # PORTS
    set found {}
    foreach port $header {
        set plain [logic_supply::spice_name $port]
        if {[dict exists $nodes $plain] && [dict get $nodes $plain] ne $port} {
            error "routed netlist: nets $port and [dict get $nodes $plain] both become $plain"
        }
        dict set nodes $plain $port
        lappend found $plain
    }
    set missing {}
    foreach port $ports {
        if {$port ni $found} {
            lappend missing $port
        }
    }
    set extra {}
    foreach port $found {
        if {$port ni $ports} {
            lappend extra $port
        }
    }
    if {[llength $missing] > 0 || [llength $extra] > 0 || [llength $found] != [llength $ports]} {
        error "routed netlist: ports missing ([join $missing]) or not expected ([join $extra])"
    }
    set text [join [concat [list ".subckt $name [join $ports]"] $lines [list ".ends $name"]] \n]
    return [dict create text $text flops $flops]
}

# INITIAL STATE
# .ic lines that put every flop of the instance at path in a known state: the registers named in
# state (RTL names with bit, such as sequencer.period[2]) at their value, all others as reset,
# which leaves every resetting cell at 0. A flop stores its bit on node net5 of the kit's cell.
# The lines set the slave latch, which holds while the clock is low, and the operating point
# settles the rest.
proc logic_supply::initial_conditions {flops state path} {
    set lines {}
    set used {}
    foreach flop $flops {
        lassign $flop instance register inverted
        set stored 0
        if {[dict exists $state $register]} {
            set value [dict get $state $register]
            if {$value ni {0 1}} {
                error "register $register: value $value is not a bit"
            }
            set stored [expr {$value ^ $inverted}]
            lappend used $register
        }
        lappend lines ".ic v($path.$instance.net5)=[expr {$stored ? {{vddd}} : 0}]"
    }
    foreach register [dict keys $state] {
        if {$register ni $used} {
            error "no flop holds register $register"
        }
    }
    return [join $lines \n]
}

# Bits of registers given as name, width and value: a one-bit register keeps its name, a wider one
# gets its bit index (sequencer.period 3 5 gives sequencer.period[0] 1, [1] 0 and [2] 1).
proc logic_supply::register_bits {registers} {
    set bits [dict create]
    foreach {name width value} $registers {
        if {![string is integer -strict $value] || $value < 0 || $value >= (1 << $width)} {
            error "register $name: $value does not fit in $width bits"
        }
        if {$width == 1} {
            dict set bits $name $value
        } else {
            for {set bit 0} {$bit < $width} {incr bit} {
                dict set bits "$name\[$bit\]" [expr {($value >> $bit) & 1}]
            }
        }
    }
    return $bits
}
