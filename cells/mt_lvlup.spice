.subckt mt_lvlup vdda vddd vss in out outb preset_a preset_b

* INPUT COMPLEMENT
xni inb in vss vss sg13_lv_nmos w=0.74u l=0.13u  ; standard inverter size
xpi inb in vddd vddd sg13_lv_pmos w=1.12u l=0.13u  ; standard inverter size

* CROSS-COUPLED PAIR
* The pull-downs see only VDDD on their gates, so they are made eight times wider than the
* pull-ups to win at 1.08 V, -40 C and the slow corner.
xna na inb vss vss sg13_hv_nmos w=4u l=0.5u  ; wins against the pull-up
xnb nb in vss vss sg13_hv_nmos w=4u l=0.5u  ; wins against the pull-up
xpa na nb vdda vdda sg13_hv_pmos w=0.5u l=0.5u  ; weak pull-up
xpb nb na vdda vdda sg13_hv_pmos w=0.5u l=0.5u  ; weak pull-up

* POWER-UP STATE
* The pull-downs cannot act until VDDD is near 0.8 V, so without a preset every shifter came up
* in a state of its own and all flipped together at the end of the ramp, kicking the junction
* nodes below ground. The cap tied to the rising rail (vdda) lifts its node ahead of the pull-ups,
* so out comes up high with preset_a at vdda and preset_b at vss, and low the other way round.
* Both caps are equal, so the two outputs stay alike.
xpre_a na preset_a cap_cmim w=4.5u l=4.5u  ; 30 fF, over twice the node's own
xpre_b nb preset_b cap_cmim w=4.5u l=4.5u  ; as xpre_a

* OUTPUT INVERTERS
* Both outputs have the same inverter and load, so their rise and fall delays pair up.
* na and nb fall fast through the pull-downs but rise slowly through the weak pull-ups and the
* preset caps, so each inverter trips low to bring the rise and fall delays within 1 ns.
xno out nb vss vss sg13_hv_nmos w=2u l=0.5u  ; twice the PMOS, meets the slow rise of nb early
xpo out nb vdda vdda sg13_hv_pmos w=1u l=0.5u  ; drives two switch gates
xnob outb na vss vss sg13_hv_nmos w=2u l=0.5u  ; as xno
xpob outb na vdda vdda sg13_hv_pmos w=1u l=0.5u  ; as xpo

xw1 na vss cparasitic c=2f
xw2 nb vss cparasitic c=2f
.ends mt_lvlup
