# Command bench: supply current of the macro. VDDA and the level shifters' VDDD come from the whole
# converter over its counted DEM cycle; the logic's VDDD comes from its synthesised netlist as transistors.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts whole_circuit.tcl]
source [file join $root scripts run_ngspice.tcl]
source [file join $root scripts mu.tcl]
source [file join $root scripts logic_supply.tcl]

set folder $env(SIGNOFF_DIR)
set header_file [open $env(SIGNOFF_HEADER) r]
set header [read $header_file]
close $header_file

# WHOLE CIRCUIT
set measures {
    "meas tran t_open when v(counting)=0.6 rise=1"
    "meas tran t_close when v(finished)=0.6 rise=1"
    "meas tran idd_vdda avg i(vvdda) from=$&t_open to=$&t_close"
    "meas tran idd_vddd_afe avg i(vvddd) from=$&t_open to=$&t_close"
    "echo \"vdda_current_a = $&idd_vdda\""
    "echo \"vddd_afe_current_a = $&idd_vddd_afe\""
}
set deck [whole::deck [dict create header $header netlist $env(SIGNOFF_NETLIST) \
    stop_us 160 ramp_us 2 release_us 4 saves "v(finished) v(counting) i(vvdda) i(vvddd)" control $measures]]
set whole_job [run_ngspice::start [file join $folder whole] $deck]

# LOGIC AS TRANSISTORS
set logic_netlist [file join $root build logic mt_ctrl_synth.spice]
if {![file exists $logic_netlist]} {
    error "$logic_netlist is missing: run make logic"
}
set body_file [open [file join $root benches logic_vddd.cir] r]
set body [read $body_file]
close $body_file
set stdcells $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
set logic_deck [join [list "Mako-Therm logic supply current" $header ".include $stdcells" \
    ".include $logic_netlist" $body ".end"] \n]
set logic_job [run_ngspice::start [file join $folder logic] $logic_deck]

# FIGURES
set whole_folder [run_ngspice::finish $whole_job]
set logic_folder [run_ngspice::finish $logic_job]
# ngspice gives a source's current flowing into its + node, so supply current is its negative.
set vdda_ua [expr {-1e6 * [run_ngspice::figure $whole_folder vdda_current_a]}]
set vddd_afe_ua [expr {-1e6 * [run_ngspice::figure $whole_folder vddd_afe_current_a]}]
set ticks [logic_supply::ticks_per_period [mu::read_log [file join $whole_folder ctrl_counts.log]]]
set vddd_logic_ua [logic_supply::current_ua [run_ngspice::figure $logic_folder q_edges_c] \
    [run_ngspice::figure $logic_folder q_tick_c] $ticks $mu::clock_ns]
puts [format "ticks_per_period = %.4f" $ticks]
puts [format "idd_vdda_ua = %.3f" $vdda_ua]
puts [format "idd_vddd_afe_ua = %.3f" $vddd_afe_ua]
puts [format "idd_vddd_logic_ua = %.3f" $vddd_logic_ua]
puts [format "idd_ua = %.3f" [expr {$vdda_ua + $vddd_afe_ua + $vddd_logic_ua}]]
