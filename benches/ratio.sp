Unit current ratio of the PTAT core over the four DEM states
.include ../cells/mt_bias.spice
.include ../cells/mt_ota.spice
.include ../cells/mt_comp.spice
.include ../cells/mt_ptat_core.spice
.include ../cells/mt_startup.spice
.include ../cells/mt_vbe_conv.spice
.include ../cells/mt_integrator.spice
.include ../cells/mt_loops.spice

.param state=0 cal=0 xcal=0
.param xon={cal > 0 ? xcal : (state == 1 || state == 3 ? 1 : 0)}

* SUPPLIES
* The core has its own supply, so its current is the sum of the four units.
vdd vdda 0 {vdd}
vcore vddc 0 {vdd}

* DEM LINES
vs0 s0d 0 {(state == 0 && cal == 0) ? vdd : 0}
vs1 s1d 0 {(state == 1 && cal == 0) ? vdd : 0}
vs2 s2d 0 {(state == 2 && cal == 0) ? vdd : 0}
vs3 s3d 0 {(state == 3 && cal == 0) ? vdd : 0}
vs0b s0bd 0 {(state == 0 && cal == 0) ? 0 : vdd}
vs1b s1bd 0 {(state == 1 && cal == 0) ? 0 : vdd}
vs2b s2bd 0 {(state == 2 && cal == 0) ? 0 : vdd}
vs3b s3bd 0 {(state == 3 && cal == 0) ? 0 : vdd}
vx xd 0 {xon*vdd}
vxb xbd 0 {(1 - xon)*vdd}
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
vsw sw 0 0
vswb swb 0 {vdd}

* GATE DRIVE
* OTA A's output is left open and gp is driven from a source behind 10 kohm. The control below
* sets it by secant steps to where vsingle equals vtriple, as the loop would. For the resistor
* calibration the units are turned off and 1 uA is forced into vsingle.
.param gpv=2.0
vgp gpd 0 {cal > 0 ? vdd : gpv}
rgp gpd gp 10k
ical 0 vsingle {cal*1u}

* The VBE loop is open too, with g held near its running value. It draws nothing from the core.
vg g 0 1.6

* LOOPS AND THEIR LOAD
* The integrator is held charging with vc at mid swing.
xloops vdda vddc 0 outa gp outb g vsingle vtriple rbe ibe vcp ib_cmp s0 s1 s2 s3 s0b s1b s2b s3b x xb sw swb mt_loops
vint int 0 {vdd}
vintb intb 0 0
xint vdda 0 gp vcp ibe int intb vc mt_integrator
vhold vc 0 1.4

* OPERATING POINT
* The direct Newton iterations never converge on the loops from the start, so each op starts with
* gmin stepping (noopiter).
.option noopiter

.control
set num_threads=1

* The unit currents are taken from what the core draws: the single unit's current is the drop
* across its own R_PTAT over that resistor's value, calibrated with 1 uA in the same run, and the
* triple current is the rest of the core's supply current. Their ratio is the unit ratio because the
* loop holds both buses at the same voltage, so the cascoded units see equal drain voltages.
alterparam cal=1
alterparam xcal=0
reset
op
let rb = (v(xloops.xcore.topb) - v(xloops.xcore.qb))/1u
alterparam xcal=1
reset
op
let ra = (v(xloops.xcore.topa) - v(xloops.xcore.qa))/1u
alterparam cal=0
set okstates = 0
foreach k 0 1 2 3
  alterparam state=$k
  reset

  * gate voltage of the loop, by secant steps
  * The gate source is moved by alter, because a reset of the loops costs about as much as an op.
  set gpv = 2.0
  foreach step 1 2 3
    alter vgp dc = $gpv
    op
    let err0 = v(vsingle) - v(vtriple)
    set err0 = "$&err0"
    let gnext = $gpv + 0.005
    set gnext = "$&gnext"
    alter vgp dc = $gnext
    op
    let gnew = $gpv - 0.005*($err0)/(v(vsingle) - v(vtriple) - ($err0))
    set gpv = "$&gnew"
  end
  alter vgp dc = $gpv
  op

  let itot = -i(vcore)
  if $k = 0
    let drop = v(xloops.xcore.topb) - v(xloops.xcore.qb)
    let rs = op1.rb
  end
  if $k = 2
    let drop = v(xloops.xcore.topb) - v(xloops.xcore.qb)
    let rs = op1.rb
  end
  if $k = 1
    let drop = v(xloops.xcore.topa) - v(xloops.xcore.qa)
    let rs = op2.ra
  end
  if $k = 3
    let drop = v(xloops.xcore.topa) - v(xloops.xcore.qa)
    let rs = op2.ra
  end
  let isingle = drop/rs
  let ratio = (itot - isingle)/isingle
  let dvbe_mv = 1e3*drop
  let servo = abs(v(vsingle) - v(vtriple))
  echo "state $k: gp = $&v(gp) vcp = $&v(vcp) single current = $&isingle servo error = $&servo"
  if (servo lt 1e-5) and (isingle gt 0.4e-6) and (isingle lt 2.5e-6)
    echo "ratio_s$k = $&ratio"
    echo "dvbe_s{$k}_mv = $&dvbe_mv"
    set ratio$k = "$&ratio"
    set okstates = "$okstates$k"
  end
end
if $okstates = 00123
  let err = 100*(($ratio0 + $ratio1 + $ratio2 + $ratio3)/12 - 1)
  echo "err_pct = $&err"
else
  echo "ratio: a DEM state has no operating point, no figure"
end
.endc
.end
