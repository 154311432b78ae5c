* Deck body without a title. It expects before it the title, the corner's MOS models (cornerMOSlv
* included), .param vddd, and .include of the kit's sg13g2_stdcell.spice and of
* build/logic/mt_ctrl_synth.spice, which holds the subcircuit mt_ctrl_cells.

* SUPPLIES
* The loads have their own supply so that only the logic is measured.
Vvddd vddd 0 {vddd}
Vload vddd_load 0 {vddd}
Vvss vss 0 0

* CLOCK, RESET AND MODE
Vclk clk_src 0 PULSE(0 {vddd} 10n 1n 1n 24n 50n)
Rclk clk_src clk 1k
* Clock wire to the twelve clock pins. Without it the run stops with a time step too small at
* node clk in a clock edge.
Cclk_wire clk vss 20f
* Reset is released before the first clock edge, so the logic runs from the third edge (110 ns).
Vrst rst_src 0 PWL(0 0 2n 0 3n {vddd})
Rrst rst_src rst_n 1k
Rmode mode vss 1k

* COMPARATOR
* The first period after reset is measured. It belongs to the discarded DEM state, in which the
* tick counters and the sequencer's period count run exactly as in a counted state, so no lead-in
* is needed. Each phase lasts four clocks, the fewest that hold the comparator edge, the two
* synchroniser flops and the pm edge. Every edge sits 20 ns after a rising clock edge.
Vcmp cmp_src 0 PWL(0 0 130n 0 131n {vddd} 330n {vddd} 331n 0)
Rcmp cmp_src cmp 1k

* LOGIC
Xctrl clk rst_n mode cmp pm sel_0 sel_1 sel_2 sel_3 xj swap
+ n_c_0 n_c_1 n_c_2 n_c_3 n_c_4 n_c_5 n_c_6 n_c_7 n_c_8
+ n_d_0 n_d_1 n_d_2 n_d_3 n_d_4 n_d_5 n_d_6 n_d_7 n_d_8
+ state_0 state_1 done vddd vss mt_ctrl_cells

* NEXT STAGES
* One inverter a pin stands in for the level shifters and the divider.
Xload_pm pm_load pm vddd_load vss sg13g2_inv_1
Xload_sel_0 sel_0_load sel_0 vddd_load vss sg13g2_inv_1
Xload_sel_1 sel_1_load sel_1 vddd_load vss sg13g2_inv_1
Xload_sel_2 sel_2_load sel_2 vddd_load vss sg13g2_inv_1
Xload_sel_3 sel_3_load sel_3 vddd_load vss sg13g2_inv_1
Xload_xj xj_load xj vddd_load vss sg13g2_inv_1
Xload_swap swap_load swap vddd_load vss sg13g2_inv_1
Xload_n_c_0 n_c_0_load n_c_0 vddd_load vss sg13g2_inv_1
Xload_n_c_1 n_c_1_load n_c_1 vddd_load vss sg13g2_inv_1
Xload_n_c_2 n_c_2_load n_c_2 vddd_load vss sg13g2_inv_1
Xload_n_c_3 n_c_3_load n_c_3 vddd_load vss sg13g2_inv_1
Xload_n_c_4 n_c_4_load n_c_4 vddd_load vss sg13g2_inv_1
Xload_n_c_5 n_c_5_load n_c_5 vddd_load vss sg13g2_inv_1
Xload_n_c_6 n_c_6_load n_c_6 vddd_load vss sg13g2_inv_1
Xload_n_c_7 n_c_7_load n_c_7 vddd_load vss sg13g2_inv_1
Xload_n_c_8 n_c_8_load n_c_8 vddd_load vss sg13g2_inv_1
Xload_n_d_0 n_d_0_load n_d_0 vddd_load vss sg13g2_inv_1
Xload_n_d_1 n_d_1_load n_d_1 vddd_load vss sg13g2_inv_1
Xload_n_d_2 n_d_2_load n_d_2 vddd_load vss sg13g2_inv_1
Xload_n_d_3 n_d_3_load n_d_3 vddd_load vss sg13g2_inv_1
Xload_n_d_4 n_d_4_load n_d_4 vddd_load vss sg13g2_inv_1
Xload_n_d_5 n_d_5_load n_d_5 vddd_load vss sg13g2_inv_1
Xload_n_d_6 n_d_6_load n_d_6 vddd_load vss sg13g2_inv_1
Xload_n_d_7 n_d_7_load n_d_7 vddd_load vss sg13g2_inv_1
Xload_n_d_8 n_d_8_load n_d_8 vddd_load vss sg13g2_inv_1
Xload_state_0 state_0_load state_0 vddd_load vss sg13g2_inv_1
Xload_state_1 state_1_load state_1 vddd_load vss sg13g2_inv_1
Xload_done done_load done vddd_load vss sg13g2_inv_1

.control
set num_threads=1
save v(vddd) v(pm) i(vvddd)
save v(xctrl.charge_counter_count_0) v(xctrl.charge_counter_count_1) v(xctrl.charge_counter_count_2) v(xctrl.charge_counter_count_3) v(xctrl.charge_counter_count_4) v(xctrl.charge_counter_count_5) v(xctrl.charge_counter_count_6) v(xctrl.charge_counter_count_7) v(xctrl.charge_counter_count_8)
save v(xctrl.discharge_counter_count_0) v(xctrl.discharge_counter_count_1) v(xctrl.discharge_counter_count_2) v(xctrl.discharge_counter_count_3) v(xctrl.discharge_counter_count_4) v(xctrl.discharge_counter_count_5) v(xctrl.discharge_counter_count_6) v(xctrl.discharge_counter_count_7) v(xctrl.discharge_counter_count_8)
save v(xctrl.sequencer_period_0) v(xctrl.sequencer_period_1) v(xctrl.sequencer_period_2)

* Clock k runs from 5 ns + k * 50 ns, 5 ns before its rising edge, where the logic is quiet.
* Clocks 2 to 9 hold the four charge ticks that end in the pm fall and the four discharge ticks
* that end in the pm rise and the sequencer step. Clocks 10 to 13 are plain charge ticks 4 to 8.
tran 1n 706n

* TICKS AND EDGES
let half = 0.5 * v(vddd)[0]
let ticks_c = (v(xctrl.charge_counter_count_0) gt half) + 2*(v(xctrl.charge_counter_count_1) gt half) + 4*(v(xctrl.charge_counter_count_2) gt half) + 8*(v(xctrl.charge_counter_count_3) gt half) + 16*(v(xctrl.charge_counter_count_4) gt half) + 32*(v(xctrl.charge_counter_count_5) gt half) + 64*(v(xctrl.charge_counter_count_6) gt half) + 128*(v(xctrl.charge_counter_count_7) gt half) + 256*(v(xctrl.charge_counter_count_8) gt half)
let ticks_d = (v(xctrl.discharge_counter_count_0) gt half) + 2*(v(xctrl.discharge_counter_count_1) gt half) + 4*(v(xctrl.discharge_counter_count_2) gt half) + 8*(v(xctrl.discharge_counter_count_3) gt half) + 16*(v(xctrl.discharge_counter_count_4) gt half) + 32*(v(xctrl.discharge_counter_count_5) gt half) + 64*(v(xctrl.discharge_counter_count_6) gt half) + 128*(v(xctrl.discharge_counter_count_7) gt half) + 256*(v(xctrl.discharge_counter_count_8) gt half)
let periods = (v(xctrl.sequencer_period_0) gt half) + 2*(v(xctrl.sequencer_period_1) gt half) + 4*(v(xctrl.sequencer_period_2) gt half)
let t_fall = -1
let t_rise = -1
let n_charge = -1
let n_discharge = -1
let n_period = -1
meas tran t_fall when v(pm)=$&half fall=1
meas tran t_rise when v(pm)=$&half rise=1
meas tran n_charge find ticks_c at=704n
meas tran n_discharge find ticks_d at=704n
meas tran n_period find periods at=704n
echo "pm falls at $&t_fall s and rises at $&t_rise s (clocks 5 and 9 expected)"
echo "$&n_charge charge and $&n_discharge discharge ticks, period count $&n_period (8, 4 and 1 expected)"

* WINDOW CHARGES
* The bench script weights these by the ticks per period that the whole converter counted in the
* same bench run. Every tick outside the eight edge clocks costs the mean of ticks 4 to 8, which
* change two counter bits per tick, as a long count does. Both counters are the same circuit, so a
* discharge tick is taken at this cost too. The report at the end of a state (restart, 20 result
* flops clocked once, done) is left out. In a run of two-clock periods it added about 1 pC, 0.6% of
* a state's charge.
let q_edges = 1
let q_plain = 1
* A logic that miscounts gives no figure
if t_fall > 260n & t_fall < 265n & t_rise > 460n & t_rise < 465n & n_charge = 8 & n_discharge = 4 & n_period = 1
  meas tran q_edges integ i(vvddd) from=105n to=505n
  meas tran q_plain integ i(vvddd) from=505n to=705n
  if q_edges < 0 & q_plain < 0
    let q_tick = q_plain / 4
    echo "q_edges_c = $&q_edges"
    echo "q_tick_c = $&q_tick"
  end
end
.endc
