Residual offset of both OTAs in their own loops over the two swap states
.include ../cells/mt_bias.spice
.include ../cells/mt_ota.spice
.include ../cells/mt_comp.spice
.include ../cells/mt_ptat_core.spice
.include ../cells/mt_startup.spice
.include ../cells/mt_vbe_conv.spice
.include ../cells/mt_integrator.spice
.include ../cells/mt_loops.spice

.param swap=0

* SUPPLY AND DEM STATE 0
vdd vdda 0 {vdd}
vhi hi 0 {vdd}
rs0 hi s0 1k
rs1b hi s1b 1k
rs2b hi s2b 1k
rs3b hi s3b 1k
rxb hi xb 1k
rs0b s0b 0 1k
rs1 s1 0 1k
rs2 s2 0 1k
rs3 s3 0 1k
rx x 0 1k

* SWAP LINES
vsw swd 0 {swap*vdd}
vswb swbd 0 {(1 - swap)*vdd}
rsw swd sw 1k
rswb swbd swb 1k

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

* LOOP BREAKS
rbrka outa gp {brk > 0 ? 1e12 : 1m}
rbrkb outb g {brk > 0 ? 1e12 : 1m}

* LOOPS AND THEIR LOAD
* The integrator is held charging with vc at mid swing.
xloops vdda vdda 0 outa gp outb g vsingle vtriple rbe ibe vcp ib_cmp s0 s1 s2 s3 s0b s1b s2b s3b x xb sw swb mt_loops
vint int 0 {vdd}
vintb intb 0 0
xint vdda 0 gp vcp ibe int intb vc mt_integrator
vhold vc 0 1.4

.control
set num_threads=1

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

* The offset is read at the OTA pins in each swap state, so it includes the finite-gain term of
* each OTA at its own output voltage.
set done = 0
foreach state 0 1
  alterparam swap=$state
  reset
  op
  let vos_a = v(vsingle) - v(vtriple)
  let vos_b = v(vtriple) - v(rbe)
  let iunit = (v(xloops.xcore.topb) - v(xloops.xcore.qb))/28.4e3
  echo "swap $state: vos_a = $&vos_a vos_b = $&vos_b gp = $&v(gp) g = $&v(g) unit current estimate = $&iunit"
  if (abs(vos_a) lt 10e-3) and (abs(vos_b) lt 10e-3) and (iunit gt 0.5e-6) and (iunit lt 2e-6)
    set vos_a$state = "$&vos_a"
    set vos_b$state = "$&vos_b"
    set done = "$done$state"
  end
end

if $done = 001
  let res_a = 1e6*($vos_a0 + $vos_a1)/2
  let res_b = 1e6*($vos_b0 + $vos_b1)/2
  echo "residual_a_uv = $&res_a"
  echo "residual_b_uv = $&res_b"
  let res = res_a
  if abs(res_b) gt abs(res_a)
    let res = res_b
  end
  echo "vos_res_uv = $&res"
else
  echo "ota_offset: a swap state has no operating point, no figure"
end
.endc
.end
