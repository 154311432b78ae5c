# Crossings

The relaxation path is made of the comparator, the level shifters, the integrator and the bias, and
each one has a short bench of its own in benches/blocks/. Each block is driven by its real neighbour
and loaded with its next stage. These benches, together with the start-up bench of the whole
circuit, run at the crossings of process, supply and temperature that the three corners of
signoff/makotherm.toml leave out. The configuration is crossings/makotherm_crossings.toml. It is
kept outside signoff/ so that CI does not run it.

## What was run

- Every crossing ran once, through the commands of the `crossings` make target: 24 runs of
  `signoff sim crossings/makotherm_crossings.toml BENCH --corner NAME`, one at a time, on
  Tue Dec 22 04:23 UTC 2026 (`date`). The same set was run a second time with each run timed, and
  every figure came out the same. The comparator's seven runs were repeated at 05:49 UTC after its
  bench took vc from mt_integrator, and the start-up's four at 04:41 UTC on the drawn core.
- After that run, the integrator bench's static DEM lines were changed from plain 1 kohm resistors
  to rppd, and its five runs were repeated with the same figures.
- The comparator and integrator benches later took the loops from cells/mt_loops.spice, the same
  netlist that mt_afe holds, in place of a bench copy with stand-in loads and a second mt_bias and
  mt_vbe_conv. Their tt rows were run again and gave the same figures.
- The netlists are schematic (transistors with the estimated wire loads, no layout). They come from
  commit 25ed61e plus the cell changes that were uncommitted in the work tree at that time: mt_comp
  with its vss port, mt_lvlup with its power-up preset and the output inverters sized below, and the
  start-up bench as it was then. The start-up rows were run again later, and the Start-up section
  says how.
- The tt rows come from the same benches at the tt corner of signoff/makotherm.toml, which the
  configuration repeats as its corner tt. They are reference figures and not crossings, and
  `make crossings` does not run them.
- Not run: mismatch samples, sf and fs for the integrator, bias and start-up, and mt_lvldn on its
  own. mt_lvldn is measured only as the comparator's load (the delay_*_vddd_ns figures).

| crossing | MOS | VDDA (V) | VDDD (V) | temperature (C) | res, cap, hbt | benches |
|---|---|---|---|---|---|---|
| ss_cold_3v0 | ss | 3.0 | 1.08 | −40 | bcs | all |
| ss_cold_3v6 | ss | 3.6 | 1.08 | −40 | typical | all |
| ff_hot_bcs | ff | 3.0 | 1.08 | 125 | bcs | all |
| ff_hot_wcs | ff | 3.0 | 1.08 | 125 | wcs | all |
| sf_cold | sf | 3.0 | 1.08 | −40 | typical | comparator, lvlup |
| fs_cold | fs | 3.0 | 1.08 | −40 | typical | comparator, lvlup |

ss_cold_3v6 is the level shifters' hardest case. Their weak pull-ups see 3.6 V there while the
pull-downs are driven from 1.08 V.

## Benches

| bench | block | drive | load | figures |
|---|---|---|---|---|
| comparator | mt_comparator, biased from the comparator output of mt_bias in mt_loops | mt_integrator on its own capacitor, biased by the running loops (mt_loops in DEM state 0) and steered by PM through an sg13g2_buf_1 and mt_lvlup. vc starts near 0 V, charges from 0.2 to 4.2 us and then discharges. | mt_lvldn and the 10 fF route of cmph as in mt_afe, with an sg13g2_buf_1 standing for the synchroniser's input | vth_high_v, vth_low_v, hysteresis_v, delay_rise_ns, delay_fall_ns, delay_rise_vddd_ns, delay_fall_vddd_ns, idd_ua |
| lvlup | mt_lvlup, preset as the PM shifter | sg13g2_buf_1 on VDDD | the four steering-switch gates of mt_integrator (channels at 1.3 V) and 10 fF on each output | delay_{out,outb}_{rise,fall}_ns, skew_outb_ns, skew_out_ns |
| integrator | mt_integrator | gp, vcp and ibe from mt_loops in DEM state 0, and int and intb from mt_lvlup behind an sg13g2_buf_1 | vc held by a source | i_charge_ua, i_discharge_ua, current_ratio, the held figures, and the copies' headroom |
| bias | mt_bias | VDDA swept from 2.95 to 3.65 V | each output into the 2/8 um PMOS diode that takes it in mt_ota or mt_comparator | ib_*_{3v0,3v3,3v6}_ua, slope_*_pct_per_v, vcp_*_v |
| startup | whole circuit | benches/startup.tcl, as in signoff/makotherm.toml | | t_start_us |

The comparator's threshold is the voltage of its reference tap at the moment vc crosses it. Each
delay runs from that crossing to cmph at half VDDA, and the *_vddd_ns figures run on to the mt_lvldn
output at half VDDD. A rising vc crosses the upper threshold and gives the rising edge. idd_ua is
the mean current from the comparator's own supply over the run, and it includes the 1 uA that the
comparator takes from mt_bias.

The level shifter's delays run from its input at half VDDD to each output at half VDDA. intb
switches both copies onto C. Its fall starts a charge phase and its rise starts a discharge phase,
so skew_outb_ns (rise delay minus fall delay of outb) is the asymmetry that the integrator sees.
skew_out_ns is the same figure for out, which drives the dump switches.

The integrator bench finds its operating point as loop_pm does. It opens both loops, finds gp and g
by secant steps, and starts the closed op from those voltages. The held figures are operating points
at vc = 0.9, 1.1, 1.3, 1.5 and 1.7 V in each phase. Each held current is the harmonic mean over the
swing, because the phase times go with 1/I. For the switched figures PM runs 1 us high and 0.84 us
low, with vc held at 1.3 V. The charge into vc over the second period's PM windows, divided by the
window, gives i_charge_ua and i_discharge_ua. Those include each edge's switch charge and the swing
of the dump nodes, as the counted phase times do, so the real-number model takes these.

## Limits

- Comparator: both delays at most 50 ns, a hysteresis of about 0.5 V (read here as 0.4 to 0.6 V,
  because it sets only the period, whose budget spans about as much), and at most 6 uA.
- Level shifter: the rise and fall delays of each output within 1 ns of each other.
- Integrator: no limit of its own. The bench prints no figure unless both loops regulate and both
  copies give current at every vc.
- Bias: every output between 0.5 and 2 uA (a factor of two around its 1 uA design value) at every
  VDDA from 3.0 to 3.6 V.
- Start-up: within 50 us of the end of the 10 us ramp.

## Results

Every case passes after the level-shifter change described below.

### mt_comparator

| case | vth_high_v | vth_low_v | hysteresis_v | delay_rise_ns | delay_fall_ns | delay_rise_vddd_ns | delay_fall_vddd_ns | idd_ua | result |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_3v0 | 1.492 | 1.092 | 0.400 | 26.8 | 33.8 | 26.9 | 34.4 | 3.80 | pass |
| ss_cold_3v6 | 1.632 | 1.118 | 0.514 | 30.9 | 35.1 | 30.9 | 35.7 | 4.58 | pass |
| ff_hot_bcs | 1.343 | 0.908 | 0.435 | 26.9 | 37.8 | 27.0 | 38.2 | 3.99 | pass |
| ff_hot_wcs | 1.310 | 0.868 | 0.442 | 35.1 | 48.4 | 35.2 | 48.8 | 3.58 | pass |
| sf_cold | 1.400 | 0.992 | 0.408 | 30.0 | 36.9 | 30.0 | 37.3 | 3.66 | pass |
| fs_cold | 1.471 | 1.053 | 0.418 | 29.9 | 37.0 | 30.0 | 37.5 | 3.73 | pass |
| tt (reference) | 1.494 | 1.020 | 0.474 | 30.0 | 38.6 | 30.1 | 38.9 | 4.28 | pass |

These runs were made on Tue Dec 22 05:49 UTC 2026, after the bench was changed to take vc from
mt_integrator. The first set charged the capacitor from an ideal 1.2 uA source, which stood in for
the integrator. Its thresholds were the same to 1 mV, and its delays differed from these by −5.8 to
+2.2 ns (rise) and −3.4 to +1.4 ns (fall). idd_ua is now the mean over 9.5 us, which holds a
longer charge than before.

The slowest edge is the fall at ff_hot_wcs (48.4 ns, 1.6 ns inside the 50 ns budget), where the
bias current is lowest (0.80 uA at 3.0 V) and the I_BE copy gives the slowest discharge. The
hysteresis is 500 kohm times a current from the resistor reference, so it follows VDDA by about
0.19 V/V. At 3.0 V it is 0.40 to 0.44 V, and at ss_cold_3v0 it sits on the lower edge of the range.
That shortens the period in proportion, which conv_fast checks at the signoff corners.

### mt_lvlup

| case | out rise (ns) | out fall (ns) | outb rise (ns) | outb fall (ns) | skew_outb_ns | skew_out_ns | result |
|---|---|---|---|---|---|---|---|
| ss_cold_3v0 | 2.72 | 3.24 | 2.76 | 3.20 | −0.44 | −0.52 | pass |
| ss_cold_3v6 | 4.48 | 4.33 | 4.52 | 4.29 | 0.23 | 0.16 | pass |
| ff_hot_bcs | 1.48 | 2.13 | 1.51 | 2.10 | −0.60 | −0.66 | pass |
| ff_hot_wcs | 1.68 | 2.43 | 1.71 | 2.40 | −0.69 | −0.75 | pass |
| sf_cold | 2.67 | 3.06 | 2.70 | 3.03 | −0.33 | −0.39 | pass |
| fs_cold | 1.34 | 1.91 | 1.37 | 1.88 | −0.50 | −0.57 | pass |
| tt (reference) | 1.22 | 1.80 | 1.24 | 1.77 | −0.53 | −0.58 | pass |

We also ran sf and fs at 3.6 V (`--at vdd=3.6`), which combines the slow-NMOS case with the high
supply. At sf the delays are 4.64, 4.44, 4.67 and 4.41 ns with skews of 0.26 ns (outb) and 0.20 ns
(out). At fs they are 1.85, 2.10, 1.88 and 2.07 ns with skews of −0.19 and −0.25 ns.

The power-up preset puts 30 fF cap_cmim on each of the internal nodes na and nb. Those nodes fall
fast through the pull-downs but rise slowly through the 0.5 um pull-ups, so every output rose about
1 ns sooner than it fell. With the preset and the first output inverters (NMOS 1 um, PMOS 2 um) the
skews were as follows. Four crossings and tt missed.

| case | skew_outb_ns | skew_out_ns | result |
|---|---|---|---|
| ss_cold_3v0 | −1.09 | −1.17 | miss |
| ss_cold_3v6 | −0.61 | −0.69 | pass |
| ff_hot_bcs | −1.16 | −1.22 | miss |
| ff_hot_wcs | −1.33 | −1.39 | miss |
| sf_cold | −0.94 | −1.00 | miss (out) |
| fs_cold | −0.92 | −0.99 | pass |
| tt (reference) | −0.98 | −1.03 | miss (out) |

Both output inverters are now NMOS 2 um and PMOS 1 um. The total gate width is unchanged, so na and
nb carry the same load. The lower trip point meets the slow rise of the internal node earlier and
the fast fall later. Before the preset, the shifter's skews were −0.14 to −0.46 ns.

### mt_integrator

| case | i_charge_ua | i_discharge_ua | current_ratio | current_ratio_held | charge slope (%/V) | discharge slope (%/V) | PTAT copy Vsd (V) | VBE copy Vds (V) | result |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_3v0 | 0.876 | 1.524 | 0.5751 | 0.5794 | 0.000 | 0.027 | 0.45 | 0.35 | pass |
| ss_cold_3v6 | 0.783 | 1.362 | 0.5749 | 0.5778 | 0.000 | 0.028 | 0.50 | 0.34 | pass |
| ff_hot_bcs | 1.504 | 1.083 | 1.3878 | 1.3828 | −0.012 | 0.078 | 0.54 | 0.30 | pass |
| ff_hot_wcs | 1.232 | 0.905 | 1.3617 | 1.3555 | −0.011 | 0.072 | 0.50 | 0.29 | pass |
| tt (reference) | 1.026 | 1.219 | 0.8414 | 0.8382 | −0.001 | 0.036 | 0.51 | 0.32 | pass |

The held currents barely move over the vc swing (at most 0.08 %/V), so the cascodes hold. Switching
moves the ratio by −0.7 % (cold) to +0.5 % (hot) against the held one, from the switch charge and
the swing of the dump nodes. The slower edges of the preset shifter lowered the cold switched ratios
by 0.2 to 0.45 % and moved the others by less than 0.1 %. At tt the switched ratio, 0.8414, is still
below the 0.8496 that the counts gave in a whole conversion at tt 27 C, so part of that gap lies
outside the integrator's currents.

### mt_bias

The three outputs are identical mirrors and give the same current, so the ib_ptat figures stand for
all three.

| case | I at 3.0 V (uA) | I at 3.3 V (uA) | I at 3.6 V (uA) | slope (%/V) | vcp at 3.0 V (V) | vcp at 3.6 V (V) | VDDA − vcp at 3.0 V (V) | result |
|---|---|---|---|---|---|---|---|---|
| ss_cold_3v0 | 0.912 | 1.039 | 1.166 | 40.8 | 1.364 | 1.849 | 1.636 | pass |
| ss_cold_3v6 | 0.827 | 0.941 | 1.057 | 40.7 | 1.406 | 1.897 | 1.594 | pass |
| ff_hot_bcs | 0.963 | 1.085 | 1.207 | 37.4 | 1.359 | 1.818 | 1.641 | pass |
| ff_hot_wcs | 0.801 | 0.901 | 1.002 | 37.1 | 1.463 | 1.935 | 1.537 | pass |
| tt (reference) | 0.852 | 0.965 | 1.078 | 39.2 | 1.415 | 1.897 | 1.585 | pass |

The slope of about 40 %/V is that of a resistor reference, 1/(VDDA − Vgs). This bench sweeps VDDA
itself, so ss_cold_3v0 and ss_cold_3v6 differ only in their passives (bcs against typical rppd).

### Start-up

| case | t_start_us | drop_final_mv | result |
|---|---|---|---|
| ss_cold_3v0 | 0.575 | 22.37 | pass |
| ss_cold_3v6 | 0.935 | 22.38 | pass |
| ff_hot_bcs | 1.054 | 39.28 | pass |
| ff_hot_wcs | 1.884 | 39.31 | pass |

These four runs were repeated on Tue Dec 22 04:41 UTC 2026 on the committed tree (2002c60), with
the drawn core extracted and the junctions' self-heating on. They replace the first set, which ran
before the level shifters had their power-up preset. In that set ss_cold_3v0 stopped at 7.06 us in
the ramp ('Timestep too small' in QB after NaN in the kit's temperature limiting function), and
the others ran with the junctions' self-heating off. doc/failures.md has the cause.

## CPU time

Measured in the timed repeat of the set, on one thread a run.

| bench | runs | CPU seconds |
|---|---|---|
| comparator | 6 | 17 (ideal ramp; about 55 s a run with mt_integrator) |
| lvlup | 6 | 31 |
| integrator | 4 | 152 |
| bias | 4 | 5 |
| startup | 4 | 93 |
| total | 24 | 297 |

The make run itself took 282 CPU seconds (4.7 minutes), with the same figures. The repeat of the
four integrator crossings with rppd DEM lines took 156 CPU seconds.