* Deck body without a title. It expects before it the title, the corner's models and parameters
* (.param vdd vddd, .temp) and the cells with mt_loops, and after it .param gpv and gv (the loops'
* gates from the DC run), the control section and .end. The integrator oscillates on its own
* capacitor through the comparator, mt_lvldn, a two-flop synchroniser on a 20 MHz clock and
* mt_lvlup, as in the converter with DEM state 0 held. The loops run open at their OTA outputs,
* with gp and g from sources at their DC values.

* SUPPLIES
vsupply vdda 0 {vdd}
vlogic vddd 0 {vddd}
vlogic_tb vddd_tb 0 {vddd}

* DEM STATE 0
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

* LOOP GATES
vgp gp 0 {gpv}
vg g 0 {gv}

* FRONT END
* These lines repeat those of afe_dc.cir, in the same order and ahead of every other device that
* draws mismatch. The kit draws one sample per device in the order of expansion, so only then does
* each device of a mismatch sample get the same draw in both sessions.
xloops vdda vdda 0 outa gp outb g vsingle vtriple rbe ibe_out vcp ib_cmp s0 s1 s2 s3 s0b s1b s2b s3b x xb sw swb mt_loops
vibe ibe_out ibe 0
xint vdda 0 gp vcp ibe inth inthb vc mt_integrator
xcmp vdda 0 vc ib_cmp cmph mt_comparator

* LEVEL SHIFTERS
xup_int vdda vddd 0 pm inth inthb vdda 0 mt_lvlup
xdn_cmp vdda vddd 0 cmph cmp mt_lvldn

* WIRE LOADS
xw_vc vc 0 cparasitic c=15f
xw_inth inth 0 cparasitic c=10f
xw_inthb inthb 0 cparasitic c=10f
xw_cmph cmph 0 cparasitic c=10f

* SYNCHRONISER
* The comparator's output is loaded by a kit buffer as the logic's input. The synchroniser and
* the PM register of mt_ctrl stand here as an inverting delay of 2.5 clock periods, their mean,
* because a running clock puts 80 breakpoints in every microsecond of the run.
xcmp_load cmp vddd_tb 0 cmp_load_out sg13g2_buf_1_load
abridge_in [cmp] [dcmp] bridge_in
.model bridge_in adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd})
async dcmp dpm sync_delay
.model sync_delay d_inverter(rise_delay=125n fall_delay=125n)
abridge_out [dpm] [pm_drv] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vddd} t_rise=1n t_fall=1n)
xdrv_pm pm_drv vddd_tb 0 pm sg13g2_buf_1_load

.subckt sg13g2_buf_1_load a vddd vss y
xbuf y a vddd vss sg13g2_buf_1
.ends

* vc starts between the comparator's taps (vstart), charging. The comparator's hysteresis and the
* level shifter are bistable, so the op is given the charging state: the upper tap on, cmph low, PM
* high.
.ic v(vc)={vstart}
.nodeset v(xcmp.upper_on)={vdd} v(cmph)=0 v(inth)={vdd} v(inthb)=0 v(pm)={vddd} v(xloops.xstart.en)=0
