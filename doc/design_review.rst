Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, and it was read a
second time later against the specification. Each row is a case that failed on the plan, what we
changed, and the run that now shows it. R1 to R12 come from the first review and C1 to C3 from the
second. V1 to V7 come from a review of the first cut, which read every block, bench and script and
ran a clean clone's CI and single conversions, and S1 to S5 from a review of the plan for corners,
layout and model, which ran nothing. F1 and F10 come from a review of the first full build, which
ran a clean clone's CI and the model with mismatch in one group of devices at a time, and P1 and P3
from a review of the plan for accuracy, which ran nothing. K1 to K11 come from a review of the
corrected readings and the cost of proof, which ran a clean clone's CI of cb7f841 and 39
conversions at other simulator settings. G1 comes from an Icarus sweep of CLK gaps outside the
project's benches. Figures of R2 to R8, R10 to R12 and C1 come from schematic runs of the first cut
(the full `make test` run of 2026-12-21 at 23:10). Those of R1, R9, C2, C3, V2, V5, V7, S3 and S4
come from the CI run of commit 901424b that the README names, where the current figures of every
row are.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix, or reason for none
     - test or run
   * - R1
     - fatal
     - The kit's flops take about 0.5 uA each at 20 MHz, and 100 to 130 flops on the free-running
       clock alone would exceed the 60 uA supply limit.
     - Only the synchronisers, the PM register and the state-boundary flops see every clock. N_c and
       N_d run behind clock gates in their own phase, and the DEM state moves at charge starts.
     - supply (VDDD of the routed logic as transistors): 150 flops, 4 clock gates, 25.6 uA of
       logic at tt on a clock tree of buf_2 and buf_4 (45.4 uA on the stock tree, doc/failures.md)
   * - R2
     - fatal
     - 10% sigma on each junction's Is gives sigma(ΔVBE) of 3.7 mV, about 7 C at mean + 3 sigma, if
       only the PMOS units rotate.
     - QA and QB exchange roles over the DEM cycle, each with its own R_PTAT, and the sense switches
       carry no current. The logic averages X = N_d/N_c per state.
     - ratio prints ΔVBE per state with mismatch on (sigma about 4 mV per state); the four-state ratio error is 0.045% at 3 sigma over 30 samples
   * - R3
     - serious
     - Without the loop delay in the period, a fast conversion at ss_cold took 94 to 108 us.
     - C = 1.5 pF, about 0.5 V of hysteresis, and t_conv timed from the charge phase that opens the
       counted cycle.
     - conv_fast t_conv_us at every corner, 40 to 100 us in the README's table
   * - R4
     - serious
     - In the loops the OTA output sits far from its inputs, and the finite-gain term does not change
       sign with the swap.
     - Each OTA is measured in its own loop at its own operating point, as the mean of both swap
       states. DC gain is 120 dB at tt.
     - ota_offset, 30 samples at -40, 27 and 125 C, 5.9 uV at 3 sigma at worst (125 C)
   * - R5
     - serious
     - The logic as transistors clocked over a DEM cycle would take hours.
     - VDDA comes from the whole circuit with the logic in d_cosim; VDDD comes from the synthesised
       logic as transistors over a short counting window.
     - supply, run time in the README
   * - R6
     - serious
     - A start-up bench that lets the logic run sees the DEM steps, and one that measures against its
       own end value passes a dead loop.
     - RST_N is held low, and the bench prints no figure when the loop does not regulate, its current
       is below half the design value or still moving.
     - startup at -40 and 125 C at every corner. The planted faults startup_cut (injection cut)
       and startup_wrong_side (start-up on vsingle) were caught in the first cut, because its level
       shifters came up inverted and left the loop dead. Since the shifters come up in the reset
       state, the loop starts within the ramp without its start-up circuit, and neither fault
       fails the row. Both stay in as listed misses (signoff/pending).
   * - R7
     - serious
     - One Miller capacitor for two loops whose feedback factors differ by 2.4 to 8 times left the VBE
       loop with 43 to 55 degrees.
     - The OTA is the same in both loops, and each loop has its own mt_comp.
     - loop_pm at every corner, at least 67.4 degrees (PTAT) and 79.3 degrees (VBE)
   * - R8
     - serious
     - The budget used the wrong slope and added systematic and random terms alike.
     - A, B and c2 are fitted to the typical transistor runs (scripts/fit.tcl), and the budget keeps
       the systematic mean apart from the random 3 sigma.
     - conv_fast raw_err_c at tt, fit residuals within 0.2 C over five temperatures
   * - R9
     - serious
     - A stall or a clock gap gave a wrong reading with VALID high.
     - A phase over 64 ticks, a saturated total, a jump between states' totals, a ratio out of range
       or a state lost to a busy divider raises FAULT. The conversion then gives no VALID, and FAULT
       falls at the start of the next counted conversion.
     - logic_tb: PM held 5, 20 and 60 us in a counted state and a 2 us CLK gap, no wrong VALID; own
       tests rtl_phase_65_faults, rtl_stall_*, rtl_total_saturates
   * - R10
     - serious
     - The locked limits had no configuration of kind analog for the drawn core.
     - signoff/makotherm_core.toml (kind analog) includes the locked makotherm_core.limits.toml and
       lists the drawn mt_ptat_core alone.
     - signoff run on makotherm_core: DRC, LVS and ratio_error on the extracted core, and the
       layout fault core_steering_via caught by LVS
   * - R11
     - serious
     - Discarding a whole cycle after reset doubled every whole-circuit run.
     - Only the first state after reset is discarded, and the time from reset to the first complete
       conversion is printed, not judged.
     - conv_fast t_first_us, printed, not judged
   * - R12
     - minor
     - The OTA input range was stated as 0.6 to 0.95 V, and a straight-line conversion bows 1.8 C.
     - The OTAs have a PMOS input pair for 0.52 to 0.80 V, and the conversion has a quadratic term.
     - conv_fast raw_err_c at -40, 27 and 125 C
   * - C1
     - serious
     - A part trimmed at 3.3 V and read at 3.0 or 3.6 V: uncascoded unit sources and a plain I_BE
       mirror would each move X by 1 to 2%/V, about 2 C.
     - The four units, the integrator's copy and the I_BE mirror are cascoded. The case is a project
       row, supply_trim.
     - conv_supply err_c at 3.0 and 3.6 V after one trim at 3.3 V, 27 C, within 2.5 C at both supplies (README)
   * - C2
     - serious
     - The precise budget leaves out the mean junction spread (7% sigma in VBE after the exchange)
       and the process corners, and exceeds 2.5 C with them.
     - The model's parameters come from block runs with the junctions' mismatch and each corner's
       mean shift, and model_precise samples 30 parts at tt, ss_cold and ff_hot.
     - model_precise: 1.68 C at tt and 1.95 C at ss_cold. ff_hot gives 2.63 C, over 2.5 C, and
       stands in signoff/pending
   * - C3
     - serious
     - After reset or FAULT at ss_cold, the first charge from 0 V takes about 78 ticks, so a 64-tick
       FAULT restarts mid-phase and a short state is counted with VALID. RST_N released with the
       supplies may also come before the PTAT loop has settled.
     - States change only at a charge start, and the first state after reset is discarded. The first
       period after reset may last 256 ticks a phase, and a FAULT discards a whole DEM cycle from
       the next charge start. The datasheet states that RST_N must be released 50 us after both
       supplies are valid.
     - own tests rtl_first_charge_256_passes and _257_faults, rtl_fault_discards_cycle; logic_tb;
       startup shows the PTAT loop settled within about 3 us of the end of the ramp at every corner run
   * - V1
     - fatal
     - A whole-circuit conversion cost 10 to 50 CPU minutes and CI 80 to 90 minutes on 8 cores, so a
       2-core machine would run past CI's 120-minute limit.
     - `set xtrtol=7` in [spice] init keeps trtol at 7 beside the XSPICE devices, the same tick
       counts at about 6.5 CPU minutes a conversion. conv_fast converts at -40, 27 and 125 C in one
       bench run a corner (nine conversions in all), conv_supply does its three supplies in one
       run, and the second start-up fault is an own test at one point. CI is budgeted at 180 CPU
       minutes.
     - CPU table of the named CI run in the README, with its wall time and cores
   * - V2
     - serious
     - The supply bench's logic part took 24 minutes for a 2.9 us window of the logic as transistors.
     - The logic's VDDD current comes from the charge of eight clocks of the routed logic as
       transistors, weighted by the ticks and states that the whole converter counted.
     - supply, its CPU time in the README's table. The routed logic's window took 16.3 CPU
       minutes, so the bench (21.0) misses the 8 minutes aimed at (doc/failures.md). CI stays
       within its budget
   * - V3
     - serious
     - loop_pm showed each loop in DEM state 0 with swap 0 only.
     - loop_pm runs all four DEM states (both junction positions in both swap states) and prints the
       worst margin of each loop.
     - loop_pm at every corner and at -40, 27 and 125 C
   * - V4
     - minor
     - mt_comp tied its resistor body to the global node 0.
     - mt_comp has a vss port.
     - loop_pm and every whole-circuit bench
   * - V5
     - minor
     - The triple junction runs about 16 mK hotter than the single one, about 0.1 C after trim, and
       the exchange does not cancel it.
     - The conversions at 27 and 125 C keep self-heating (selft = 1). Those at -40 C run without it,
       because the kit's thermal network stalled a run there (doc/failures.md), which moves the
       cold reading by about 0.1 C. The model's block runs keep self-heating at every temperature,
       so its currents carry it.
     - conv_fast model_err_cold_pct, _room_pct and _hot_pct, within 0.3 % at every corner
   * - V6
     - minor
     - The README's results came from three runs of two trees.
     - The results table comes from one named CI run of the committed tree.
     - README
   * - V7
     - serious
     - The counted X differs from the nominal 20·ΔVBE/VBE by 0.16 to 1.3 % over corners.
     - The integrator bench prints each copy's current as it charges and discharges vc, with the
       steering, from real loops. The model takes its currents and the steps of vc at each steering
       edge from a run in which the integrator oscillates through the comparator.
     - conv_fast model_err_*_pct, within 0.3 % at every corner
   * - S1
     - serious
     - The first budget left out the supply-trim row's fourth conversion, the fault reruns, the
       model's samples and the 2-core case.
     - architecture's budget is a table of measured costs. conv_supply runs three conversions in one
       run, the second start-up fault is an own test at one start-up point, and each conversion
       bench's time limit (100 minutes) leaves room for 2 cores.
     - CPU table of the named CI run in the README
   * - S2
     - serious
     - With mt_bias listed in the core's configuration of kind analog, ratio_error fails outright.
     - signoff/makotherm_core.toml lists mt_ptat_core alone. The ratio bench holds the rest of the
       loops (cells/mt_loops.spice with mt_bias, both OTAs and the converter) as its own includes,
       which that configuration does not list.
     - signoff run on makotherm_core: DRC, LVS and ratio_error on the extracted core
   * - S3
     - serious
     - A unit PMOS of the wrong width is no model fault, and an open bar stops the block runs.
     - The model fault is RA wired as one bar in place of two (tests/faults/model_ra_one_bar.patch).
     - fault model_ra_one_bar, caught by precise_nominal
   * - S4
     - serious
     - precise_inaccuracy samples the typical corner only.
     - Two project rows hold the same figure over 30 samples at ss_cold and at ff_hot.
     - precise_inaccuracy_ss_cold met; precise_inaccuracy_ff_hot unmet (signoff/pending)
   * - S5
     - serious
     - The level shifters' worst case (slow MOS, -40 C, VDDA 3.6 V against VDDD 1.08 V) was in no
       corner or crossing.
     - It is a crossing, with sf and fs MOS, and the shifter bench prints both edge delays of both
       outputs and their difference.
     - make crossings, doc/crossings.md
   * - F1
     - serious
     - The conversion constants dated from the first cut, before the cascodes and the level-shifter
       presets. The part without mismatch read −0.19 C at −40 C and +0.44 C at 125 C after the trim
       at tt, about 0.5 C of the precise figure of 1.68 C.
     - `make fit` on today's cells, with the readings corrected for the charge left on C. The
       project rows fit_cold, fit_room and fit_hot hold the corrected untrimmed readings at tt within
       ±0.3 C, so a cell change that moves the curve fails until the constants are refit.
     - conv_fast raw_err_corr_*_c at tt; make fit
   * - F10
     - minor
     - The model's −40 C block runs kept self-heating while the transistor conversions there run
       without it, and the 0.3 % bar on mu is about 1 C. The trimmed readings differed by
       +0.21/+0.27 C at tt and −0.37 C at ff_hot, −40 C.
     - The model's −40 C parameters come from block runs without self-heating. conv_fast prints the
       model's corrected, trimmed reading minus the transistors' (model_trim_err_*_c), and the
       project rows model_trim_cold and model_trim_hot hold it within ±0.3 C at every corner.
     - conv_fast at every corner
   * - P1
     - serious
     - The charge left on C at the end of a fast conversion moves X̄ by up to 1/(4·N_c), about
       ±0.3 C, so a ±0.3 C row on one fast reading fails on that alone about one time in four, and a
       fit on five fast conversions takes in about 0.15 C of tick noise.
     - conv_fast prints beside each counted mu a mu corrected for the charge left on C, from vc at
       each counted state's opening and closing charge start in ticks of that state's discharge
       slope, and the model prints the same from its own vc through the same script. The fit and
       the fit and agreement rows use it. The locked rows keep the counted figures.
     - conv_fast mu_corr_*; tests/test_mu.tcl (a known answer)
   * - P3
     - serious
     - benches/ref_loops.spice repeated the loops' wiring with its own start-up line and integrator
       copies, so a fault patched into mt_afe never reached a bench built on it, and a larger I_PTAT
       copy would never reach loop_pm.
     - cells/mt_loops.spice is the one netlist of the loops, with each OTA output and the gate that
       it drives as separate ports. mt_afe joins them. loop_pm, ota_offset, ratio, the model's block
       runs, model_noise and the block benches open them, loaded by mt_integrator with its steering
       held. The start-up fault that moved is made again, and an own test applies every fault patch
       with `git apply --check`.
     - loop_pm, ota_offset and ratio at every corner; tests/test_fault_patches.tcl
   * - K1
     - serious
     - CI of cb7f841 took 262.6 CPU minutes on 8 cores, 11.5 times the yardstick, past the 120
       minutes of a 2-core machine.
     - Each conversion, the supply bench's conversion and the model's steering runs start from the
       setting that make tolerance chose for them (tolerance/settings.txt), the supply points
       convert inside conv_fast, and the supply bench takes one counted state and three logic
       windows side by side.
     - CI run with `time` and the CPU sampler; README CPU table
   * - K2
     - moderate
     - A budget in CPU minutes moves with the machine.
     - The budget is 8 times the yardstick, conv_fast at tt on a fresh clone of cb7f841 (`make
       yardstick`), run alone on the idle machine just before the CI run that it judges.
     - README CPU table
   * - K3
     - serious
     - A looser setting fails by chance, and a run that stops would lose its figure.
     - A run that stops on its time step or on a time reversal runs again at the header's setting,
       then at reltol 5e-5 (run_ngspice::with_fallback), in a folder of its own.
     - tests/test_run_ngspice.tcl; conv_fast, supply and model_precise print each figure's setting
   * - K4
     - minor
     - conv_supply repeated conv_fast's tt conversion at 27 C and 3.3 V, and the routed logic ran
       alone for the last quarter of CI.
     - conv_fast converts at 27 C and 3.0 and 3.6 V at tt beside its three temperatures, and
       supply_trim_low and supply_trim_high read it. The supply bench runs its three logic windows
       side by side with the whole circuit (longest run 9.3 in place of 17 minutes).
     - conv_fast and supply at tt
   * - K5
     - minor
     - Self-heating moves the corrected reading at 27 C by about 0.13 C, and the −40 C conversions
       run without it.
     - None now. The model's −40 C block runs match the conversions, and the datasheet states the
       difference.
     - conv_fast; datasheet
   * - K6
     - serious
     - The listed levers fall short of 8 times the yardstick before fallbacks.
     - make tolerance showed that reltol 1e-3 moves most readings by 0.012 to 0.079 C, so the
       conversions take KLU at reltol 1e-4 (about 0.88 times the header's CPU) at most points and
       reltol 1e-3 only at tt 27 and 85 C, the −40 C conversions at ss_cold and ff_hot take KLU
       with gmin 1e-13 at about half the CPU, and the supply points and the supply bench are
       cheaper. The CI run of 97244f0 took 159.8 CPU minutes against a yardstick of 20.10 just
       before it, 7.95 times, with little margin for the queued orders.
     - CI run of 97244f0 beside the yardstick; README CPU table
   * - K7
     - serious
     - The yardstick's load was not defined.
     - `make yardstick` runs it alone and records the cores and the load average before and after.
       The README gives CI's own conv_fast tt CPU time beside it as the load factor.
     - README CPU table
   * - K8
     - serious
     - A comparison with the fallback in place cannot fail.
     - make tolerance runs each setting with no fallback, reports a stopped run as stopped, and
       judges every setting against the header's own (or reltol 5e-5 where that stopped).
     - make tolerance; its table in doc/failures.md
   * - K9
     - serious
     - The agreement covered nine conversions of one commit, and stops move with the netlist.
     - make tolerance covers the nine conversions of conv_fast, its two supply points, the fit's 0
       and 85 C points, the supply bench's conversion and the model's steering runs of the part
       without mismatch at every corner. A cell change reruns it, as it reruns make fit.
     - make tolerance
   * - K10
     - serious
     - VDDA from one DEM state leaves the supply bench without its logic weights.
     - The logic's weights come from the first counted state's own eight periods, and the states
       per conversion from the width of the sequencer's state in the RTL. Checked once at tt: VDDA
       −0.37 % and the logic +0.11 % against the whole-cycle figures.
     - supply at tt; tests/test_logic_supply.tcl
   * - K11
     - serious
     - Nearly every stop of a cheaper setting is the single junction QB.
     - QB is the only device that ngspice checks by its branch currents, and its internal base and
       collector paths hold no charge, so a move of 0.8 uV at its base fails the test at a step of
       1.45 ns (doc/failures.md). No option removes it. gmin 1e-13 perturbs the steps and is a
       candidate of make tolerance where the plain setting stopped, and it takes the −40 C
       conversions at ss_cold and ff_hot. The digital clock is not taken, because it still prints
       time reversals.
     - make tolerance; conv_fast at every corner
   * - G1
     - serious
     - A CLK gap in a state's last charge or discharge shortens N_c or N_d unseen by R9; VALID reads
       up to 8.8 C off.
     - None; CLK must run without a gap during a conversion.
     - Icarus gap sweep, not in CI

