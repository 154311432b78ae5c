Level shifter edges at the integrator's steering switches
.include ../../cells/mt_lvlup.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
vsupply vdda 0 {vdd}
vlogic vddd 0 {vddd}

* DRIVE
* The logic's output buffer gives the shifter its real edges from VDDD.
vpm pm_src 0 PWL(0 0 20n 0 20.1n {vddd} 120n {vddd} 120.1n 0)
xdrive in pm_src vddd 0 sg13g2_buf_1

* DEVICE
xup vdda vddd 0 in int intb vdda 0 mt_lvlup  ; preset as the PM shifter in mt_afe

* INTEGRATOR LOAD
* The four steering switches of mt_integrator with their channels at the middle of the vc swing,
* plus the route's estimate from mt_afe.
vmid mid 0 1.3
xsp_c mid intb mid vdda sg13_hv_pmos w=1u l=0.5u
xsp_d mid int mid vdda sg13_hv_pmos w=1u l=0.5u
xsn_c mid intb mid 0 sg13_hv_nmos w=1u l=0.5u
xsn_d mid int mid 0 sg13_hv_nmos w=1u l=0.5u
xw_int int 0 cparasitic c=10f
xw_intb intb 0 cparasitic c=10f

.control
set num_threads=1
save v(in) v(int) v(intb)
tran 10p 220n

* Each delay runs from the shifter's input at half VDDD to an output at half VDDA.
let half_high = @vsupply[dc]/2
let half_low = @vlogic[dc]/2
let t_in_up = -1
let t_in_down = -1
let t_int_up = -1
let t_int_down = -1
let t_intb_up = -1
let t_intb_down = -1
meas tran t_in_up when v(in)=half_low rise=1
meas tran t_in_down when v(in)=half_low fall=1
meas tran t_int_up when v(int)=half_high rise=1
meas tran t_int_down when v(int)=half_high fall=1
meas tran t_intb_down when v(intb)=half_high fall=1
meas tran t_intb_up when v(intb)=half_high rise=1

let ok_in = (t_in_up gt 0) and (t_in_down gt t_in_up)
let ok_int = (t_int_up gt t_in_up) and (t_int_up lt t_in_down) and (t_int_down gt t_in_down)
let ok_intb = (t_intb_down gt t_in_up) and (t_intb_down lt t_in_down) and (t_intb_up gt t_in_down)
if ok_in and ok_int and ok_intb
  let out_rise = 1e9*(t_int_up - t_in_up)
  let out_fall = 1e9*(t_int_down - t_in_down)
  let outb_rise = 1e9*(t_intb_up - t_in_down)
  let outb_fall = 1e9*(t_intb_down - t_in_up)
  echo "delay_out_rise_ns = $&out_rise"
  echo "delay_out_fall_ns = $&out_fall"
  echo "delay_outb_rise_ns = $&outb_rise"
  echo "delay_outb_fall_ns = $&outb_fall"

  * intb switches C itself: its fall starts a charge phase and its rise a discharge phase.
  let skew_outb = outb_rise - outb_fall
  let skew_out = out_rise - out_fall
  echo "skew_outb_ns = $&skew_outb"
  echo "skew_out_ns = $&skew_out"
else
  echo "lvlup: an edge is missing or out of order, so no figure"
end
.endc
.end
