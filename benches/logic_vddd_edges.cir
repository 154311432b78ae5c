* EDGES WINDOW
* Window deck after logic_vddd.cir. Clocks 0 to 4 hold both PM edges, each a comparator edge, two
* synchroniser clocks and the PM edge, with one discharge tick between them and the sequencer step
* on the PM rise. Each comparator edge sits 3 ns before a rising clock edge, so that its
* synchroniser clock is the one that holds it. The divider is idle at step 18.
Vcmp cmp_src 0 PWL(0 0 7n 0 8n {vddd} 107n {vddd} 108n 0)
Rcmp cmp_src cmp 1k

.control
set num_threads=1
save v(vddd) v(pm) i(vvddd)
save v(xctrl.phase_counter_ticks_0) v(xctrl.phase_counter_ticks_1) v(xctrl.phase_counter_ticks_2) v(xctrl.phase_counter_ticks_3) v(xctrl.phase_counter_ticks_4)
save v(xctrl.sequencer_period_0) v(xctrl.sequencer_period_1) v(xctrl.sequencer_period_2)
save v(xctrl.divider_phase_0) v(xctrl.divider_phase_1) v(xctrl.divider_phase_2)
save v(xctrl.divider_step_0) v(xctrl.divider_step_1) v(xctrl.divider_step_2) v(xctrl.divider_step_3) v(xctrl.divider_step_4)
save v(xctrl.divider_sum_0) v(xctrl.divider_sum_1) v(xctrl.divider_sum_2) v(xctrl.divider_sum_3) v(xctrl.divider_sum_4)
tran 1n 256n

* STATE AT THE END
let half = 0.5 * v(vddd)[0]
let ticks = (v(xctrl.phase_counter_ticks_0) gt half) + 2*(v(xctrl.phase_counter_ticks_1) gt half) + 4*(v(xctrl.phase_counter_ticks_2) gt half) + 8*(v(xctrl.phase_counter_ticks_3) gt half) + 16*(v(xctrl.phase_counter_ticks_4) gt half)
let periods = (v(xctrl.sequencer_period_0) gt half) + 2*(v(xctrl.sequencer_period_1) gt half) + 4*(v(xctrl.sequencer_period_2) gt half)
let phase = (v(xctrl.divider_phase_0) gt half) + 2*(v(xctrl.divider_phase_1) gt half) + 4*(v(xctrl.divider_phase_2) gt half)
let steps = (v(xctrl.divider_step_0) gt half) + 2*(v(xctrl.divider_step_1) gt half) + 4*(v(xctrl.divider_step_2) gt half) + 8*(v(xctrl.divider_step_3) gt half) + 16*(v(xctrl.divider_step_4) gt half)
let sum_low = (v(xctrl.divider_sum_0) gt half) + 2*(v(xctrl.divider_sum_1) gt half) + 4*(v(xctrl.divider_sum_2) gt half) + 8*(v(xctrl.divider_sum_3) gt half) + 16*(v(xctrl.divider_sum_4) gt half)
let t_fall = -1
let t_rise = -1
let n_tick = -1
let n_period = -1
let n_phase = -1
let n_step = -1
let n_sum = -1
meas tran t_fall when v(pm)=$&half fall=1
meas tran t_rise when v(pm)=$&half rise=1
meas tran n_tick find ticks at=254n
meas tran n_period find periods at=254n
meas tran n_phase find phase at=254n
meas tran n_step find steps at=254n
meas tran n_sum find sum_low at=254n
echo "pm falls at $&t_fall s and rises at $&t_rise s (clocks 2 and 4 expected)"
echo "phase tick mod 32 $&n_tick, period $&n_period (1 and 1 expected)"
echo "divider phase $&n_phase, step $&n_step, sum mod 32 $&n_sum (0, 18 and 4 expected)"

* WINDOW CHARGE
* A logic that left its expected path gives no figure.
let q_edges = 1
if t_fall > 110n & t_fall < 115n & t_rise > 210n & t_rise < 215n & n_tick = 1 & n_period = 1 & n_phase = 0 & n_step = 18 & n_sum = 4
  meas tran q_edges integ i(vvddd) from=5n to=255n
  if q_edges < 0
    echo "q_edges_c = $&q_edges"
  end
end
.endc
