Comparator thresholds and delays on the integrator's ramp
.include ../../cells/mt_bias.spice
.include ../../cells/mt_comparator.spice
.include ../../cells/mt_lvldn.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
vsupply vdda 0 {vdd}
vlogic vddd 0 {vddd}
vsupply_cmp vdda_cmp 0 {vdd}  ; the comparator's own, for its current

* BIAS
* The OTA tails take the other two outputs, as in mt_afe.
xbias vdda 0 ib_ptat ib_vbe ib_cmp vcp mt_bias
xload_ptat ib_ptat ib_ptat vdda vdda sg13_hv_pmos w=2u l=8u
xload_vbe ib_vbe ib_vbe vdda vdda sg13_hv_pmos w=2u l=8u
xw_vcp vcp 0 cparasitic c=30f

* RAMP ON VC
* The integrator's own capacitor and wire, charged and then discharged with 1.2 uA, so the comparator
* sees the converter's slope and source impedance. The ramp turns at 2.1 V, past the upper threshold
* at every corner, and vc starts at 0.5 V, below the lower one.
.param iramp=1.2u tturn=2u tstop=4.2u
iramp 0 vc PWL(0 {iramp} {tturn} {iramp} {tturn + 10n} {-iramp} {tstop} {-iramp})
xc vc 0 cap_cmim w=31.6u l=31.6u
xw_vc vc 0 cparasitic c=15f
.ic v(vc)=0.5

* DEVICE AND NEXT STAGE
xcmp vdda_cmp 0 vc ib_cmp cmph mt_comparator
xw_cmph cmph 0 cparasitic c=10f
xdn vdda vddd 0 cmph cmp mt_lvldn
xsync cmp_load cmp vddd 0 sg13g2_buf_1  ; stands in for the synchroniser's input

.control
set num_threads=1
save v(vc) v(xcmp.ref) v(cmph) v(cmp) i(vsupply_cmp)
tran 1n 4.2u

* The static threshold is the reference tap's voltage where vc crosses it, and each delay runs
* from that crossing to the output's half swing.
let overdrive = v(vc) - v(xcmp.ref)
let half_high = @vsupply[dc]/2
let half_low = @vlogic[dc]/2
let t_cross_up = -1
let t_cross_down = -1
let t_out_up = -1
let t_out_down = -1
let t_low_up = -1
let t_low_down = -1
meas tran t_cross_up when overdrive=0 rise=1
meas tran t_out_up when v(cmph)=half_high rise=1
meas tran t_low_up when v(cmp)=half_low rise=1
meas tran t_cross_down when overdrive=0 fall=1 td=2u
meas tran t_out_down when v(cmph)=half_high fall=1 td=2u
meas tran t_low_down when v(cmp)=half_low fall=1 td=2u

let turn = 2u
let ok_up = (t_cross_up gt 0) and (t_out_up gt t_cross_up) and (t_low_up gt t_out_up) and (t_low_up lt turn)
let ok_down = (t_cross_down gt turn) and (t_out_down gt t_cross_down) and (t_low_down gt t_out_down)
if ok_up and ok_down
  meas tran vth_high_v find v(xcmp.ref) at=t_cross_up
  meas tran vth_low_v find v(xcmp.ref) at=t_cross_down
  let hysteresis = vth_high_v - vth_low_v
  let delay_rise = 1e9*(t_out_up - t_cross_up)
  let delay_fall = 1e9*(t_out_down - t_cross_down)
  let delay_rise_out = 1e9*(t_low_up - t_cross_up)
  let delay_fall_out = 1e9*(t_low_down - t_cross_down)
  echo "hysteresis_v = $&hysteresis"
  echo "delay_rise_ns = $&delay_rise"
  echo "delay_fall_ns = $&delay_fall"
  echo "delay_rise_vddd_ns = $&delay_rise_out"
  echo "delay_fall_vddd_ns = $&delay_fall_out"

  * The bias current that the comparator takes from mt_bias flows in its own supply too.
  meas tran idd_avg avg i(vsupply_cmp) from=0 to=4.2u
  let idd = -1e6*idd_avg
  echo "idd_ua = $&idd"
else
  echo "comparator: an edge is missing or out of order, so no figure"
end
.endc
.end
