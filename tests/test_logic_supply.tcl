set cases [file join [file dirname [info script]] cases]
source [file join [file dirname [info script]] .. scripts mu.tcl]
source [file join [file dirname [info script]] .. scripts logic_supply.tcl]

# TICKS PER PERIOD
# counts_known.log counts 240 ticks in each of its first four states, 8 periods a state
near ticks_known {logic_supply::ticks_per_period [mu::read_log $cases/counts_known.log]} 30.0 1e-12
fails ticks_short_log {logic_supply::ticks_per_period [mu::read_log $cases/counts_short.log]} {only 2 counted}

# CURRENT
# 4 pC over the edge clocks and 0.5 pC a tick, 40 ticks of 50 ns: 20 pC in 2 us
near current_known {logic_supply::current_ua -4e-12 -0.5e-12 40 50.0} 10.0 1e-9
near current_charges_swapped {logic_supply::current_ua -0.5e-12 -4e-12 40 50.0} 64.25 1e-9
near current_edges_only {logic_supply::current_ua -4e-12 -0.5e-12 8 50.0} 10.0 1e-9
fails current_sign_slip {logic_supply::current_ua 4e-12 0.5e-12 40 50.0} {drew no charge}
fails current_short_period {logic_supply::current_ua -4e-12 -0.5e-12 6 50.0} {shorter than}
fails current_garbled {logic_supply::current_ua -4e-12 x 40 50.0} {q_tick is not a number}
