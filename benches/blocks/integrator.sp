Integrator charge and discharge currents into vc from the running loops
.include ../../cells/mt_bias.spice
.include ../../cells/mt_ota.spice
.include ../../cells/mt_comp.spice
.include ../../cells/mt_ptat_core.spice
.include ../../cells/mt_startup.spice
.include ../../cells/mt_vbe_conv.spice
.include ../../cells/mt_integrator.spice
.include ../../cells/mt_lvlup.spice
.include ../../cells/mt_loops.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param phase=1 vcv=1.3 switched=0

* SUPPLIES AND DEM STATE 0
vsupply vdda 0 {vdd}
vlogic vddd 0 {vddd}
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

* STEERING
* PM from the logic's buffer through the level shifter. It is held at one level for each operating
* point, and switched as in the converter (1 us charge, 0.84 us discharge) for the transient.
vpm pm_src 0 PULSE({switched > 0 ? 0 : phase*vddd} {switched > 0 ? vddd : phase*vddd} 0.2u 0.1n 0.1n 1u 1.84u)
xdrive pm pm_src vddd 0 sg13g2_buf_1
xup vdda vddd 0 pm int intb vdda 0 mt_lvlup  ; preset as the PM shifter in mt_afe
xw_int int 0 cparasitic c=10f
xw_intb intb 0 cparasitic c=10f

* DEVICE
* vc is held by a source whose current is the copy that is steered onto C.
xint vdda 0 gp vcp ibe int intb vc mt_integrator
vhold vc 0 {vcv}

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

* CURRENTS ACROSS THE SWING
* A point counts only with both loops regulating and the steered copy near its design current.
set done = ""
foreach state 1 0
  alterparam phase=$state
  foreach index 1 2 3 4 5
    let level = 0.7 + 0.2*$index
    set level = "$&level"
    alterparam vcv=$level
    reset
    op
    let balance = abs(v(vsingle) - v(vtriple)) + abs(v(vtriple) - v(rbe))
    let into_c = 1e6*i(vhold)
    if $state = 0
      let into_c = -into_c
    end
    echo "phase $state, vc = $level V: current = $&into_c uA, loop imbalance = $&balance V"
    if (balance lt 1e-3) and (into_c gt 0.3) and (into_c lt 3)
      set done = "$done$index"
      if $state = 1
        set charge$index = "$&into_c"
      else
        set discharge$index = "$&into_c"
      end
    end

    * headroom of the bottom devices of both copies, at mid swing
    if $index = 3
      let headroom = v(vdda) - v(xint.pa)
      if $state = 0
        let headroom = v(xint.na)
      end
      set headroom$state = "$&headroom"
    end
  end
end

* SWITCHED CURRENTS
* The charge into the held vc over the second period's PM windows includes each edge's switch
* charge and the dump nodes' swing, as the counted phase times do.
alterparam phase=0
alterparam vcv=1.3
alterparam switched=1
reset
tran 2n 3.9u
let q_charge = 0
let q_discharge = 0
meas tran q_charge integ i(vhold) from=2.04u to=3.04u
meas tran q_discharge integ i(vhold) from=3.04u to=3.88u
let switched_charge = 1e6*q_charge/1u
let switched_discharge = -1e6*q_discharge/0.84u

if $done = 1234512345
  echo "i_charge_held_0v9_ua = $charge1"
  echo "i_charge_held_1v3_ua = $charge3"
  echo "i_charge_held_1v7_ua = $charge5"
  echo "i_discharge_held_0v9_ua = $discharge1"
  echo "i_discharge_held_1v3_ua = $discharge3"
  echo "i_discharge_held_1v7_ua = $discharge5"
  echo "ptat_copy_vsd_v = $headroom1"
  echo "vbe_copy_vds_v = $headroom0"

  * The phase times go with 1/I, so each held current is the harmonic mean over the swing (trapezoids).
  let per_charge = (0.5/$charge1 + 1/$charge2 + 1/$charge3 + 1/$charge4 + 0.5/$charge5)/4
  let per_discharge = (0.5/$discharge1 + 1/$discharge2 + 1/$discharge3 + 1/$discharge4 + 0.5/$discharge5)/4
  let charge = 1/per_charge
  let discharge = 1/per_discharge
  let ratio = charge/discharge
  let charge_slope = 100*($charge5 - $charge1)/(0.8*charge)
  let discharge_slope = 100*($discharge5 - $discharge1)/(0.8*discharge)
  echo "i_charge_held_ua = $&charge"
  echo "i_discharge_held_ua = $&discharge"
  echo "current_ratio_held = $&ratio"
  echo "charge_slope_pct_per_v = $&charge_slope"
  echo "discharge_slope_pct_per_v = $&discharge_slope"
  if (switched_charge gt 0.3) and (switched_charge lt 3) and (switched_discharge gt 0.3) and (switched_discharge lt 3)
    let switched_ratio = switched_charge/switched_discharge
    echo "i_charge_ua = $&switched_charge"
    echo "i_discharge_ua = $&switched_discharge"
    echo "current_ratio = $&switched_ratio"
  else
    echo "integrator: the switched run gives no current near the held one, so no switched figure"
  end
else
  echo "integrator: a point has no regulating loop or no current on vc, so no figure"
end
.endc
.end
