# Design failures

Each entry is a failure met while building the first cut, with its cause and the fix that is now in
the tree. Figures are from schematic runs at the typical corner unless the entry says otherwise.

## Reference loops

- **Cascode gate too low.** The first cascode-bias diode in mt_bias (W1/L30) put vcp 2.1 V below
  VDDA, so the unit sources had almost no drain-source voltage. A W3/L40 diode now leaves the units
  about 0.5 V.
- **Start-up never let go.** Its pull-up (0.375 uA) beat a 4:1 pull-down, so it kept injecting
  0.57 uA into vtriple in a running loop. The pull-up is now two L = 100 um devices in series
  (0.23 uA) against a 16:1 pull-down.
- **First Miller networks unstable.** 0.6 pF with about 10 kohm gave a negative open-loop margin
  (-26 degrees). Each loop's network was then sized in loop_pm.
- **VBE loop crossover jump.** With a 350 um nulling resistor the VBE loop crossed at 4.4 to 5.9 MHz
  at -40 C and kept only 49 degrees at ff_hot. The network is now 36 x 36 um with a 250 um resistor.
- **OTA offset too high.** sigma was about 1.2 mV with a W3/L10 load. The pair is now W30/L4 and the
  load W6/L12. A W2/L30 load raised the mirror to 1.16 V and cost gain (116 dB), so it was dropped.
- **Closed-loop operating point failed.** At -40 C, at ss_cold and in 3 of 30 mismatch samples, the op
  failed every fallback. loop_pm and ota_offset now open both loops, find gp and g by secant steps,
  and start the closed-loop op from those voltages.
- **ratio operating point failed.** A clamped servo on gp failed the op in some DEM states. gp now
  comes from a source behind 10 kohm, set by secant steps.

## Relaxation path

- **Weak top diode in the I_BE mirror.** The cascode went into triode and ibe rose to 2.53 V, above
  what the converter's cascoded output can reach. A 170 kohm rppd lift between the cascode gates and
  the mirror gate puts ibe at 1.03 V.
- **Self-cascode mirror without the lift.** The bottom devices sat in triode, and the copy moved
  12 nA/V (0.7% over the vc swing). With the lift it moves 0.5 nA/V.
- **Dump nodes far from vc.** The first dump diodes (W1/L4) sat at 0.81 V and 2.00 V. At W4/L1 they
  sit at 1.24 V and 1.46 V, inside the vc swing.
- **Slow comparator.** A 1 uA tail and a large gain-stage gate gave 60 to 79 ns. A 2 uA tail and
  small devices give 31 to 43 ns.
- **Wrong-way kick at ff_hot.** When out rose, the lower-tap switch kicked ref the wrong way and the
  output took 75 ns. The upper-tap switch is now released first.
- **Chatter at the lower trip.** That fix left both tap switches half on while d3 rose slowly, with
  0.2 V kicks on a 6 fF node. A third inverter gives the upper switch a fast edge one stage ahead of
  out, and 24 fF on ref keeps the kicks small.

## Logic

- **Logic as transistors too slow.** The kit's PSP models cost about 25 s of CPU per clock for the
  2,410-transistor netlist, so a whole counted state would take about two hours. The supply bench
  now runs the discarded state as eight short periods and measures one 29-clock period of the first
  counted state, which takes about 24 minutes.
- **'Timestep too small' at the clock pin.** The logic run stopped at a clock edge (node clk, always
  at 1.085 us). A 20 fF clock-wire capacitance on clk fixed it at the corners' tolerances. The fix
  is proven only at gear and reltol 1e-4.
- **False X after reset in the RTL test.** Icarus 13's $isunknown on a concatenation inside an if
  reported X while every bit was known. The outputs are copied into a variable first.
- **Stray pm_rise in the count log.** pm goes from X to 1 during reset, which logged a charge start
  at the first clock. The wrapper logs pm edges only after the internal reset is released.
- **A gap in CLK read wrong with VALID.** The datasheet said that a gap in CLK gives no wrong
  reading with VALID, on the strength of logic_tb's one 2 us gap in the second counted state. A
  sweep outside the project's benches ran mt_ctrl in Icarus in fast mode around a behavioural front
  end with a typical part's integrator currents at 27 C, with vc running on while CLK stood still,
  and held CLK low for 1 us or 2 us from each 100 ns step between 30 and 80 us. 39 of the 500
  positions for 1 us and 23 of the 500 for 2 us gave VALID with FAULT low more than 1 C from the
  reading without a gap, at worst -6.7 C (1 us) and -8.8 C (2 us). Cause: a gap in the last charge
  or discharge of a counted state (for one, a gap from 75 to 375 ns before the charge start that
  closes the state) takes ticks from that phase, so N_c or N_d comes out short. The phase after it
  is the first charge of a new state, which the jump check does not compare, and no phase runs over
  64 ticks. Fix: the specification asks for no tolerance of clock gaps, so the logic stays as it is,
  and the datasheet and the README require CLK to run without a gap from the charge start that opens
  a conversion until its VALID. The sweep is not among the project's benches, and its figures were
  not rerun in this tree.

## Whole circuit and its benches

- **Double clock edges into the logic.** An adc_bridge with a band between in_low and in_high reads a
  level inside the band as X, and 0 to X to 1 is two posedges in Verilog. Both thresholds are now
  half of VDDD.
- **Event clock broke the co-simulation.** With the clock made by d_osc, ngspice rejected timesteps
  after d_cosim had already moved on, and the run stopped on a time reversal in the Icarus shim and
  then on 'timestep too small'. The clock is an analog source again.
- **Own stop taken for a failure.** A run ended by its own 'stop when' prints 'Too many iterations
  without convergence' and 'simulation interrupted', and the first bench script read that as a
  failed run. scripts/run_ngspice.tcl now accepts those two lines only after ngspice has reported
  the stop condition.
- **Slow whole-circuit runs.** A transistor buffer as the clock pin's load switched at every edge and
  tripled the run time (175 s against 56 s for 6 us). The pin is loaded by 3 fF, the input of the
  logic's clock buffer.
- **Looser tolerance stalled the junctions.** Whole-circuit runs at reltol 1e-3 were 1.7 times
  faster, but QA or QB stopped them with 'timestep too small' at ff_hot -40 C, at ss_cold 125 C and
  at ff_hot 27 C, and in the start-up ramp at -40 C. Every whole-circuit run keeps the corners'
  reltol of 1e-4.
- **Conversions at -40 C timed out.** At 1e-4 and with every bench of the run sharing 8 cores, a
  -40 C conversion reached only two of its four states in the bench's 30 minutes. The conversion
  benches now have 90 minutes.
- **Operating point failed at ss_cold -40 C.** The whole circuit's DC point with both supplies up
  failed in the junctions, with and without self-heating. Conversions now start from a 2 us supply
  ramp, and RST_N is released at 4 us.
- **Logic never reset with the clock held.** Verilog resets a flop on the edge of its asynchronous
  reset, and RST_N low from time 0 has no edge. With the clock held in the start-up bench, every
  output stayed 0, all four units went to the triple side and the PTAT loop saturated (gp at 10 mV).
  RST_N now falls once, 5 ns into the ramp.

## Corners and the drawn core

These were met while closing the rows at the three corners and drawing the PTAT core. Figures come
from schematic runs with the drawn core extracted, unless the entry says otherwise.

- **Level shifters came up inverted.** The hv pull-downs cannot act until VDDD is near 0.8 V, so
  during the supply ramp every DEM shifter held the inverse of the logic's reset state (unit 0 on
  the triple side, units 1 to 3 and x high). All of them flipped together when VDDD crossed about
  0.7 V, and the exchange and sense switch gates kicked qa and qb to about −0.4 V. The junctions
  then stalled the start-up run ('timestep too small', NaN in the self-heating) at tt and ss_cold
  −40 C. Raising trtol back to 1, self-heating off, a 1 Tohm node shunt and itl4 = 50 or 100 were
  each tried on the same deck and only moved the stall. Each shifter now has two equal 30 fF MIM
  caps on its latch nodes, one to VDDA and one to VSS, chosen per instance so that it comes up in
  the reset state (DEM state 0, charging). No shifter flips at the end of the ramp, and start-up
  runs at all six points with self-heating on and no aid.
- **Start-up faults no longer caught.** With the DEM state defined from the start, the PTAT loop
  starts within the 10 us ramp without its start-up circuit at every corner: gp starts low with
  VDDA, so the units are on from the first microsecond. The planted faults startup_cut and
  startup_wrong_side therefore leave the row met. They stay in as listed misses (signoff/pending).
  The start-up circuit is still needed from the zero-current state, which the ramp no longer
  reaches.
- **Junction self-heating stalled a cold conversion.** At ff_hot −40 C a conversion stopped in
  mid-state (47 us, no DEM change near) with NaN in QA's thermal network, the kit's known stall at
  cold. The −40 C conversions now run both junctions with selft = 0, which moves the cold reading
  by about 0.1 C after the trim. The 27 and 125 C conversions keep self-heating.
- **Miller resistor body on node 0.** mt_comp tied the rppd body to the global ground because it had
  no vss port, which an extracted or LVS netlist does not have. It now has a vss port.
- **Core DRC, Metal2 area (M2.d).** The kit generator's hv NMOS gate pads (0.28 x 0.29 um of Metal2)
  were under the 0.144 um² area rule, 32 times. Each pad is now extended outwards over its guard
  ring.
- **Core DRC, Metal1 spacing (M1.e).** Metal1 filled between guard-ring rows widened each ring's
  side, which then sat 0.185 um from the gate-contact Metal1 against 0.22 um. Rows are now joined
  by short bridges in the column gaps only.
- **Level-shifter skew from the preset caps.** The 30 fF caps on the latch nodes slowed their rise
  through the weak pull-ups, so each output rose 0.9 to 1.4 ns sooner than it fell, and four
  crossings and tt missed the 1 ns pairing. The output inverters now trip low (NMOS 2 um, PMOS
  1 um, the same total width), which leaves −0.75 to +0.23 ns over the crossings.
- **Stale weights in the logic's supply window.** The first window assumed 16 charge and 13 discharge
  ticks a period, but the converter at tt counts about 21.2 and 18.0. The deck now prints the charge
  of its edge clocks and of one plain tick, and the bench weights them by the ticks per period that
  the whole converter counted in the same bench run.
- **Cheap ticks read low.** Taking ticks 0 to 2 as the cost of a tick read 3 to 4 % low, because a
  tick's charge grows with the counter bits that change (475 fC for 0 to 1, 572 fC for 7 to 8). The
  plain ticks are now 4 to 8, two bit changes a tick as in a long count.
- **Averages over short windows.** `meas avg` read 1.3 % off over 100 ns, where a sum of `meas integ`
  between quiet points 5 ns before a rising edge did not. Every window charge is now an integral.
- **Ideal ramp in the comparator bench.** The first comparator bench charged the integrator's
  capacitor from an ideal 1.2 uA source, which stood in for mt_integrator. The bench now takes vc
  from mt_integrator itself, biased by the running loops and steered by PM through the logic's
  buffer and mt_lvlup, as the integrator bench does.
- **Ideal sink in the ratio bench.** The ratio bench, once it no longer held mt_bias, first set its
  cascode gate from an ideal 1 uA sink. The diode now runs on twelve rppd bars, so vcp follows the
  corners as in the converter.

## Real-number model and conversion control

- **Held currents missed the counts.** The copies' DC currents at vc held at mid swing gave X 1.0 to
  1.65 % below the counts of a whole conversion (0.8381 against 0.8496 at tt, 27 C), more than the
  model's allowance. Two effects of the moving vc were missing. The I_BE copy's output node (the
  8 um cascode's drain) follows vc down and supplies part of the copy's current, so vc falls about
  0.8 % more slowly than I_BE over C. Each steering edge also puts a step of a few mV on vc (about
  +7 mV at a charge start and −4 mV at a discharge start at tt). The model now takes both from a
  steering run in which the integrator oscillates on its own capacitor through the comparator, and
  the held integrator bench's switched figure, taken with vc held at 1.3 V, is no longer used.
- **Two ngspice runs a state were too dear.** The first DC block run took 40 CPU seconds, most of it
  in operating points that spent 1000 direct Newton iterations before gmin stepping. One secant step
  in place of five, DC sweeps of temperature started from one closed-loop op, and `noopiter` brought
  it to about 8 s. The same option took loop_pm from 200 to 72 CPU seconds and ota_offset from about
  22 to 9 CPU minutes with the same figures.
- **Integer interpolation.** The quadratic interpolation of the steering figures between −40, 27 and
  125 C divided integer temperatures in Tcl, so every point between them was wrong. It now divides
  in floating point, and a test interpolates x² through three integer points.
- **Negative comparator delay.** With mismatch, the comparator's offset can make it switch before vc
  reaches its reference, and the reference's own step then makes the crossing, so the measured delay
  came out below zero and the model's comparator never fired. The threshold is then taken as vc at
  the output's edge with no delay, and the model refuses a negative delay.
- **Bistable operating point.** At ss_cold in two of 30 samples the steering run's op failed, because
  the comparator's hysteresis and the level shifter can settle either way with vc in between. The op
  is now given the charging state by nodesets, and a run that stops on its time step is repeated once
  at reltol 1e-4.
- **Phase-jump FAULT on a good part.** The first FAULT logic compared every phase with the last one
  of its kind, within 1.5 times. Junction mismatch moves I_PTAT from one DEM state to the next by up
  to a factor of two (a sample at tt had 1.33 and 0.86 uA), so a good part raised FAULT at the first
  charge of a new state. The first charge of a state is no longer compared. The discharge, which
  I_BE sets, is compared in every period.
- **Divider range.** The first divider took X below 2. At ff_hot, 125 C, X is about 1.4, and with
  junction mismatch one state can reach about 2, so good parts would have raised FAULT. X may now
  reach 4.
- **Clock tree of the routed logic.** With the routed netlist in place of the synthesised one, the
  supply bench's logic drew 45.4 uA at tt (36.4 uA while counting), and supply_current rose from
  35.9 to 70.9 uA. The synthesised netlist had no clock tree. The stock tree used buf_8 and buf_16
  and balanced the ungated registers against the gated trees with ten buf_8 on the free-running
  clock. The flow now builds the tree from buf_2 and buf_4 without latency balancing
  (flow/config.mk). report_power fell from 98.6 to 71.5 uW, and the supply bench's logic from 45.4
  to 25.6 uA (18.6 counting, 7.0 dividing), so supply_current is 51.0 uA at tt
  (`signoff sim signoff/makotherm.toml supply --corner tt`, schematic with the routed logic).
- **Cost of the routed logic window.** The routed logic (1,481 cells, 150 flops) took 16.3 CPU
  minutes for the supply bench's 406 ns window and its operating point in the CI run of 901424b,
  about 0.4 s a timepoint at reltol 1e-4, so the supply bench cost 21.0 CPU minutes where the
  synthesised netlist cost 9.4. Looser settings were run on the same deck at tt: reltol 1e-3 (with
  and without `noopiter`) stopped on a time step too small at 361 ns after 10.8 CPU minutes, and
  trapezoidal integration at 335 ns. The window stays at reltol 1e-4, and the whole CI stays within
  its budget.
- **Stale fault patch.** The logic fault's patch still held the divider's 23-bit sum after the sum
  grew to 24 bits, so it no longer applied and signoff's fault check stopped with an error. It was
  made again against the current divider, and logic_tb reports 6 errors on the patched copy.


## Measurements for the accuracy work

- **Charge left on C.** A state's counts balance the charge on C only up to what is left on it when
  the state closes, up to about one tick of either slope, so X̄ of a fast conversion carried up to
  1/(4·N_c), about ±0.3 C. At tt the counted readings lay −0.18, −0.03 and +0.06 C from the
  corrected ones at −40, 27 and 125 C (schematic, CI run of 0a289ed), enough to fail a ±0.3 C row on tick noise alone. conv_fast
  and the model now print mu corrected for it (vc at the charge starts that open and close each
  counted state, in ticks of that state's discharge slope), and the fit and the fit and agreement
  rows use it.
- **Constants from the first cut.** The conversion constants were fitted before the cascodes and the
  level-shifter presets, and the part without mismatch read −0.19 and +0.44 C at −40 and 125 C
  after the trim at tt. `make fit` on the corrected conversions (schematic with the core extracted, run of 2026-12-22
  at 22:47 UTC on the netlist before the loops became a subcircuit, which 0a289ed keeps device for
  device, and its CI run gives the same corrected mu at −40, 27 and 125 C) leaves residuals of +0.021, −0.043,
  0.000, +0.046 and −0.024 C at −40, 0, 27, 85 and 125 C, and the rows fit_cold, fit_room and
  fit_hot hold them at ±0.3 C. The refit took the part without mismatch from 0.54 to 0.14 C at tt
  and from 1.12 to 0.71 C at ff_hot, but from 0.73 to 1.12 C at ss_cold (the same model runs read
  with both sets of constants), because the old curvature had partly hidden the slope that the
  slow corner's junction Is leaves after the offset trim. precise_inaccuracy_ss_cold then missed
  2.5 C (2.51 C in the CI run of 0a289ed) and stands in signoff/pending.
- **Model with self-heating at −40 C.** The transistor conversions at −40 C run without
  self-heating, but the model's block runs kept it, so the two were not alike there. The model's
  −40 C parameters now come from block runs on the same netlist without self-heating.
- **Loop benches on a copy of the wiring.** benches/ref_loops.spice repeated the loops with their
  own start-up line and stand-in integrator copies, so a change to mt_afe never reached loop_pm,
  ota_offset or the model's block runs. cells/mt_loops.spice is now the one netlist of the loops.
  The ratio bench on it costs about 6.2 CPU minutes for 30 samples in place of 2.65 (both timed
  side by side on this machine at tt), because every operating point now solves the whole loops.
- **A conversion that stopped on its time step.** With the loops in their own subcircuit, the
  devices of the whole circuit come in another order, and the ss_cold conversion at 27 C stopped
  at 21.3 us with 'timestep too small' in HBT QB. The same deck with the wire loads in their old
  place, and the same deck at reltol 5e-5, both converted, with counts within one tick of each
  other. conv_fast now runs a conversion that stops on its time step once more at reltol 5e-5.
- **Two mismatch samples in one model sample.** The model's DC and steering block runs are two
  ngspice sessions with the same seed, but their netlists differed, and the kit draws one value per
  device in the order of expansion. So a device of the steering run had another draw than the same
  device of the DC run, and the steering figures, divided by the DC currents, mixed two samples.
  With mismatch on the follower of mt_vbe_conv alone, the DC I_BE stayed the same to 6 digits while
  the steering run's discharge factor spread from 0.954 to 0.976, which gave 1.37 C sigma untrimmed
  at 27 C and 0.30 C after the trim at 125 C, a term that the circuit does not have. The steering
  deck now holds the DC deck's front-end lines, in the same order and ahead of everything else that
  draws, and model_params.tcl refuses decks whose front ends differ. The two sessions then agree on
  gp, g, vsingle, vtriple, vcp and the comparator's reference to 9 digits. model_precise at tt went from 1.68 to 1.17 C, and at ff_hot from
  2.63 to 1.67 C (model, mean + 3 sigma of 30 samples, CI runs of 901424b and 0a289ed). The steering run now simulates the whole loops and
  costs about 1.8 times as much.


## Cost of proof

- **reltol 1e-3 moves the readings.** One conversion at tt and 27 C had read the same at reltol
  1e-3 with KLU at 0.54 times the CPU, so that setting looked free. `make tolerance` ran every
  conversion of CI at it beside the header's own setting (gear, reltol 1e-4, Sparse). It stopped
  on its time step at four of the thirteen points and moved the corrected reading by 0.012 to
  0.079 C at seven more (0.079 C at tt 125 C, 0.075 C at tt 27 C and 3.6 V, 0.075 C at ff_hot
  −40 C, 0.060 C at ss_cold 125 C). It agreed only at tt 27 and 85 C. Those two points take it, and
  the rest take KLU at reltol 1e-4 where that agreed. The table is below.
- **The model's steering runs at reltol 1e-3.** They had run at 1e-3 since the model was built.
  Against reltol 1e-4, 1e-3 moved the trimmed precise error of the part without mismatch by up to
  0.110 C at tt and 0.092 C at ss_cold. With KLU it stopped at ff_hot or moved the error by up to
  0.115 C. The steering runs now take reltol 3e-4 with Sparse, the loosest setting that stayed
  within 0.05 C at every corner (0.025, 0.023 and 0.049 C at tt, ss_cold and ff_hot). The nominal
  precise figure at tt went from 0.136 to 0.134 C and at ss_cold from 1.12 to 1.05 C, and each
  steering run costs about 20.5 CPU s in place of about 17. With it, precise_inaccuracy_ss_cold
  reads 2.440 C against 2.5 (model, 3 sigma of 30 samples, signoff sim model_precise at ss_cold of
  08:44 UTC), where it read 2.514 C at reltol 1e-3. That row is met by a finer simulation of the
  same circuit, not by a better circuit, and its margin is 0.06 C.
- **Why the single junction QB stops.** At a stop, Newton fails at one timepoint at every step
  size, 12 or 13 attempts of 101 iterations, each cutting the step by 8 and resetting the order, so
  trap and maxord 2 stop at the same point. Every MOS and every rppd of the kit is an OSDI device
  that ngspice checks only through its node voltages, about 68 uV at the junction's base. VBIC
  also checks each branch current against reltol·|I| + abstol, about 1.2 pA for QB, and QB's
  internal base and collector paths (rbx + rbi of 108 ohm, rcx + rci of 104 ohm) carry the
  charging current of cje and cjc with no charge across them (wbe = 1, qco = 1e-18). A move dV of
  the base node changes that current by C/h·dV, so at the ss_cold 27 C stop (QB at 0.93 uA, a
  1.45 ns step) the test needs dV below 0.8 uV. QB, not QA, is named because the single junction
  carries the smallest current and so the tightest test. The first failing step came in the
  comparator's regenerative trip, in the level shifters during the VDDD ramp, or with vc at a trip
  level. The thermal node is not needed for a stop, since both −40 C stops came with selft = 0.
  No option removed the cause. gmin 1e-13 (about 0.4 pA added to every junction current that the
  test checks) let six of seven stopped runs go on. Where such a run was compared with an
  unperturbed one of the same tolerance (three points), the counts were equal or one LSB of MU
  apart and the corrected mu within 3e-7. The same gmin made new stops elsewhere (tt 27 C at the header's setting, ff_hot 27 C at
  reltol 1e-3), as abstol 1e-10 did. So a lower gmin is a candidate setting of make tolerance where
  the plain one stopped, not a cure. It takes the −40 C conversions at ss_cold and ff_hot, where
  KLU alone stopped and KLU with gmin 1e-13 read the same as the header's setting at half its CPU
  time. Runs by hand of copies of the conv_fast decks at every corner, on one thread each.
- **The header's own setting stops at ss_cold 27 C.** It stops at 21.25 us in QB, as in CI. Every
  other setting that ran there (KLU, gmin 1e-13, reltol 1e-3) read 0.013 C or more from reltol
  5e-5, the setting that CI falls back to, so the point keeps the header's setting and its fallback.
  make tolerance judges such a point against reltol 5e-5.
- **KLU moves one count at ff_hot 125 C.** KLU at reltol 1e-4 gave the header's counts at nine
  points and the corrected mu within 7e-7, but at ff_hot 125 C it counted one tick less in state
  3 (−0.011 C), just outside 0.01 C. That point keeps the header's setting.
- **The digital clock is not taken.** A clock from d_source into d_cosim would cut a conversion to
  0.36 to 0.46 of its CPU time, but it stopped a third of the points and printed time reversals in
  the Icarus shim at most of them. The QB stop of the digital deck at 1.378 us went on with gmin
  1e-13 or abstol 1e-10, but the time reversals remain, so it was not run in make tolerance.
- **The tolerance bench's first CPU figures were wall time.** ngspice's 'Transient analysis time'
  is wall time, and with about 30 runs side by side it read 1,250 to 2,200 s for runs of 200 to
  490 CPU s. run_ngspice now keeps the shell's times of each run (cpu_times.txt). The tt rows of
  the table below come from the run before that change and give the analysis time only.
- **A corner whose header stopped lost its rows.** The first tolerance bench failed the whole
  corner when the header's run stopped (ss_cold 27 C). It now runs reltol 5e-5 there as the
  reference. ss_cold was run again, and ff_hot too, for the runs with gmin 1e-13.
- **Supply bench over one state.** VDDA over the first counted state of a conversion read 25.329
  uA against 25.422 over the whole counted cycle (−0.37 %), and the logic's VDDD from that state's
  own ticks 25.577 against 25.551 uA (+0.11 %), at tt (schematic, signoff sim of 07:43 UTC against
  the CI run of 0a289ed). The three logic windows as separate runs give 25.592 uA with the old
  weights against 25.551 from the one run (+0.16 %). Each window run pays about 3 CPU minutes of
  its own parsing and operating point (about 390 gmin-stepping iterations at 0.3 s each), so the
  split saves wall time (17 to 9.4 minutes) more than CPU (22.5 to 20.7 minutes). noopiter,
  rshunt, more or fewer gmin steps and a header with only the low-voltage MOS models each left the
  operating point as dear or dearer.
- **Hand runs of the logic decks lost xtrtol.** run_ngspice outside signoff copies the kit's
  .spiceinit, which lacks `set xtrtol=7`, so ngspice cut trtol to 1 and moved tick times by up to
  0.12 ns. Hand runs point SPICE_USERINIT_DIR at a copy of signoff's own start-up file.
- **Stopping after the first counted state.** The count log's done line comes one clock after x
  rises at the state's close, so a stop on x alone lost it. Stopping on x and PM could race, since
  both rise on the same clock. The supply run stops on x high once cmp is high too.

### make tolerance

Schematic runs with the PTAT core extracted (capacitance only), each setting side by side with
the others of its point and no fallback. 'ticks' is the counted X̄ moved, in ticks of the
shortest state (1/(4·N_c)), and 'reading moved' the corrected reading moved, against the
reference. CPU s is ngspice's own CPU time. The tt rows give only the analysis time, which is wall
time with about 30 runs sharing 8 cores. The chosen settings are in tolerance/settings.txt.

Runs: signoff sim tolerance/makotherm_tolerance.toml tolerance at tt (started 06:58 UTC), at ss_cold and ff_hot (08:10 UTC), and tolerance_supply at tt (08:40 UTC), on 2026-12-23, all on the cells of cb7f841.

| run | corner | T (C) | VDDA (V) | setting | verdict | counted mu | corrected mu | ticks | reading moved (C) | CPU s | analysis s | timepoints |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| steering | tt | - | - | header | reference | precise error 0.1231 C at -40 C |  |  |  |  |  |  |
| steering | tt | - | - | klu_1e-3 | agrees | precise error 0.1684 C at -40 C |  |  | 0.0453 largest difference |  |  |  |
| steering | tt | - | - | reltol_1e-3 | differs | precise error 0.1359 C at 125 C |  |  | 0.1104 largest difference |  |  |  |
| steering | tt | - | - | klu_3e-4 | agrees | precise error 0.1121 C at -40 C |  |  | 0.0251 largest difference |  |  |  |
| steering | tt | - | - | reltol_3e-4 | agrees | precise error 0.1341 C at -40 C |  |  | 0.0251 largest difference |  |  |  |
| steering | tt | - | - | klu | agrees | precise error 0.1033 C at 97 C |  |  | 0.0359 largest difference |  |  |  |
| conversion | tt | -40 | 3.3 | header | reference | 0.368881 | 0.3691322 |  |  |  | 2090.4 | 77337 |
| conversion | tt | -40 | 3.3 | klu_1e-3 | differs | 0.369507 | 0.3691491 | +1.333 | +0.0122 |  | 1269.1 | 52524 |
| conversion | tt | -40 | 3.3 | klu | agrees | 0.368881 | 0.3691322 | +0.000 | +0.0000 |  | 1510.0 | 77333 |
| conversion | tt | 27 | 3.3 | header | reference | 0.459320 | 0.4593637 |  |  |  | 1631.4 | 73509 |
| conversion | tt | 27 | 3.3 | klu_1e-3 | agrees | 0.459320 | 0.4593660 | +0.000 | +0.0018 |  | 1251.0 | 50135 |
| conversion | tt | 27 | 3.3 | klu | agrees | 0.459320 | 0.4593637 | +0.000 | +0.0000 |  | 1479.8 | 73507 |
| conversion | tt | 125 | 3.3 | header | reference | 0.582794 | 0.5827203 |  |  |  | 1596.7 | 74567 |
| conversion | tt | 125 | 3.3 | klu_1e-3 | differs | 0.582733 | 0.5828158 | -0.185 | +0.0787 |  | 1244.5 | 50700 |
| conversion | tt | 125 | 3.3 | klu | agrees | 0.582794 | 0.5827203 | +0.000 | +0.0000 |  | 1478.6 | 74572 |
| conversion | tt | 27 | 3.0 | header | reference | 0.458038 | 0.4580208 |  |  |  | 623.7 | 68913 |
| conversion | tt | 27 | 3.0 | klu_1e-3 | stopped | stopped on its time step |  |  |  |  |  |  |
| conversion | tt | 27 | 3.0 | klu | agrees | 0.458038 | 0.4580208 | +0.000 | -0.0000 |  | 552.4 | 68868 |
| conversion | tt | 27 | 3.6 | header | reference | 0.460220 | 0.4602627 |  |  |  | 667.1 | 77801 |
| conversion | tt | 27 | 3.6 | klu_1e-3 | differs | 0.460266 | 0.4603612 | +0.113 | +0.0753 |  | 487.0 | 52849 |
| conversion | tt | 27 | 3.6 | klu | agrees | 0.460220 | 0.4602616 | +0.000 | -0.0008 |  | 590.6 | 77847 |
| conversion | tt | 0 | 3.3 | header | reference | 0.423660 | 0.4235709 |  |  |  | 657.2 | 74818 |
| conversion | tt | 0 | 3.3 | klu_1e-3 | stopped | stopped on its time step |  |  |  |  |  |  |
| conversion | tt | 0 | 3.3 | klu | agrees | 0.423660 | 0.4235709 | +0.000 | +0.0000 |  | 574.3 | 74775 |
| conversion | tt | 85 | 3.3 | header | reference | 0.533218 | 0.5335630 |  |  |  | 360.3 | 73212 |
| conversion | tt | 85 | 3.3 | klu_1e-3 | agrees | 0.533218 | 0.5335580 | +0.000 | -0.0040 |  | 224.3 | 49537 |
| conversion | tt | 85 | 3.3 | klu | agrees | 0.533218 | 0.5335640 | +0.000 | +0.0008 |  | 306.3 | 73257 |
| steering | ss_cold | - | - | header | reference | precise error 1.0282 C at 125 C |  |  |  |  |  |  |
| steering | ss_cold | - | - | klu_1e-3 | differs | precise error 1.1427 C at 125 C |  |  | 0.1145 largest difference |  |  |  |
| steering | ss_cold | - | - | reltol_1e-3 | differs | precise error 1.1203 C at 125 C |  |  | 0.0921 largest difference |  |  |  |
| steering | ss_cold | - | - | klu_3e-4 | agrees | precise error 1.0631 C at 125 C |  |  | 0.0349 largest difference |  |  |  |
| steering | ss_cold | - | - | reltol_3e-4 | agrees | precise error 1.0505 C at 125 C |  |  | 0.0225 largest difference |  |  |  |
| steering | ss_cold | - | - | klu | agrees | precise error 1.0407 C at 125 C |  |  | 0.0226 largest difference |  |  |  |
| conversion | ss_cold | -40 | 3.0 | header | reference | 0.365448 | 0.3654758 |  |  | 467.9 | 760.6 | 78087 |
| conversion | ss_cold | -40 | 3.0 | klu_1e-3 | differs | 0.365433 | 0.3655035 | -0.033 | +0.0199 | 200.4 | 465.1 | 53869 |
| conversion | ss_cold | -40 | 3.0 | klu | stopped | stopped on its time step |  |  |  |  |  |  |
| conversion | ss_cold | -40 | 3.0 | klu_gmin | agrees | 0.365448 | 0.3654755 | +0.000 | -0.0002 | 239.8 | 240.4 | 78091 |
| conversion | ss_cold | 27 | 3.0 | header | stopped | stopped on its time step |  |  |  |  |  |  |
| conversion | ss_cold | 27 | 3.0 | klu_1e-3 | differs | 0.455154 | 0.4550711 | +0.147 | +0.0340 | 191.4 | 442.6 | 51401 |
| conversion | ss_cold | 27 | 3.0 | klu | differs | 0.455154 | 0.4550436 | +0.147 | +0.0131 | 258.4 | 546.0 | 75148 |
| conversion | ss_cold | 27 | 3.0 | gmin | differs | 0.455154 | 0.4550435 | +0.147 | +0.0130 | 258.1 | 258.7 | 75246 |
| conversion | ss_cold | 27 | 3.0 | reltol_5e-5 | reference | 0.455093 | 0.4550264 |  |  | 321.4 | 322.2 | 94311 |
| conversion | ss_cold | 125 | 3.0 | header | reference | 0.577499 | 0.5774698 |  |  | 305.2 | 595.4 | 75348 |
| conversion | ss_cold | 125 | 3.0 | klu_1e-3 | differs | 0.577820 | 0.5775433 | +0.999 | +0.0604 | 196.0 | 452.0 | 52478 |
| conversion | ss_cold | 125 | 3.0 | klu | agrees | 0.577499 | 0.5774698 | +0.000 | -0.0000 | 258.9 | 549.3 | 75374 |
| steering | ff_hot | - | - | header | reference | precise error 0.6594 C at 125 C |  |  |  |  |  |  |
| steering | ff_hot | - | - | klu_1e-3 | differs | precise error 0.6945 C at 125 C |  |  | 0.0574 largest difference |  |  |  |
| steering | ff_hot | - | - | reltol_1e-3 | agrees | precise error 0.7089 C at 125 C |  |  | 0.0495 largest difference |  |  |  |
| steering | ff_hot | - | - | klu_3e-4 | stopped | stopped on its time step |  |  |  |  |  |  |
| steering | ff_hot | - | - | reltol_3e-4 | agrees | precise error 0.6108 C at 125 C |  |  | 0.0486 largest difference |  |  |  |
| steering | ff_hot | - | - | klu | stopped | stopped on its time step |  |  |  |  |  |  |
| conversion | ff_hot | -40 | 3.6 | header | reference | 0.372238 | 0.3725051 |  |  | 486.6 | 799.4 | 75343 |
| conversion | ff_hot | -40 | 3.6 | klu_1e-3 | differs | 0.372299 | 0.3724018 | +0.123 | -0.0745 | 193.7 | 411.7 | 51331 |
| conversion | ff_hot | -40 | 3.6 | klu | stopped | stopped on its time step |  |  |  |  |  |  |
| conversion | ff_hot | -40 | 3.6 | klu_gmin | agrees | 0.372253 | 0.3725050 | +0.031 | -0.0000 | 239.7 | 240.3 | 75297 |
| conversion | ff_hot | 27 | 3.6 | header | reference | 0.462967 | 0.4630795 |  |  | 288.3 | 591.3 | 70937 |
| conversion | ff_hot | 27 | 3.6 | klu_1e-3 | stopped | stopped on its time step |  |  |  |  |  |  |
| conversion | ff_hot | 27 | 3.6 | klu | agrees | 0.462967 | 0.4630788 | +0.000 | -0.0005 | 256.1 | 547.9 | 71019 |
| conversion | ff_hot | 125 | 3.6 | header | reference | 0.586960 | 0.5869360 |  |  | 289.5 | 593.2 | 70802 |
| conversion | ff_hot | 125 | 3.6 | klu_1e-3 | stopped | stopped on its time step |  |  |  |  |  |  |
| conversion | ff_hot | 125 | 3.6 | klu | differs | 0.586823 | 0.5869222 | -0.386 | -0.0114 | 253.9 | 546.6 | 70926 |
| supply | tt | 27 | 3.3 | header | reference | VDDA 25.329 uA |  |  |  | 130.59 | 130.356 | 31432 |
| supply | tt | 27 | 3.3 | klu | agrees | VDDA 25.329 uA |  |  | +0.000 % | 103.65 | 103.581 | 31432 |
