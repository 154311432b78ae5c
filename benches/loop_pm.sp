Loop gain and phase margin of the PTAT and VBE loops in every DEM state
.include ../cells/mt_bias.spice
.include ../cells/mt_ota.spice
.include ../cells/mt_comp.spice
.include ../cells/mt_ptat_core.spice
.include ../cells/mt_startup.spice
.include ../cells/mt_vbe_conv.spice
.include ../cells/mt_integrator.spice
.include ../cells/mt_loops.spice

.param state=0

* SUPPLY AND DEM STATE
* The four DEM states give both junction positions (x) in both swap states, and the control runs
* each in turn, because the swap moves the first stage's output to the other drain of the pair.
vdd vdda 0 {vdd}
vs0 s0d 0 {state == 0 ? vdd : 0}
vs1 s1d 0 {state == 1 ? vdd : 0}
vs2 s2d 0 {state == 2 ? vdd : 0}
vs3 s3d 0 {state == 3 ? vdd : 0}
vs0b s0bd 0 {state == 0 ? 0 : vdd}
vs1b s1bd 0 {state == 1 ? 0 : vdd}
vs2b s2bd 0 {state == 2 ? 0 : vdd}
vs3b s3bd 0 {state == 3 ? 0 : vdd}
vx xd 0 {(state == 1 || state == 3) ? vdd : 0}
vxb xbd 0 {(state == 1 || state == 3) ? 0 : vdd}
vsw swd 0 {state >= 2 ? vdd : 0}
vswb swbd 0 {state >= 2 ? 0 : vdd}
rs0 s0d s0 1k
rs1 s1d s1 1k
rs2 s2d s2 1k
rs3 s3d s3 1k
rs0b s0bd s0b 1k
rs1b s1bd s1b 1k
rs2b s2bd s2b 1k
rs3b s3bd s3b 1k
rx xd x 1k
rxb xbd xb 1k
rsw swd sw 1k
rswb swbd swb 1k

* LOOP PROBES
* Each loop is opened between the OTA output and the gate that it drives. A series voltage and a
* shunt current injection give the two-port parameters of the break, so both loads are kept.
via pa outa dc 0 ac 1
iia 0 pa dc 0 ac 0
rbrka pa gp {brk > 0 ? 1e12 : 1m}
vib pb outb dc 0 ac 1
iib 0 pb dc 0 ac 0
rbrkb pb g {brk > 0 ? 1e12 : 1m}

* OPERATING POINT AIDS
* The closed loops defeat gmin and source stepping unless the op starts close to the running state,
* which moves with corner and temperature. The control first opens both loops (brk = 1), holds gp and g
* from sources, and finds by secant steps where each OTA's inputs balance. Those voltages are then the
* start (nodeset) of the closed-loop op. When closed, the holding sources sit behind 1 Tohm.
* noopiter skips the direct Newton iterations, which never converge from the start and cost
* 1000 iterations before gmin stepping: the same solutions at a third of the CPU.
.option itl1=1000 noopiter
.param brk=0 gpv=2.0 gv=1.6 gpn=2.0 gn=1.6 vbn=0.7 vsn=0.7 rbn=0.7 qan=0.7 qbn=0.68 c1an=0.78 c1bn=0.78
vgph gph 0 {gpv}
rgph gph gp {brk > 0 ? 1 : 1e12}
vgh gh 0 {gv}
rgh gh g {brk > 0 ? 1 : 1e12}
.nodeset v(gp)={gpn} v(g)={gn} v(vtriple)={vbn} v(vsingle)={vsn} v(rbe)={rbn} v(xloops.xstart.en)=0
+ v(xloops.c1_ptat)={c1an} v(xloops.c1_vbe)={c1bn} v(xloops.xcore.qa)={qan} v(xloops.xcore.qb)={qbn}

* LOOPS AND THEIR LOAD
* The integrator is held charging with vc at mid swing.
xloops vdda vdda 0 outa gp outb g vsingle vtriple rbe ibe vcp ib_cmp s0 s1 s2 s3 s0b s1b s2b s3b x xb sw swb mt_loops
vint int 0 {vdd}
vintb intb 0 0
xint vdda 0 gp vcp ibe int intb vc mt_integrator
vhold vc 0 1.4

.control
set num_threads=1
set pm_ptat_worst = 1000
set pm_vbe_worst = 1000
set states_done = 0

foreach k 0 1 2 3
  alterparam state=$k

  * start point
  alterparam brk=1
  let gpv = @vdd[dc] - 1.3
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
  op
  let dv = abs(v(vsingle) - v(vtriple))
  let dvb = abs(v(vtriple) - v(rbe))
  * The single side's resistor holds the unit current: RB with x low, RA with x high.
  if $k = 1
    let iunit = (v(xloops.xcore.topa) - v(xloops.xcore.qa)) / 28.4e3
  else
    if $k = 3
      let iunit = (v(xloops.xcore.topa) - v(xloops.xcore.qa)) / 28.4e3
    else
      let iunit = (v(xloops.xcore.topb) - v(xloops.xcore.qb)) / 28.4e3
    end
  end
  echo "state $k op: gp = $&v(gp) g = $&v(g) vtriple = $&v(vtriple) unit current estimate = $&iunit"
  let okop = (dv lt 1e-3) and (dvb lt 1e-3) and (iunit gt 0.5e-6) and (iunit lt 2e-6)
  set okop = "$&okop"

  * voltage injection
  alter @via[acmag]=1
  alter @iia[acmag]=0
  alter @vib[acmag]=1
  alter @iib[acmag]=0
  ac dec 20 1 1e9
  let vxa = v(outa)
  let ia = -i(via)
  let vxb = v(outb)
  let ib = -i(vib)
  set vplot = $curplot

  * current injection
  alter @via[acmag]=0
  alter @iia[acmag]=1
  alter @vib[acmag]=0
  alter @iib[acmag]=1
  ac dec 20 1 1e9

  * Two-port model of each break: i_out = a v_out + b v_gate, i_gate = c v_out + d v_gate.
  * The loop gain is T = (b - c)/(a - d), whose 1 + T vanishes at the closed loop's poles.
  let b_a = {$vplot}.ia - {$vplot}.vxa*(-i(via))/v(outa)
  let a_a = -i(via)/v(outa) - b_a
  let d_a = {$vplot}.ia - {$vplot}.vxa*(1 - i(via))/v(outa)
  let c_a = (1 - i(via))/v(outa) - d_a
  let t_a = (b_a - c_a)/(a_a - d_a)
  let b_b = {$vplot}.ib - {$vplot}.vxb*(-i(vib))/v(outb)
  let a_b = -i(vib)/v(outb) - b_b
  let d_b = {$vplot}.ib - {$vplot}.vxb*(1 - i(vib))/v(outb)
  let c_b = (1 - i(vib))/v(outb) - d_b
  let t_b = (b_b - c_b)/(a_b - d_b)
  let mag_a = db(t_a)
  let mag_b = db(t_b)
  let ph_a = 180/pi*cph(t_a)
  let ph_b = 180/pi*cph(t_b)

  let fc_a = -1
  let fc_b = -1
  let pc_a = 0
  let pc_b = 0
  meas ac fc_a when mag_a=0 fall=1
  meas ac fc_b when mag_b=0 fall=1
  meas ac pc_a find ph_a when mag_a=0 fall=1
  meas ac pc_b find ph_b when mag_b=0 fall=1

  * A state whose op or crossover is missing leaves its mark out of states_done, so no figure.
  if $okop > 0
    if fc_a > 0
      if fc_b > 0
        let pm_a = 180 + pc_a
        let pm_b = 180 + pc_b
        echo "state $k: fc_ptat_hz = $&fc_a pm_ptat = $&pm_a fc_vbe_hz = $&fc_b pm_vbe = $&pm_b"
        if pm_a < $pm_ptat_worst
          set pm_ptat_worst = "$&pm_a"
        end
        if pm_b < $pm_vbe_worst
          set pm_vbe_worst = "$&pm_b"
        end
        set states_done = "$states_done$k"
      end
    end
  else
    echo "state $k: operating point not found"
  end
end

if $states_done = 00123
  echo "pm_ptat_deg = $pm_ptat_worst"
  echo "pm_vbe_deg = $pm_vbe_worst"
else
  echo "loop_pm: a DEM state has no operating point or no crossover, no figure"
end
.endc
.end
