set cases [file join [file dirname [info script]] cases]
source [file join [file dirname [info script]] .. scripts mu.tcl]
source [file join [file dirname [info script]] .. scripts logic_supply.tcl]

# FIRST COUNTED STATE
same first_state_known {logic_supply::first_counted_state [mu::read_log $cases/supply_state0.log]} {35911.700 0 170 144}
same first_state_in_order {logic_supply::first_counted_state [mu::read_log $cases/supply_first_differs.log]} {34100.0 0 168 152}
same first_state_reversed {logic_supply::first_counted_state [mu::read_log $cases/supply_first_differs_reversed.log]} {34100.0 0 168 152}
fails first_state_not_zero {logic_supply::first_counted_state [mu::read_log $cases/counts_short.log]} {is state 1, not state 0}
fails first_state_fault {logic_supply::first_counted_state [mu::read_log $cases/supply_fault_first.log]} {FAULT at 30011.700 ns}
fails first_state_none {logic_supply::first_counted_state [mu::read_log $cases/supply_no_done.log]} {no counted state closed}

# TICKS PER PERIOD
# 170 + 144 ticks over 8 periods. In the two-state logs the first state has 320 ticks and the
# second 240, so a mean over both would give 35 and the last state alone 30.
near ticks_known {logic_supply::ticks_per_period [mu::read_log $cases/supply_state0.log]} 39.25 1e-12
near ticks_first_in_order {logic_supply::ticks_per_period [mu::read_log $cases/supply_first_differs.log]} 40.0 1e-12
near ticks_first_reversed {logic_supply::ticks_per_period [mu::read_log $cases/supply_first_differs_reversed.log]} 40.0 1e-12
near ticks_cycle_log {logic_supply::ticks_per_period [mu::read_log $cases/counts_known.log]} 30.0 1e-12
fails ticks_empty_phase {logic_supply::ticks_per_period [mu::read_log $cases/supply_empty_phase.log]} {empty phase \(N_c 174, N_d 0\)}
fails ticks_no_state {logic_supply::ticks_per_period [mu::read_log $cases/supply_no_done.log]} {no counted state closed}

# SUPPLY WINDOW
# State 0 of supply_state0.log opens at 20161.7 ns and lasts 314 clocks of 50 ns. The window's
# nodes cross half VDDD about half a nanosecond after the logic's clock edge.
near window_known {logic_supply::check_window [mu::read_log $cases/supply_state0.log] 20162.2 35862.4 50.0} 314.0 0.01
fails window_late {logic_supply::check_window [mu::read_log $cases/supply_state0.log] 20212.2 35862.4 50.0} {opens at 20212.2 ns, but the first counted state at 20161.7 ns}
fails window_short {logic_supply::check_window [mu::read_log $cases/supply_state0.log] 20162.2 35812.4 50.0} {lasts 313.00 clocks, but the first counted state 314}
fails window_other_state {logic_supply::check_window [mu::read_log $cases/supply_first_differs.log] 34050.5 46050.5 50.0} {opens at 34050.5 ns}
fails window_garbled {logic_supply::check_window [mu::read_log $cases/supply_state0.log] 20162.2 x 50.0} {t_close is not a number}

# STATES OF A CONVERSION
proc sequencer {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [logic_supply::states_per_conversion $text]
}
# The RTL declares state before sel, the eight-state case after it
same states_rtl {sequencer [file join [file dirname [info script]] .. rtl mt_dem_sequencer.sv]} 4
same states_eight {sequencer $cases/sequencer_eight.sv} 8
fails states_no_port {sequencer $cases/sequencer_no_state.sv} {has 0 state ports}
fails states_two_ports {sequencer $cases/sequencer_two_states.sv} {has 2 state ports}

# CURRENT
# 4 pC over the five edge clocks, 0.5 pC a tick, 1.5 pC a divider clock, 40 ticks of 50 ns:
# 172 pC of counting in a 16 us state, and 20 + 19/4 divider clocks of 1 pC beyond a tick each
proc current {part args} {
    return [dict get [logic_supply::current_ua {*}$args] $part]
}
near current_counting {current counting -4e-12 -0.5e-12 -1.5e-12 40 4 50.0} 10.75 1e-9
near current_dividing {current dividing -4e-12 -0.5e-12 -1.5e-12 40 4 50.0} 1.546875 1e-9
near current_total {current total -4e-12 -0.5e-12 -1.5e-12 40 4 50.0} 12.296875 1e-9
near current_precise {current dividing -4e-12 -0.5e-12 -1.5e-12 40 64 50.0} 1.268554688 1e-9
near current_edges_tick_swapped {current counting -0.5e-12 -4e-12 -5e-12 40 4 50.0} 70.25 1e-9
near current_edges_only {current counting -4e-12 -0.5e-12 -1.5e-12 5 4 50.0} 16.0 1e-9
fails current_tick_step_swapped {current total -4e-12 -1.5e-12 -0.5e-12 40 4 50.0} {no more than a plain tick}
fails current_sign_slip {current total 4e-12 0.5e-12 1.5e-12 40 4 50.0} {drew no charge}
fails current_short_period {current total -4e-12 -0.5e-12 -1.5e-12 4 4 50.0} {shorter than}
fails current_no_states {current total -4e-12 -0.5e-12 -1.5e-12 40 0 50.0} {a conversion of 0 states}
fails current_garbled {current total -4e-12 x -1.5e-12 40 4 50.0} {q_tick is not a number}

# REGISTER BITS
same bits_known {logic_supply::register_bits {sequencer.period 3 5 pm 1 0}} \
    {{sequencer.period[0]} 1 {sequencer.period[1]} 0 {sequencer.period[2]} 1 pm 0}
# A later entry of the same register overrides the earlier one, as the starting states rely on
same bits_override {logic_supply::register_bits {sequencer.period 3 5 pm 1 0 sequencer.period 3 2}} \
    {{sequencer.period[0]} 0 {sequencer.period[1]} 1 {sequencer.period[2]} 0 pm 0}
fails bits_too_wide {logic_supply::register_bits {sequencer.period 3 8}} {does not fit in 3 bits}

# ROUTED NETLIST
proc routed {cdl cells ports} {
    global cases
    set texts {}
    foreach name [list $cdl cells_known.cdl $cells] {
        set channel [open [file join $cases $name] r]
        lappend texts [read $channel]
        close $channel
    }
    return [logic_supply::routed_spice {*}$texts $ports mt_ctrl_cells]
}
set routed_ports {clk rst_n pm count_0 count_1 vdd vss}

same routed_names {logic_supply::spice_name {sequencer.period\[2\]$_DFF_PN0_}} sequencer_period_2__dff_pn0_
same routed_ports_reordered {lindex [split [dict get [routed routed_known.cdl cells_known.spice $routed_ports] text] \n] 0} \
    ".subckt mt_ctrl_cells clk rst_n pm count_0 count_1 vdd vss"
same routed_flop_line {lindex [split [dict get [routed routed_known.cdl cells_known.spice $routed_ports] text] \n] 2} \
    "xcount_1__dff_pn0_ count_1 clknet_0_clk next_1 rst_n vdd vss sg13g2_dfrbpq_1"
same routed_flops {dict get [routed routed_known.cdl cells_known.spice $routed_ports] flops} \
    {{xcount_0__dff_pn0_ {count[0]} 0} {xcount_1__dff_pn0_ {count[1]} 0} {xpm__dff_pn1_ pm 1}}
fails routed_cell_ports_swapped {routed routed_known.cdl cells_swapped.spice $routed_ports} {ports q clk d .* but q d clk}
fails routed_port_missing {routed routed_known.cdl cells_known.spice {clk rst_n pm count_0 count_1 count_2 vdd vss}} {missing \(count_2\)}
fails routed_port_extra {routed routed_known.cdl cells_known.spice {clk rst_n pm count_0 vdd vss}} {not expected \(count_1\)}
fails routed_names_collide {routed routed_collision.cdl cells_known.spice $routed_ports} {both become count_1}
fails routed_garbled {routed routed_garbled.cdl cells_known.spice $routed_ports} {not understood: M12}
fails routed_latch_unknown {routed routed_latch.cdl cells_known.spice $routed_ports} {no initial state is known for cell sg13g2_dlhq_1}

# INITIAL STATE
# count[1] set, pm cleared: pm resets to 1 and sits inverted, so its stored bit is high
set routed_flops [dict get [routed routed_known.cdl cells_known.spice $routed_ports] flops]
same initial_known {logic_supply::initial_conditions $routed_flops {count[1] 1 pm 0} xctrl} \
    [join {{.ic v(xctrl.xcount_0__dff_pn0_.net5)=0} {.ic v(xctrl.xcount_1__dff_pn0_.net5)={vddd}} {.ic v(xctrl.xpm__dff_pn1_.net5)={vddd}}} \n]
same initial_reset {logic_supply::initial_conditions $routed_flops {} xctrl} \
    [join {{.ic v(xctrl.xcount_0__dff_pn0_.net5)=0} {.ic v(xctrl.xcount_1__dff_pn0_.net5)=0} {.ic v(xctrl.xpm__dff_pn1_.net5)=0}} \n]
fails initial_unknown_register {logic_supply::initial_conditions $routed_flops {count[2] 1} xctrl} {no flop holds register count\[2\]}
fails initial_not_a_bit {logic_supply::initial_conditions $routed_flops {count[1] 2} xctrl} {not a bit}
