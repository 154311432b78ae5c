set cases [file join [file dirname [info script]] cases]
source [file join [file dirname [info script]] .. scripts mu.tcl]
source [file join [file dirname [info script]] .. scripts tolerance.tcl]
source [file join [file dirname [info script]] .. scripts settings.tcl]

# ONE TICK
# N_c 165 to 168: one tick of the shortest state is 1/(4 * 165) of X
set cycle {{10 0 168 152} {26 1 165 150} {42 2 167 151} {58 3 166 153}}
near tick_known {tolerance::tick_of_x $cycle} [expr {1.0 / 660}] 1e-12
near tick_order {tolerance::tick_of_x [lreverse $cycle]} [expr {1.0 / 660}] 1e-12
fails tick_three_states {tolerance::tick_of_x [lrange $cycle 0 2]} {cycle of 3 states}
fails tick_empty_charge {tolerance::tick_of_x {{10 0 0 152} {26 1 165 150} {42 2 167 151} {58 3 166 153}}} {state 0 has no charge count}

# CONVERSION AGREEMENT
# A linear reading of 1000 C per unit of mu
proc linear_reading {mu} {
    return [expr {1000.0 * $mu}]
}
# mu 0.46: X = 0.851852. One tick is 1/660 of X, 0.001515.
set reference [dict create mu 0.46 corrected [dict create mu 0.46] cycle $cycle]
proc cheaper {mu corrected} {
    return [dict create mu $mu corrected [dict create mu $corrected]]
}
set one_tick_mu [expr {(0.46 / 0.54 + 1.0 / 660) / (1.0 + 0.46 / 0.54 + 1.0 / 660)}]
set two_ticks_mu [expr {(0.46 / 0.54 + 2.0 / 660) / (1.0 + 0.46 / 0.54 + 2.0 / 660)}]
same agree_equal {dict get [tolerance::conversion $reference [cheaper 0.46 0.46] linear_reading] agrees} 1
near agree_one_tick {dict get [tolerance::conversion $reference [cheaper $one_tick_mu 0.46] linear_reading] ticks} 1.0 1e-9
same agree_one_tick_passes {dict get [tolerance::conversion $reference [cheaper $one_tick_mu 0.46] linear_reading] agrees} 1
near agree_two_ticks {dict get [tolerance::conversion $reference [cheaper $two_ticks_mu 0.46] linear_reading] ticks} 2.0 1e-9
same agree_two_ticks_fail {dict get [tolerance::conversion $reference [cheaper $two_ticks_mu 0.46] linear_reading] agrees} 0
near agree_tick_below {dict get [tolerance::conversion [dict replace $reference mu $two_ticks_mu] [cheaper 0.46 0.46] linear_reading] ticks} -2.0 1e-9
# 0.008 C and 0.012 C of corrected reading, both signs
same agree_reading_inside {dict get [tolerance::conversion $reference [cheaper 0.46 0.460008] linear_reading] agrees} 1
same agree_reading_outside {dict get [tolerance::conversion $reference [cheaper 0.46 0.460012] linear_reading] agrees} 0
same agree_reading_outside_below {dict get [tolerance::conversion $reference [cheaper 0.46 0.459988] linear_reading] agrees} 0
near agree_reading_sign {dict get [tolerance::conversion $reference [cheaper 0.46 0.459988] linear_reading] reading_c} -0.012 1e-9
fails agree_mu_garbled {tolerance::conversion $reference [cheaper x 0.46] linear_reading} {mu x is not between}

# SUPPLY AND PRECISE AGREEMENT
near supply_pct {dict get [tolerance::supply 25.0 25.04] pct} 0.16 1e-9
same supply_inside {dict get [tolerance::supply 25.0 25.04] agrees} 1
same supply_outside {dict get [tolerance::supply 25.0 24.94] agrees} 0
fails supply_zero {tolerance::supply 0 25.0} {supply current of 0}
near precise_worst {dict get [tolerance::precise {0.1 -0.2 0.3} {0.12 -0.26 0.31} ] worst_c} 0.06 1e-9
same precise_outside {dict get [tolerance::precise {0.1 -0.2 0.3} {0.12 -0.26 0.31}] agrees} 0
same precise_inside {dict get [tolerance::precise {0.1 -0.2 0.3} {0.12 -0.24 0.31}] agrees} 1
near precise_order {dict get [tolerance::precise {0.12 -0.26 0.31} {0.1 -0.2 0.3}] worst_c} 0.06 1e-9
fails precise_lengths {tolerance::precise {0.1 0.2} {0.1}} {2 errors at the header}
fails precise_garbled {tolerance::precise {0.1 nan?} {0.1 0.2}} {not a number}

# CHOICE
same choose_loosest {tolerance::choose {klu_1e-3 klu} {klu_1e-3 agrees klu agrees}} klu_1e-3
same choose_after_stop {tolerance::choose {klu_1e-3 klu} {klu_1e-3 stopped klu agrees}} klu
same choose_none {tolerance::choose {klu_1e-3 klu} {klu_1e-3 differs klu stopped}} header
fails choose_missing {tolerance::choose {klu_1e-3 klu} {klu_1e-3 differs}} {no verdict for the setting klu}

# CHOSEN SETTINGS FROM ROWS
set rows [tolerance::read_rows $cases/tolerance/rows_known.txt]
set candidates {conversion {klu_1e-3 klu} steering {klu_1e-3 reltol_1e-3 klu_3e-4 reltol_3e-4 klu}}
set lines [tolerance::chosen_lines $rows $candidates]
same chosen_cold_after_stop {lsearch -inline $lines {conversion tt -40 *}} {conversion tt -40 3.3 klu}
same chosen_room_loosest {lsearch -inline $lines {conversion tt 27 *}} {conversion tt 27 3.3 klu_1e-3}
same chosen_hot_header {lsearch -inline $lines {conversion tt 125 *}} {conversion tt 125 3.3 header}
# klu_3e-4 stopped at ss_cold, so reltol_3e-4 is the loosest that agreed at both corners
same chosen_steering {lsearch -all -inline $lines {steering *}} {{steering tt - - reltol_3e-4} {steering ss_cold - - reltol_3e-4}}
fails chosen_no_reference {tolerance::chosen_lines [tolerance::read_rows $cases/tolerance/rows_no_reference.txt] $candidates} {no run at the header's setting}
fails chosen_header_verdict {tolerance::chosen_lines [tolerance::read_rows $cases/tolerance/rows_header_verdict.txt] $candidates} {header .* has the verdict agrees}
fails chosen_twice {tolerance::chosen_lines [concat $rows [lrange $rows 0 0]] $candidates} {two rows of header}
fails rows_garbled {tolerance::read_rows $cases/tolerance/rows_garbled.txt} {line 1 is not understood}
fails rows_bad_verdict {tolerance::read_rows $cases/tolerance/rows_bad_verdict.txt} {line 1 is not understood}
fails rows_missing {tolerance::read_rows $cases/tolerance/no_such_rows.txt} {missing}
same table_stopped_row {lindex [split [tolerance::table [lrange $rows 1 1]] \n] 2} \
    "| conversion | tt | -40 | 3.3 | klu_1e-3 | stopped | stopped on its time step |  |  |  |  |  |  |"
same chosen_header_stopped {tolerance::chosen_lines [tolerance::read_rows $cases/tolerance/rows_header_stopped.txt] $candidates} {{conversion ss_cold 27 3.0 klu}}
fails chosen_two_references {tolerance::chosen_lines [tolerance::read_rows $cases/tolerance/rows_two_references.txt] $candidates} {2 reference runs}
fails chosen_candidate_as_reference {tolerance::chosen_lines [list {conversion tt 27 3.3 header stopped {}} {conversion tt 27 3.3 klu reference {}}] $candidates} {klu .* has the verdict reference}
# klu stopped at -40 C and its perturbed run agreed; at 125 C neither ran to a figure that agreed
same chosen_perturbed {tolerance::chosen_lines {
    {conversion ff_hot -40 3.6 header reference {}}
    {conversion ff_hot -40 3.6 klu_1e-3 differs {}}
    {conversion ff_hot -40 3.6 klu stopped {cause {time step}}}
    {conversion ff_hot -40 3.6 klu_gmin agrees {}}
    {conversion ff_hot 125 3.6 header reference {}}
    {conversion ff_hot 125 3.6 klu_1e-3 stopped {cause {time step}}}
    {conversion ff_hot 125 3.6 klu differs {}}
} $tolerance::candidates} {{conversion ff_hot -40 3.6 klu_gmin} {conversion ff_hot 125 3.6 header}}
same perturbed_of_klu {dict get $tolerance::perturbed klu} klu_gmin
same settings_gmin_lines {settings::apply H klu_gmin} "H\n.option klu\n.option gmin=1e-13"
