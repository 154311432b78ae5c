Noise of the integrator's copy currents and of the comparator at the lower threshold, DEM state 0
* model_noise.tcl puts the corner header and the cells after this title line.

* SUPPLY AND DEM STATE 0
vsupply vdda 0 dc {vdd} ac 0
vs0 s0 0 {vdd}
vs1 s1 0 0
vs2 s2 0 0
vs3 s3 0 0
vs0b s0b 0 0
vs1b s1b 0 {vdd}
vs2b s2b 0 {vdd}
vs3b s3b 0 {vdd}
vx x 0 0
vxb xb 0 {vdd}
vsw sw 0 0
vswb swb 0 {vdd}

* LOOPS
* The DEM levels come from sources in place of the level shifters.
xloops vdda vdda 0 outa gp outb g vsingle vtriple rbe ibe vcp ib_cmp s0 s1 s2 s3 s0b s1b s2b s3b x xb sw swb mt_loops
* The bench's own resistors make no noise.
rbrka outa gp {brk > 0 ? 1e12 : 1m} noisy=0
rbrkb outb g {brk > 0 ? 1e12 : 1m} noisy=0

* INTEGRATOR
* vc is held at mid swing, so the current into the source is the copy that is steered onto C:
* the PTAT copy while charging, the I_BE mirror while discharging. vsense_ibe carries the I_BE
* input of the integrator, so that the charging analyses also see the I_BE side.
.param charging=1
vint int 0 {charging > 0 ? vdd : 0}
vintb intb 0 {charging > 0 ? 0 : vdd}
vsense_ibe ibe ibe_int 0
xint vdda 0 gp vcp ibe_int int intb vc mt_integrator
vhold vc 0 dc 1.3 ac 0

* COMPARATOR
* Its input comes from a source of its own. It starts far above both thresholds, so that the
* output is high, and is then set just above the lower threshold, where the first stage and the
* gain stage are linear.
.param vthr=2.5
vcin vcin 0 dc {vthr} ac 1
xcmp vdda 0 vcin ib_cmp cmph mt_comparator
xw_cmph cmph 0 cparasitic c=10f

* WIRE LOADS
xw_vc vc 0 cparasitic c=15f

* NOISE OUTPUTS
* Current-controlled sources turn the sensed currents into voltages (1 V per A) without noise.
hcopy out_copy 0 vhold 1
hibe out_ibe 0 vsense_ibe 1
hsum_copy out_sum mid_sum vhold 1
hsum_ibe mid_sum 0 vsense_ibe 1

* MODEL CHECKS
* One rppd bar, one junction and one fully-on switch, each fed from its own current source, so
* that each input-referred current noise can be set against 4kT/R or 2qI.
iref_r 0 ref_r dc 1u ac 1
xref_r ref_r 0 0 rppd w=1u l=55u b=0
iref_q 0 ref_q dc 1u ac 1
xref_q ref_q ref_q 0 0 npn13G2 Nx=1
iref_s 0 ref_s dc 0 ac 1
vref_s ref_s_src 0 0.7
xref_s ref_s vdda ref_s_src 0 sg13_hv_nmos w=1u l=0.5u

* OPERATING POINT AIDS
* As in loop_pm: the loops are first opened (brk = 1) with gp and g held from sources, secant steps
* find where each OTA's inputs balance, and those voltages start the closed-loop op. The direct
* Newton start never converged here and spent its 1000 iterations on every op (1.6 s against 0.6 s),
* so each op starts with gmin stepping (noopiter).
.option itl1=1000 noopiter
* KLU breaks .noise, so the Sparse solver is asked for by name.
.option sparse
.param brk=0 gpv=2.0 gv=1.6 gpn=2.0 gn=1.6 vbn=0.7 vsn=0.7 rbn=0.7 qan=0.7 qbn=0.68 c1an=0.78 c1bn=0.78
vgph gph 0 {gpv}
rgph gph gp {brk > 0 ? 1 : 1e12} noisy=0
vgh gh 0 {gv}
rgh gh g {brk > 0 ? 1 : 1e12} noisy=0
.nodeset v(gp)={gpn} v(g)={gn} v(vtriple)={vbn} v(vsingle)={vsn} v(rbe)={rbn} v(xloops.xstart.en)=0
+ v(xloops.c1_ptat)={c1an} v(xloops.c1_vbe)={c1bn} v(xloops.xcore.qa)={qan} v(xloops.xcore.qb)={qbn} v(cmph)={vdd} v(xcmp.upper_on)=0

.control
set num_threads=1
set filetype=ascii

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

* LOWER THRESHOLD
* The input falls from 2 mV above the lower tap to 2 mV below it with the output high. Where the
* gain stage's drain rises through 0.4 V the whole path up to it is linear, and the output is still
* high (in the typical sweep the next inverter had barely moved with its input at 0.58 V).
reset
op
let balance = abs(v(vsingle) - v(vtriple)) + abs(v(vtriple) - v(rbe))
set balance = "$&balance"
let v_low = v(xcmp.vlo)
let v_high = v(xcmp.vhi)
set v_low = "$&v_low"
set v_high = "$&v_high"
let sweep_start = $v_low + 2m
let sweep_stop = $v_low - 2m
alterparam vthr=$&sweep_start
reset
dc vcin $&sweep_start $&sweep_stop -20u
let vtrip = 0
meas dc vtrip find v-sweep when v(xcmp.d3)=0.4 rise=1
set vtrip = "$&vtrip"
alterparam vthr=$vtrip
reset
op
let d3 = v(xcmp.d3)
let out_high = v(cmph)/@vsupply[dc]
set d3 = "$&d3"
set out_high = "$&out_high"
let i_copy = i(vhold)
let i_ibe = i(vsense_ibe)
set i_copy = "$&i_copy"
set i_ibe = "$&i_ibe"

* NOISE WHILE CHARGING
* Every plot is destroyed before each analysis, so that the plot before the integrated noise is
* its own spectrum.
destroy all
noise v(out_copy) vsupply dec 10 1 1e9 1
setplot previous
write noise_copy.raw
destroy all
noise v(out_ibe) vsupply dec 10 1 1e9 1
setplot previous
write noise_ibe.raw
destroy all
noise v(out_sum) vsupply dec 10 1 1e9 1
setplot previous
write noise_sum.raw
destroy all
noise v(xcmp.d3) vcin dec 10 1 1e9
setplot previous
write noise_comparator.raw

* MODEL CHECKS
destroy all
noise v(ref_r) iref_r dec 1 100k 1meg
setplot previous
let rppd_in = inoise_spectrum[0]
let rppd_out = onoise_spectrum[0]
set rppd_in = "$&rppd_in"
set rppd_out = "$&rppd_out"
destroy all
noise v(ref_q) iref_q dec 1 100k 1meg
setplot previous
let npn_in = inoise_spectrum[0]
let npn_out = onoise_spectrum[0]
set npn_in = "$&npn_in"
set npn_out = "$&npn_out"
destroy all
noise v(ref_s) iref_s dec 1 100k 1meg
setplot previous
let switch_in = inoise_spectrum[0]
let switch_out = onoise_spectrum[0]
set switch_in = "$&switch_in"
set switch_out = "$&switch_out"

* NOISE WHILE DISCHARGING
alterparam charging=0
reset
op
let i_discharge = -i(vhold)
set i_discharge = "$&i_discharge"
destroy all
noise v(out_copy) vsupply dec 10 1 1e9 1
setplot previous
write noise_discharge.raw

* INTEGRATING CAPACITANCE
alter @vhold[acmag]=1
ac lin 1 1meg 1meg
let c_int = abs(imag(i(vhold)))/(2*pi*1e6)
set c_int = "$&c_int"

if $balance < 1e-3
  echo "i_copy_a = $i_copy"
  echo "i_ibe_a = $i_ibe"
  echo "i_discharge_a = $i_discharge"
  echo "c_int_f = $c_int"
  echo "v_low_v = $v_low"
  echo "v_high_v = $v_high"
  echo "comparator_input_v = $vtrip"
  echo "comparator_d3_v = $d3"
  echo "comparator_out_fraction = $out_high"
  echo "rppd_in_a_rthz = $rppd_in"
  echo "rppd_out_v_rthz = $rppd_out"
  echo "npn_in_a_rthz = $npn_in"
  echo "npn_out_v_rthz = $npn_out"
  echo "switch_in_a_rthz = $switch_in"
  echo "switch_out_v_rthz = $switch_out"
else
  echo "model_noise: the loops do not regulate ($balance V between the OTA inputs), so no figure"
end
.endc
.end
