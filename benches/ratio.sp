Unit current ratio of the PTAT core over the four DEM states
.include ../cells/mt_ptat_core.spice

.param state=0 cal=0 xcal=0
.param xon={cal > 0 ? xcal : (state == 1 || state == 3 ? 1 : 0)}

* SUPPLIES
* The core has its own supply, so its current is the sum of the four units.
vdd vdda 0 {vdd}
vcore vcorea 0 {vdd}

* CASCODE GATE
* The diode of mt_bias on about 1 uA set by twelve rppd bars, so vcp sits about 0.4 V below the unit
* gate and follows the corners as in the converter, and the bench holds no block other than the core.
xmcp vcp vcp vdda vdda sg13_hv_pmos w=3u l=40u
xrcp1 vcp rcp1 0 rppd w=0.5u l=250u b=0
xrcp2 rcp1 rcp2 0 rppd w=0.5u l=250u b=0
xrcp3 rcp2 rcp3 0 rppd w=0.5u l=250u b=0
xrcp4 rcp3 rcp4 0 rppd w=0.5u l=250u b=0
xrcp5 rcp4 rcp5 0 rppd w=0.5u l=250u b=0
xrcp6 rcp5 rcp6 0 rppd w=0.5u l=250u b=0
xrcp7 rcp6 rcp7 0 rppd w=0.5u l=250u b=0
xrcp8 rcp7 rcp8 0 rppd w=0.5u l=250u b=0
xrcp9 rcp8 rcp9 0 rppd w=0.5u l=250u b=0
xrcp10 rcp9 rcp10 0 rppd w=0.5u l=250u b=0
xrcp11 rcp10 rcp11 0 rppd w=0.5u l=250u b=0
xrcp12 rcp11 0 0 rppd w=0.5u l=250u b=0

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

* GATE DRIVE
* OTA A is replaced by a source behind 10 kohm. The control below sets it by secant steps to where
* vsingle equals vtriple, as the loop would. For the resistor calibration the units are turned off
* and 1 uA is forced into vsingle.
.param gpv=2.0
vgp gpd 0 {cal > 0 ? vdd : gpv}
rgp gpd gp 10k
ical 0 vsingle {cal*1u}

xcore vcorea 0 gp vcp vsingle vtriple s0 s1 s2 s3 s0b s1b s2b s3b x xb mt_ptat_core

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
let rb = (v(xcore.topb) - v(xcore.qb))/1u
alterparam xcal=1
reset
op
let ra = (v(xcore.topa) - v(xcore.qa))/1u
alterparam cal=0
set okstates = 0
foreach k 0 1 2 3
  alterparam state=$k

  * gate voltage of the loop, by secant steps
  set gpv = 2.0
  foreach step 1 2 3
    alterparam gpv=$gpv
    reset
    op
    let err0 = v(vsingle) - v(vtriple)
    set err0 = "$&err0"
    let gnext = $gpv + 0.005
    set gnext = "$&gnext"
    alterparam gpv=$gnext
    reset
    op
    let gnew = $gpv - 0.005*($err0)/(v(vsingle) - v(vtriple) - ($err0))
    set gpv = "$&gnew"
  end
  alterparam gpv=$gpv
  reset
  op

  let itot = -i(vcore)
  if $k = 0
    let drop = v(xcore.topb) - v(xcore.qb)
    let rs = op1.rb
  end
  if $k = 2
    let drop = v(xcore.topb) - v(xcore.qb)
    let rs = op1.rb
  end
  if $k = 1
    let drop = v(xcore.topa) - v(xcore.qa)
    let rs = op2.ra
  end
  if $k = 3
    let drop = v(xcore.topa) - v(xcore.qa)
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
