* TICK WINDOW
* Window deck after logic_vddd.cir. Clock 2 is a plain charge tick, 21 to 22, which changes two
* counter bits as a long count does. The divider is idle at step 18 and the comparator stays low.
Vcmp cmp_src 0 0
Rcmp cmp_src cmp 1k

.control
set num_threads=1
save v(vddd) v(pm) i(vvddd)
save v(xctrl.phase_counter_ticks_0) v(xctrl.phase_counter_ticks_1) v(xctrl.phase_counter_ticks_2) v(xctrl.phase_counter_ticks_3) v(xctrl.phase_counter_ticks_4)
save v(xctrl.sequencer_period_0) v(xctrl.sequencer_period_1) v(xctrl.sequencer_period_2)
save v(xctrl.divider_phase_0) v(xctrl.divider_phase_1) v(xctrl.divider_phase_2)
save v(xctrl.divider_step_0) v(xctrl.divider_step_1) v(xctrl.divider_step_2) v(xctrl.divider_step_3) v(xctrl.divider_step_4)
save v(xctrl.divider_sum_0) v(xctrl.divider_sum_1) v(xctrl.divider_sum_2) v(xctrl.divider_sum_3) v(xctrl.divider_sum_4)
tran 1n 56n

* STATE AT THE END
let half = 0.5 * v(vddd)[0]
let ticks = (v(xctrl.phase_counter_ticks_0) gt half) + 2*(v(xctrl.phase_counter_ticks_1) gt half) + 4*(v(xctrl.phase_counter_ticks_2) gt half) + 8*(v(xctrl.phase_counter_ticks_3) gt half) + 16*(v(xctrl.phase_counter_ticks_4) gt half)
let periods = (v(xctrl.sequencer_period_0) gt half) + 2*(v(xctrl.sequencer_period_1) gt half) + 4*(v(xctrl.sequencer_period_2) gt half)
let phase = (v(xctrl.divider_phase_0) gt half) + 2*(v(xctrl.divider_phase_1) gt half) + 4*(v(xctrl.divider_phase_2) gt half)
let steps = (v(xctrl.divider_step_0) gt half) + 2*(v(xctrl.divider_step_1) gt half) + 4*(v(xctrl.divider_step_2) gt half) + 8*(v(xctrl.divider_step_3) gt half) + 16*(v(xctrl.divider_step_4) gt half)
let sum_low = (v(xctrl.divider_sum_0) gt half) + 2*(v(xctrl.divider_sum_1) gt half) + 4*(v(xctrl.divider_sum_2) gt half) + 8*(v(xctrl.divider_sum_3) gt half) + 16*(v(xctrl.divider_sum_4) gt half)
let pm_low = -1
let n_tick = -1
let n_period = -1
let n_phase = -1
let n_step = -1
let n_sum = -1
meas tran pm_low min v(pm) from=5n to=55n
meas tran n_tick find ticks at=54n
meas tran n_period find periods at=54n
meas tran n_phase find phase at=54n
meas tran n_step find steps at=54n
meas tran n_sum find sum_low at=54n
echo "pm stays above $&pm_low V"
echo "phase tick mod 32 $&n_tick, period $&n_period (22 and 0 expected)"
echo "divider phase $&n_phase, step $&n_step, sum mod 32 $&n_sum (0, 18 and 4 expected)"

* WINDOW CHARGE
* A logic that left its expected path gives no figure.
let q_tick = 1
if pm_low > half & n_tick = 22 & n_period = 0 & n_phase = 0 & n_step = 18 & n_sum = 4
  meas tran q_tick integ i(vvddd) from=5n to=55n
  if q_tick < 0
    echo "q_tick_c = $&q_tick"
  end
end
.endc
