* Deck body without a title. It expects before it the title, the corner's models and parameters
* (.param vdd) and the cells, and after it .end. The front end as mt_afe connects it, with every
* DEM control at a VDDA level, the integrator steered by a level and vc held by a source.

* SUPPLY
vsupply vdda 0 {vdd}

* DEM STATE AND STEERING
* Set by alter from the control section, state 0 charging to start.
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
vint inth 0 {vdd}
vintb inthb 0 0

* FRONT END
* afe_steering.cir repeats these lines in the same order, so that both sessions draw the same
* mismatch on these devices. A device that draws mismatch goes after them.
xloops vdda vdda 0 outa gp outb g vsingle vtriple rbe ibe_out vcp ib_cmp s0 s1 s2 s3 s0b s1b s2b s3b x xb sw swb mt_loops
vibe ibe_out ibe 0
xint vdda 0 gp vcp ibe inth inthb vc mt_integrator
xcmp vdda 0 vc ib_cmp cmph mt_comparator

* HELD VC
vhold vc 0 {vmid}

* OPERATING POINT AIDS
* Each loop is first opened at its OTA output with its gate held from a source. Secant steps find
* where each OTA's inputs balance, and those voltages start the closed loops.
* noopiter skips the direct Newton iterations, which never converge from the start and cost
* 1000 iterations before gmin stepping: the same solutions at a third of the CPU.
.option itl1=1000 noopiter
.param brk=0 gpv=2.0 gv=1.6 gpn=2.0 gn=1.6 vbn=0.7 vsn=0.7 rbn=0.7 qan=0.7 qbn=0.68 c1an=0.78 c1bn=0.78
rbrka outa gp {brk > 0 ? 1e12 : 1m}
rbrkb outb g {brk > 0 ? 1e12 : 1m}
vgph gph 0 {gpv}
rgph gph gp {brk > 0 ? 1 : 1e12}
vgh gh 0 {gv}
rgh gh g {brk > 0 ? 1 : 1e12}
.nodeset v(gp)={gpn} v(g)={gn} v(vtriple)={vbn} v(vsingle)={vsn} v(rbe)={rbn} v(xloops.xstart.en)=0
+ v(xloops.xota_ptat.mir)={c1an} v(xloops.xota_vbe.mir)={c1bn} v(xloops.xcore.qa)={qan} v(xloops.xcore.qb)={qbn}
