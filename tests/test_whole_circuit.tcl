set cases [file join [file dirname [info script]] cases]
source [file join [file dirname [info script]] .. scripts whole_circuit.tcl]

set moved [whole::header_at $cases/header_corner.spice 27]
same header_temperature_moved {regexp -all -line {^\.temp 27$} $moved} 1
same header_old_temperature_gone {regexp -all -line {^\.temp -40$} $moved} 0
same header_supply_kept {regexp -all -line {^\.param vdd=3.0$} $moved} 1
set trimmed [whole::header_at $cases/header_corner.spice 27 3.3]
same header_supply_moved {regexp -all -line {^\.param vdd=3.3$} $trimmed} 1
same header_logic_supply_kept {regexp -all -line {^\.param vddd=1.08$} $trimmed} 1
fails header_two_temperatures {whole::header_at $cases/header_two_temps.spice 27} {2 .temp lines}
fails header_missing {whole::header_at $cases/no_such.spice 27} {couldn't open}

# DECK OPTIONS
set options [dict create header [whole::header_at $cases/header_corner.spice 27] netlist cells.spice \
    stop_us 10 release_us 4 saves "v(finished)" control {}]
set deck [whole::deck $options]
same deck_keeps_corner_options {regexp -all {reltol=1e-4} $deck} 1
same deck_clock_running {regexp -line {^Vclk clk_src 0 PULSE\(} $deck} 1
same deck_clock_held {regexp -line {^Vclk clk_src 0 0$} [whole::deck [dict replace $options clock held]]} 1
same deck_reset_falls_once {regexp -line {^Vrst rst_src 0 PWL\(0 \{vddd\} 5n \{vddd\} 6n 0 } [whole::deck [dict replace $options reset_edge_ns 5]]} 1
fails deck_bad_clock {whole::deck [dict replace $options clock stopped]} {clock must be}

# JUNCTIONS WITHOUT SELF-HEATING
set copy [file join [file dirname [info script]] .. build tests junctions.spice]
file mkdir [file dirname $copy]
same self_heating_both_junctions {whole::without_self_heating $cases/netlist_junctions.spice $copy} 2
set channel [open $copy r]; set copied [read $channel]; close $channel
same self_heating_off_on_qa {regexp -line {^xqa qa qa vss vss npn13G2 nx=1 selft=0$} $copied} 1
same self_heating_resistor_untouched {regexp -all {selft} [lindex [split $copied \n] 1]} 0
fails self_heating_no_junction {whole::without_self_heating $cases/netlist_no_junction.spice $copy} {no npn13G2}
fails self_heating_netlist_missing {whole::without_self_heating $cases/no_such.spice $copy} {couldn't open}
