* RATIO WINDOW
* Window deck after logic_vddd.cir. Clocks 0 and 1 run ratio steps 16 and 17 of N_d/N_c = 152/168,
* after which the divider stops, with a plain charge tick beside each (19 to 21). The comparator
* stays low.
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
tran 1n 106n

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
meas tran pm_low min v(pm) from=5n to=105n
meas tran n_tick find ticks at=104n
meas tran n_period find periods at=104n
meas tran n_phase find phase at=104n
meas tran n_step find steps at=104n
meas tran n_sum find sum_low at=104n
echo "pm stays above $&pm_low V"
echo "phase tick mod 32 $&n_tick, period $&n_period (21 and 0 expected)"
echo "divider phase $&n_phase, step $&n_step, sum mod 32 $&n_sum (0, 18 and 4 expected)"

* WINDOW CHARGE
* The two clocks are ratio steps with a plain tick beside each. A logic that left its expected
* path gives no figure.
let q_ratio = 1
if pm_low > half & n_tick = 21 & n_period = 0 & n_phase = 0 & n_step = 18 & n_sum = 4
  meas tran q_ratio integ i(vvddd) from=5n to=105n
  if q_ratio < 0
    let q_step = q_ratio / 2
    echo "q_step_c = $&q_step"
  end
end
.endc
