# Command bench: start-up of the whole converter after a 10 us ramp of both supplies, with RST_N
# held low so that the DEM state stays static (state 0). A dead or still-moving PTAT loop prints no figure.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts whole_circuit.tcl]
source [file join $root scripts run_ngspice.tcl]

set header_file [open $env(SIGNOFF_HEADER) r]
set header [read $header_file]
close $header_file

# A bound that the current never crosses keeps its measure at 0, because a failed meas keeps
# its old value.
# In state 0 the single unit feeds RB, so the drop across RB is R_PTAT times the unit current.
# The clock is held: with RST_N low the logic only shows its reset state, and a running clock
# would add a breakpoint every 25 ns to an 80 us run.
set measures {
    "let drop = v(xafe.xloops.xcore.topb) - v(xafe.xloops.xcore.qb)"
    "meas tran drop_final avg drop from=78u to=80u"
    "meas tran drop_late avg drop from=68u to=70u"
    "let imbalance_wave = v(xafe.vsingle) - v(xafe.vtriple)"
    "meas tran imbalance avg imbalance_wave from=78u to=80u"
    "let drop_high = 1.01 * drop_final"
    "let drop_low = 0.99 * drop_final"
    "let t_high = 0"
    "let t_low = 0"
    "meas tran t_high when drop=drop_high cross=last"
    "meas tran t_low when drop=drop_low cross=last"
    "echo \"drop_final_v = $&drop_final\""
    "echo \"drop_late_v = $&drop_late\""
    "echo \"imbalance_v = $&imbalance\""
    "echo \"t_high_s = $&t_high\""
    "echo \"t_low_s = $&t_low\""
}
set deck [whole::deck [dict create header $header netlist $env(SIGNOFF_NETLIST) \
    stop_us 80 release_us 1e6 ramp_us 10 clock held reset_edge_ns 5 \
    saves "v(xafe.xloops.xcore.topb) v(xafe.xloops.xcore.qb) v(xafe.vsingle) v(xafe.vtriple) v(finished)" control $measures]]
set folder [run_ngspice::finish [run_ngspice::start [file join $env(SIGNOFF_DIR) whole] $deck] {t_high t_low}]
puts "startup: the ramp at setting header"

# FIGURE
foreach name {drop_final_v drop_late_v imbalance_v t_high_s t_low_s} {
    set $name [run_ngspice::figure $folder $name]
}
set moving [expr {$drop_final_v > 0 ? abs($drop_final_v - $drop_late_v) / $drop_final_v : 1.0}]
# Half the design drop: 1 uA in 28.4 kohm at 27 C
set half_drop 14.2e-3
puts [format "drop_final_mv = %.3f" [expr {$drop_final_v * 1e3}]]
# A running loop holds the OTA's inputs together, so a loop whose inputs stay apart is not running,
# whatever current flows in RB.
if {abs($imbalance_v) > 5e-3} {
    puts "startup: the PTAT loop does not regulate (OTA inputs [format %.1f [expr {$imbalance_v * 1e3}]] mV apart), so no figure"
} elseif {$drop_final_v < $half_drop} {
    puts "startup: unit current below half its design value, so no figure"
} elseif {$moving > 2e-3} {
    puts "startup: unit current still moving at the end of the run, so no figure"
} else {
    # The last crossing of either 1% bound is where the current enters the band for good.
    set t_in_s [expr {max($t_high_s, $t_low_s)}]
    puts [format "t_start_us = %.3f" [expr {max(0.0, $t_in_s * 1e6 - 10.0)}]]
}
