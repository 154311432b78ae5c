* Deck body without a title, shared by the three window decks (logic_vddd_ratio.cir,
* logic_vddd_tick.cir and logic_vddd_edges.cir), one of which follows it. It expects before it the
* title, the corner's MOS models (cornerMOSlv included), .param vddd, .include of the kit's
* sg13g2_stdcell.spice and of the routed logic as the subcircuit mt_ctrl_cells, and .ic lines
* that set every flop of the logic (instance xctrl).

* KLU factors the 25,000 equations of the routed logic faster than the default sparse solver.
.option klu

* SUPPLIES
* The loads have their own supply so that only the logic is measured.
Vvddd vddd 0 {vddd}
Vload vddd_load 0 {vddd}
Vvss vss 0 0

* CLOCK, RESET AND MODE
Vclk clk_src 0 PULSE(0 {vddd} 10n 1n 1n 24n 50n)
Rclk clk_src clk 1k
* Clock wire to the clock pins. Without it the run stops with a time step too small at node clk
* in a clock edge.
Cclk_wire clk vss 20f
Vrst rst_n 0 {vddd}
Rmode mode vss 1k

* STARTING STATE
* Each window runs from its own .ic state and starts 5 ns before a rising clock edge, with the
* clock low, so that every flop's slave latch holds the state and the operating point settles
* the rest. Clock k of a window runs from 5 ns + k * 50 ns. The window's own deck gives the
* comparator and the control section.

* LOGIC
Xctrl clk rst_n mode cmp pm sel_0 sel_1 sel_2 sel_3 xj swap
+ mu_0 mu_1 mu_2 mu_3 mu_4 mu_5 mu_6 mu_7 mu_8 mu_9 mu_10 mu_11 mu_12 mu_13 mu_14 mu_15
+ valid fault vddd vss mt_ctrl_cells

* NEXT STAGES
* One inverter a pin stands in for the level shifters and the host.
Xload_pm pm_load pm vddd_load vss sg13g2_inv_1
Xload_sel_0 sel_0_load sel_0 vddd_load vss sg13g2_inv_1
Xload_sel_1 sel_1_load sel_1 vddd_load vss sg13g2_inv_1
Xload_sel_2 sel_2_load sel_2 vddd_load vss sg13g2_inv_1
Xload_sel_3 sel_3_load sel_3 vddd_load vss sg13g2_inv_1
Xload_xj xj_load xj vddd_load vss sg13g2_inv_1
Xload_swap swap_load swap vddd_load vss sg13g2_inv_1
Xload_mu_0 mu_0_load mu_0 vddd_load vss sg13g2_inv_1
Xload_mu_1 mu_1_load mu_1 vddd_load vss sg13g2_inv_1
Xload_mu_2 mu_2_load mu_2 vddd_load vss sg13g2_inv_1
Xload_mu_3 mu_3_load mu_3 vddd_load vss sg13g2_inv_1
Xload_mu_4 mu_4_load mu_4 vddd_load vss sg13g2_inv_1
Xload_mu_5 mu_5_load mu_5 vddd_load vss sg13g2_inv_1
Xload_mu_6 mu_6_load mu_6 vddd_load vss sg13g2_inv_1
Xload_mu_7 mu_7_load mu_7 vddd_load vss sg13g2_inv_1
Xload_mu_8 mu_8_load mu_8 vddd_load vss sg13g2_inv_1
Xload_mu_9 mu_9_load mu_9 vddd_load vss sg13g2_inv_1
Xload_mu_10 mu_10_load mu_10 vddd_load vss sg13g2_inv_1
Xload_mu_11 mu_11_load mu_11 vddd_load vss sg13g2_inv_1
Xload_mu_12 mu_12_load mu_12 vddd_load vss sg13g2_inv_1
Xload_mu_13 mu_13_load mu_13 vddd_load vss sg13g2_inv_1
Xload_mu_14 mu_14_load mu_14 vddd_load vss sg13g2_inv_1
Xload_mu_15 mu_15_load mu_15 vddd_load vss sg13g2_inv_1
Xload_valid valid_load valid vddd_load vss sg13g2_inv_1
Xload_fault fault_load fault vddd_load vss sg13g2_inv_1
