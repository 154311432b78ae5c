Comparator thresholds and delays on the integrator's ramp
.include ../../cells/mt_bias.spice
.include ../../cells/mt_ota.spice
.include ../../cells/mt_comp.spice
.include ../../cells/mt_ptat_core.spice
.include ../../cells/mt_startup.spice
.include ../../cells/mt_vbe_conv.spice
.include ../../cells/mt_integrator.spice
.include ../../cells/mt_lvlup.spice
.include ../../cells/mt_comparator.spice
.include ../../cells/mt_lvldn.spice
.include ../../cells/mt_loops.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES AND DEM STATE 0
vsupply vdda 0 {vdd}
vlogic vddd 0 {vddd}
vsupply_cmp vdda_cmp 0 {vdd}  ; the comparator's own, for its current
vhi hi 0 {vdd}
xrs0 hi s0 0 rppd w=0.5u l=2u b=0
xrs1b hi s1b 0 rppd w=0.5u l=2u b=0
xrs2b hi s2b 0 rppd w=0.5u l=2u b=0
xrs3b hi s3b 0 rppd w=0.5u l=2u b=0
xrxb hi xb 0 rppd w=0.5u l=2u b=0
xrswb hi swb 0 rppd w=0.5u l=2u b=0
xrs0b s0b 0 0 rppd w=0.5u l=2u b=0
xrs1 s1 0 0 rppd w=0.5u l=2u b=0
xrs2 s2 0 0 rppd w=0.5u l=2u b=0
xrs3 s3 0 0 rppd w=0.5u l=2u b=0
xrx x 0 0 rppd w=0.5u l=2u b=0
xrsw sw 0 0 rppd w=0.5u l=2u b=0

* LOOPS
xloops vdda vdda 0 outa gp outb g vsingle vtriple rbe ibe vcp ib_cmp s0 s1 s2 s3 s0b s1b s2b s3b x xb sw swb mt_loops
rbrka outa gp {brk > 0 ? 1e12 : 1m}
rbrkb outb g {brk > 0 ? 1e12 : 1m}

* OPERATING POINT AIDS
* As in loop_pm: the loops are first opened (brk = 1) with gp and g held from sources, secant steps
* find where each OTA's inputs balance, and those voltages start the closed-loop op.
.option itl1=1000
.param brk=0 gpv=2.0 gv=1.6 gpn=2.0 gn=1.6 vbn=0.7 vsn=0.7 rbn=0.7 qan=0.7 qbn=0.68 c1an=0.78 c1bn=0.78
vgph gph 0 {gpv}
rgph gph gp {brk > 0 ? 1 : 1e12}
vgh gh 0 {gv}
rgh gh g {brk > 0 ? 1 : 1e12}
.nodeset v(gp)={gpn} v(g)={gn} v(vtriple)={vbn} v(vsingle)={vsn} v(rbe)={rbn} v(xloops.xstart.en)=0
+ v(xloops.c1_ptat)={c1an} v(xloops.c1_vbe)={c1bn} v(xloops.xcore.qa)={qan} v(xloops.xcore.qb)={qbn}

* RAMP ON VC
* The integrator charges its own capacitor with the PTAT copy and then discharges it with the I_BE
* copy, steered by PM through the logic's buffer and the level shifter, so the comparator sees the
* converter's slope and source. PM starts low, so the I_BE copy holds vc near 0 V at the operating
* point, and the charge from 0.2 to 4.2 us runs past the upper threshold at every corner. At fast
* MOS and 125 C the copy takes vc to about 2.8 V, which the 5.3 us that follow discharge.
.param tstart=0.2u tturn=4.2u
vpm pm_src 0 PWL(0 0 {tstart} 0 {tstart + 0.1n} {vddd} {tturn} {vddd} {tturn + 0.1n} 0)
xdrive pm pm_src vddd 0 sg13g2_buf_1
xup vdda vddd 0 pm int intb vdda 0 mt_lvlup  ; preset as the PM shifter in mt_afe
xw_int int 0 cparasitic c=10f
xw_intb intb 0 cparasitic c=10f
xint vdda 0 gp vcp ibe int intb vc mt_integrator
xw_vc vc 0 cparasitic c=15f

* DEVICE AND NEXT STAGE
xcmp vdda_cmp 0 vc ib_cmp cmph mt_comparator
xw_cmph cmph 0 cparasitic c=10f
xdn vdda vddd 0 cmph cmp mt_lvldn
xsync cmp_load cmp vddd 0 sg13g2_buf_1  ; stands in for the synchroniser's input

.control
set num_threads=1

* start point
alterparam brk=1
let gpv = @vsupply[dc] - 1.3
set gpv = "$&gpv"
set gv = 1.6
foreach step 1 2 3 4 5
  alterparam gpv=$gpv
  alterparam gv=$gv
  reset
  op
  let ea = v(vsingle) - v(vtriple)
  let eb = v(vtriple) - v(rbe)
  set ea = "$&ea"
  set eb = "$&eb"
  let gpv2 = $gpv + 0.005
  let gv2 = $gv + 0.005
  alterparam gpv=$&gpv2
  alterparam gv=$&gv2
  reset
  op
  let dgp = -0.005*($ea)/(v(vsingle) - v(vtriple) - ($ea))
  let dg = -0.005*($eb)/(v(vtriple) - v(rbe) - ($eb))
  if abs(dgp) gt 0.2
    let dgp = 0.2*dgp/abs(dgp)
  end
  if abs(dg) gt 0.2
    let dg = 0.2*dg/abs(dg)
  end
  let gpv = $gpv + dgp
  let gv = $gv + dg
  set gpv = "$&gpv"
  set gv = "$&gv"
end
alterparam gpv=$gpv
alterparam gv=$gv
reset
op
alterparam gpn=$&v(gp)
alterparam gn=$&v(g)
alterparam vbn=$&v(vtriple)
alterparam vsn=$&v(vsingle)
alterparam rbn=$&v(rbe)
alterparam qan=$&v(xloops.xcore.qa)
alterparam qbn=$&v(xloops.xcore.qb)
alterparam c1an=$&v(xloops.xota_ptat.mir)
alterparam c1bn=$&v(xloops.xota_vbe.mir)
alterparam brk=0

reset
save v(vc) v(xcmp.ref) v(cmph) v(cmp) i(vsupply_cmp)
tran 1n 9.5u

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
meas tran t_cross_down when overdrive=0 fall=1 td=4.2u
meas tran t_out_down when v(cmph)=half_high fall=1 td=4.2u
meas tran t_low_down when v(cmp)=half_low fall=1 td=4.2u

let turn = 4.2u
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
  meas tran idd_avg avg i(vsupply_cmp) from=0 to=9.5u
  let idd = -1e6*idd_avg
  echo "idd_ua = $&idd"
else
  echo "comparator: an edge is missing or out of order, so no figure"
end
.endc
.end
