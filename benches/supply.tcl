# Command bench: supply current of the macro. VDDA and the level shifters' VDDD come from the whole
# converter over its first counted DEM state; the logic's VDDD comes from its routed netlist as
# transistors.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts whole_circuit.tcl]
source [file join $root scripts run_ngspice.tcl]
source [file join $root scripts mu.tcl]
source [file join $root scripts logic_supply.tcl]
source [file join $root scripts settings.tcl]

set folder $env(SIGNOFF_DIR)
set header_file [open $env(SIGNOFF_HEADER) r]
set header [read $header_file]
close $header_file

# WHOLE CIRCUIT
# One counted DEM state (whole::supply_deck), at the setting that make tolerance chose
set chosen [settings::read_chosen [file join $root tolerance settings.txt]]
set whole_chain [settings::fallback [settings::chosen $chosen supply $env(SIGNOFF_CORNER) $env(SIGNOFF_TEMP) $env(SIGNOFF_VDD)]]

# LOGIC AS TRANSISTORS
# make flow leaves the routed logic from OpenROAD's write_cdl in build/flow.
set cdl [file join $root build flow results ihp-sg13g2 mt_ctrl base 6_final.cdl]
if {![file exists $cdl]} {
    error "$cdl is missing: run make flow"
}
set stdcell_dir $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set ports [list clk rst_n mode cmp pm sel_0 sel_1 sel_2 sel_3 xj swap]
for {set bit 0} {$bit < 16} {incr bit} {
    lappend ports mu_$bit
}
lappend ports valid fault vdd vss
set texts {}
foreach path [list $cdl $stdcell_dir/cdl/sg13g2_stdcell.cdl $stdcell_dir/spice/sg13g2_stdcell.spice \
        [file join $root benches logic_vddd.cir] [file join $root rtl mt_dem_sequencer.sv]] {
    set channel [open $path r]
    lappend texts [read $channel]
    close $channel
}
lassign $texts cdl_text cdl_cells spice_cells body sequencer
set routed [logic_supply::routed_spice $cdl_text $cdl_cells $spice_cells $ports mt_ctrl_cells]
set logic_folder [file join $folder logic]
file mkdir $logic_folder
set logic_netlist [file join $logic_folder mt_ctrl_routed.spice]
set channel [open $logic_netlist w]
puts $channel [dict get $routed text]
close $channel

# STARTING STATES
# The ratio window starts in the first period of state 2, charging with 19 ticks in the phase,
# and the divider at ratio step 16 of N_d/N_c = 152/168 with X of states 0 and 1 in its sum, as
# the RTL holds them there. Synthesis merged sequencer.state[1] into swap, xj into
# sequencer.state[0] and dropped divider.partial[15]. The tick and edges windows start where the
# RTL stands 100 and 150 ns later, after two ratio steps (a quotient bit of 1, then 0) and one
# plain tick.
set ratio_state {
    reset_sync.meta 1 1  reset_sync.q 1 1
    cmp_sync_flops.meta 1 0  cmp_sync_flops.q 1 0  pm 1 1
    phase_counter.ticks 9 19
    sequencer.period 3 0  sequencer.state[0] 1 0  sequencer.swap 1 1  sequencer.sel 4 4
    sequencer.counted 1 1
    totals.charge_total 9 168  totals.discharge_total 9 152
    totals.last_charge 6 21  totals.last_discharge 6 19
    divider.phase 3 2  divider.step 5 16  divider.partial 15 104  divider.divisor 19 168
    divider.sum 24 118274
}
set divider_idle {divider.phase 3 0  divider.step 5 18  divider.partial 15 80  divider.sum 24 118276}
set start_states [dict create \
    ratio $ratio_state \
    tick [concat $ratio_state $divider_idle {phase_counter.ticks 9 21}] \
    edges [concat $ratio_state $divider_idle {phase_counter.ticks 9 22}]]

# LOGIC DECKS
set states [logic_supply::states_per_conversion $sequencer]
set logic_decks [dict create]
foreach window {ratio tick edges} {
    set channel [open [file join $root benches logic_vddd_$window.cir] r]
    set window_text [read $channel]
    close $channel
    set ic [logic_supply::initial_conditions [dict get $routed flops] \
        [logic_supply::register_bits [dict get $start_states $window]] xctrl]
    dict set logic_decks $window [join [list "Mako-Therm logic supply current, $window window" \
        $header ".include $stdcell_dir/spice/sg13g2_stdcell.spice" ".include $logic_netlist" $ic \
        $body $window_text ".end"] \n]
}

# RUNS
# Three runs at a time at most. The tick window starts once the whole circuit, the shortest of
# the first three, is done.
proc supply_deck_for {header netlist label setting} {
    return [whole::supply_deck [settings::apply $header $setting] $netlist]
}
set edges_job [run_ngspice::start [file join $logic_folder edges] [dict get $logic_decks edges]]
set ratio_job [run_ngspice::start [file join $logic_folder ratio] [dict get $logic_decks ratio]]
set whole_run [dict get [run_ngspice::with_fallback [list whole [file join $folder whole] $whole_chain] \
    [list supply_deck_for $header $env(SIGNOFF_NETLIST)] {return -level 0}] whole]
puts [run_ngspice::settings_line supply "VDDA, the whole circuit" $whole_run]
puts "supply: the routed logic's windows at setting header with KLU (benches/logic_vddd.cir)"
set whole_folder [dict get $whole_run result]
set tick_job [run_ngspice::start [file join $logic_folder tick] [dict get $logic_decks tick]]
set tick_folder [run_ngspice::finish $tick_job]
set ratio_folder [run_ngspice::finish $ratio_job]
set edges_folder [run_ngspice::finish $edges_job]

# FIGURES
# ngspice gives a source's current flowing into its + node, so supply current is its negative.
set vdda_ua [expr {-1e6 * [run_ngspice::figure $whole_folder vdda_current_a]}]
set vddd_afe_ua [expr {-1e6 * [run_ngspice::figure $whole_folder vddd_afe_current_a]}]
set log [mu::read_log [file join $whole_folder ctrl_counts.log]]
logic_supply::check_window $log [expr {1e9 * [run_ngspice::figure $whole_folder t_open_s]}] \
    [expr {1e9 * [run_ngspice::figure $whole_folder t_close_s]}] $mu::clock_ns
set ticks [logic_supply::ticks_per_period $log]
set logic_ua [logic_supply::current_ua [run_ngspice::figure $edges_folder q_edges_c] \
    [run_ngspice::figure $tick_folder q_tick_c] [run_ngspice::figure $ratio_folder q_step_c] \
    $ticks $states $mu::clock_ns]
puts [format "ticks_per_period = %.4f" $ticks]
puts [format "states_per_conversion = %d" $states]
puts [format "idd_vdda_ua = %.3f" $vdda_ua]
puts [format "idd_vddd_afe_ua = %.3f" $vddd_afe_ua]
puts [format "idd_vddd_logic_counting_ua = %.3f" [dict get $logic_ua counting]]
puts [format "idd_vddd_logic_dividing_ua = %.3f" [dict get $logic_ua dividing]]
puts [format "idd_vddd_logic_ua = %.3f" [dict get $logic_ua total]]
puts [format "idd_ua = %.3f" [expr {$vdda_ua + $vddd_afe_ua + [dict get $logic_ua total]}]]
