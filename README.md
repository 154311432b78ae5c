# Mako-Therm

Mako-Therm is a BJT smart temperature sensor macro on IHP SG13G2. Two npn13G2 junctions give
ΔVBE and VBE, and a charge-balancing relaxation converter turns them into a period-modulated output
(PM) and a digital ratio mu = α·ΔVBE / (VBE + α·ΔVBE), with α = R_BE / R_PTAT = 20. The analog runs
from 3.0 to 3.6 V on sg13_hv MOS, and the conversion control is standard-cell logic on 1.2 V. Dynamic
element matching rotates the four unit current sources, exchanges the two junctions and swaps both
OTAs' input pairs and loads over a four-state cycle.

Every analog block is a hand-written transistor netlist, and the conversion control (DEM sequencer,
tick counters, divider, MU, VALID and FAULT) is synthesisable SystemVerilog. The whole circuit
converts in ngspice with its logic co-simulated in Icarus at the three corners and at −40, 27 and
125 C. The PTAT core is drawn in Magic (layout/mt_ptat_core.tcl), clean in DRC and LVS, and every
bench simulates its extraction. A real-number SystemVerilog model of the front end (model/) takes
its parameters from block runs at each corner and carries the precise mode and its mismatch
samples. The logic goes through the kit's stock OpenROAD flow (flow/), and the supply bench runs
the routed netlist as transistors. doc/datasheet.md is the macro's datasheet.

## Block diagram

    VDDA
     │  mt_bias ──► mt_ota (A) ◄─ mt_comp         mt_ota (B) ◄─ mt_comp
     │                 │ gp                             │ g
     │  mt_startup ──► ▼                                ▼
     │           ┌─────────────────────┐  vtriple  ┌─────────────┐  ibe
     │  s, x ──► │ mt_ptat_core        │──────────►│ mt_vbe_conv │────────┐
     │  (DEM)    │ 4 unit PMOS, DEM    │  vsingle  │ follower    │        │
     │           │ QA, QB, RA, RB      │──► OTA A  │ R_BE 40 rppd│        ▼
     │           └─────────────────────┘           └─────────────┘  mt_integrator ──vc──► mt_comparator
     │                gp ─────────────────────────────────────────►  C = 1.5 pF            │
     │  mt_lvlup × 7 (s0..s3, x, swap, pm)                               mt_lvldn ◄────────┘
     ├──────────────────────── 3.3 V │ 1.2 V ─────────────────────────────────────────────
     │  mt_ctrl: synchronisers · PM register · DEM sequencer · gated tick counters · divider
     └── CLK, RST_N, MODE in · PM, MU[15:0], VALID, FAULT out

The blocks are in cells/, one subcircuit a file. cells/mt_loops.spice connects the bias, the PTAT
core, the start-up, both OTAs and the VBE-to-current converter, with each OTA's output and the gate
that it drives as separate ports. cells/mt_afe.spice joins them and adds the integrator, the
comparator and the level shifters, and every loop bench (loop_pm, ota_offset, ratio, the model's
block runs) opens them on the same netlist. The logic is
in rtl/. Every level shifter comes up in the logic's reset state (DEM state 0, charging), so none of
them flips once VDDD becomes valid.

## PTAT core layout

![PTAT core](doc/mt_ptat_core_layout.png)

The core is 69.2 by 47.9 um, 3,316 um² (mt_ptat_core.area_um2 of the signoff run of
makotherm_core below). The four unit PMOS and their cascodes sit in common-centroid rows with
dummies, the steering, exchange and sense switches below them, RA and RB as interdigitated rppd bars
with dummy bars, and QA and QB as the kit's npn13G2 cells beside two dummies. `make layout` draws it
and `make layout-png` renders the picture.

## Results

Every figure below comes from one run of `.ci/run` on a fresh clone of commit 97244f0, started
2026-12-23 at 08:55 UTC on 8 cores with an empty HOME and CI=true, just after the yardstick (see
CPU time). It exited 0 with SIGNOFF OPEN for makotherm (every one of its 33 rows met, the two
start-up faults listed in signoff/pending), SIGNOFF PASS for makotherm_core, and the own tests
ended "464 passed, 0 failed". Later commits change documents, signoff/pending and the CPU
sampler's table only. Transistor figures are schematic runs of the transistor netlists with
estimated wire loads, with the drawn PTAT core extracted (capacitance only) in every bench that
holds it. ratio_error of makotherm_core is on the extracted core with the rest of the loops as
schematics. Model figures are the real-number model with parameters from block runs at the same
corner and mismatch sample.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| precise_inaccuracy (model, 27 C offset trim, 3 sigma of 30 samples) | at most 2.5 C | 1.116 C | tt | met |
| precise_inaccuracy_ss_cold, _ff_hot (project rows, same at the slow and fast corners) | at most 2.5 C | 2.440 / 1.694 C | ss_cold / ff_hot | met |
| precise_nominal (project row, model without mismatch) | at most 2.5 C | 0.134, 1.051, 0.611 C | tt, ss_cold, ff_hot | met |
| precise_inaccuracy_1c (stretch, model, 27 C trim of the PTAT gain) | at most 1.0 C | 1.072 C | tt | missed (stretch, gates nothing) |
| precise_resolution (stretch, model, estimate from .noise) | at most 0.03 C | 0.0264 C | ff_hot | met |
| model_agreement_cold, _room, _hot (model's fast-mode mu against the transistors') | within ±0.3 % | −0.152 % | ff_hot, −40 C | met |
| model_trim_cold, _hot (project rows: model's corrected, trimmed reading minus the transistors') | within ±0.3 C | +0.072 C | tt, 125 C | met |
| fast_reading_cold (trimmed at own 27 C) | within ±3 C | 0.630 C | ss_cold, −40 C | met |
| fast_reading_hot (trimmed at own 27 C) | within ±3 C | −1.062 C | ss_cold, 125 C | met |
| fit_cold, _room, _hot (project rows: corrected, untrimmed reading at tt) | within ±0.3 C | +0.021, +0.002, −0.024 C | tt | met |
| ratio_error (3:1 ratio after DEM, 3 sigma, 30 samples, extracted core) | within ±0.15 % | 0.024 % | tt, 27 C | met |
| ota_offset (residual after swap, 3 sigma, 30 samples) | within ±60 uV | 5.74 uV | tt, 125 C | met |
| pm_ptat (worst of the four DEM states) | at least 55° | 66.3° | ff_hot, −40 C | met |
| pm_vbe (worst of the four DEM states) | at least 55° | 79.4° | ff_hot, 125 C | met |
| startup (to 1 % after a 10 us ramp) | at most 50 us | 2.52 us | ss_cold, 125 C | met |
| supply_current (VDDA 25.33 + VDDD front end 0.02 + routed logic 25.58, from the first counted state) | at most 60 uA | 50.92 uA | tt | met |
| function_tt_cold, _room, _hot (untrimmed, counted) | within ±5 C | −0.160, −0.033, 0.037 C | tt | met |
| conversion_time_cold, _room, _hot | 40 to 100 us | 60.2 to 71.9 us | all corners | met |
| supply_trim_low, _high (project rows: trim at 3.3 V, read at 3.0/3.6 V, inside conv_fast) | within ±2.5 C | −0.979 / +0.688 C | tt, 27 C | met |
| logic_bench, logic_reset (logic_tb in Icarus around the model) | 0 | 0 errors, 0 unknown bits | | met |
| flow_violations, flow_setup, flow_hold (routed mt_ctrl, 5 % derate) | 0, at least 0 | 0, 38.19 ns, 0.108 ns | slow / fast Liberty | met |
| faults model_ra_one_bar, logic_stale_mode | caught | caught by precise_nominal and logic_bench | | met |
| faults startup_cut, startup_wrong_side | caught | not caught | | listed misses (signoff/pending) |
| makotherm_core: DRC, LVS, layout fault core_steering_via | | 0 errors, match, caught by LVS | | met |

Fast-mode conversions of that run. mu is the logic's counted result, which the locked rows judge,
and mu_corr the same conversion corrected for the charge left on C, which the fit and the
project rows fit_* and model_trim_* use. The model's figures come from its own block runs at the
same corner, without self-heating at −40 C as the transistor conversion there.

| corner | T (C) | setting | mu | mu_corr | model mu_corr | untrimmed error, corrected (C) | trimmed error, counted (C) | trimmed error, corrected (C) | t_conv (us) |
|---|---|---|---|---|---|---|---|---|---|
| tt | −40 | klu | 0.368881 | 0.369132 | 0.368753 | +0.021 | −0.126 | +0.019 | 69.35 |
| tt | 27 | klu_1e-3 | 0.459320 | 0.459366 | 0.459014 | +0.002 | (trim point) | (trim point) | 64.55 |
| tt | 125 | klu | 0.582794 | 0.582720 | 0.582482 | −0.024 | +0.070 | −0.026 | 65.25 |
| tt | 27, 3.0 V | klu | 0.458038 | 0.458021 | | −1.026 | −0.979 | −1.028 | 59.05 |
| tt | 27, 3.6 V | klu | 0.460220 | 0.460262 | | +0.686 | +0.688 | +0.685 | 69.10 |
| ss_cold | −40 | klu_gmin | 0.365448 | 0.365476 | 0.365297 | −2.610 | +0.630 | +0.701 | 71.90 |
| ss_cold | 27 | reltol_5e-5 | 0.455093 | 0.455026 | 0.454872 | −3.310 | (trim point) | (trim point) | 67.55 |
| ss_cold | 125 | klu | 0.577499 | 0.577470 | 0.577300 | −4.345 | −1.062 | −1.035 | 67.65 |
| ff_hot | −40 | klu_gmin | 0.372253 | 0.372505 | 0.372075 | +2.454 | −0.485 | −0.389 | 65.65 |
| ff_hot | 27 | klu | 0.462967 | 0.463079 | 0.462666 | +2.843 | (trim point) | (trim point) | 60.60 |
| ff_hot | 125 | header | 0.586960 | 0.586936 | 0.586573 | +3.455 | +0.717 | +0.612 | 60.20 |

The setting column names the simulator setting that produced the conversion (Simulator settings
below). The ss_cold conversion at 27 C stopped on its time step at the header's setting and was
run again at reltol 5e-5, as every run that stops is. The −40 C conversions run both junctions
without self-heating (selft = 0), because the kit's thermal network stalled a cold conversion. The
two junctions differ by about 16 mK, about 0.1 C after the trim. The supply points are trimmed on
the 27 C, 3.3 V conversion of the same run.

Precise mode is judged on the model. The offset trim leaves each corner's junction Is as a slope
over temperature: hbt_bcs raises Is by 1.26 times and hbt_wcs lowers it to 0.74 times, which moves
VBE in proportion to absolute temperature. With the constants fitted at tt, the part without
mismatch keeps 0.61 C at ff_hot and 1.05 C at ss_cold, and junction and copy mismatch take ss_cold
to 2.44 C, 0.06 C inside the limit. That figure was 2.51 C while the model's steering runs ran at
reltol 1e-3, which make tolerance showed to be too coarse (doc/failures.md), so the margin comes
from a finer simulation of the same circuit. The budget by source is in doc/datasheet.md.

## Simulator settings

Every bench runs at the header's setting (gear, reltol 1e-4, the Sparse solver) unless
`make tolerance` has shown that a cheaper one reads the same. That target runs each transient
that CI repeats at the header's setting and at every candidate side by side, with no fallback:
the conversions of conv_fast at the three corners (with its supply points at tt), the fit's 0 and
85 C points, the supply bench's counted state and the model's steering runs of the part without
mismatch. A conversion takes a candidate only where its corrected reading lies within 0.01 C and
its counted X̄ within one tick of a state (1/(4·N_c)), the supply bench's run where VDDA lies
within 0.2 %, and the steering runs take the loosest candidate whose precise error stays within
0.05 C at every temperature and corner. The candidates are KLU with reltol 1e-3, KLU alone, and,
where those stopped, KLU or the header's setting with gmin 1e-13. The choice is generated into
tolerance/settings.txt, and the table of the last run is in doc/failures.md.

In CI a run that stops on its time step or prints a time reversal runs again at the header's
setting, then at reltol 5e-5, and conv_fast, supply and model_precise print the setting that
produced each figure. The DC, AC and noise benches keep Sparse and the header's reltol. A change
to any cell reruns `make tolerance`, as it reruns `make fit`.

## CPU time

CI must land on a 2-core machine within 120 minutes, so the whole of `.ci/run` is budgeted at 8
times a yardstick measured on the same machine: the CPU time of `signoff sim
signoff/makotherm.toml conv_fast --corner tt` on a fresh clone of cb7f841 built with `make rtl
layout`, run alone on the idle machine just before CI (`make yardstick`).

| measure | figure |
|---|---|
| yardstick, 2026-12-23 08:45 UTC, 8 cores, load average 1.02 before and 1.04 after | 20.10 CPU minutes (user 1197.7 s, system 8.1 s), 9.3 minutes of wall time |
| CI run of 97244f0, started 08:55 UTC, 8 cores (`time` around `.ci/run`) | 159.8 CPU minutes (user 9484.0 s, system 104.8 s), 26.7 minutes of wall time |
| ratio | 7.95 times the yardstick, against 8 |
| load factor: CI's own conv_fast at tt against the yardstick | 23.03 against 20.10 CPU minutes, 1.15 (CI's bench now holds five conversions at cheaper settings, the yardstick's three at the header's) |

Each bench's share was sampled from /proc every 2 s during the run by
`tclsh scripts/cpu_table.tcl sample` and summed by `tclsh scripts/cpu_table.tcl table`. The last
row is the rest of the total (build, flow, layout, DRC, LVS, extraction, logic_tb, its fault,
signoff itself and the own tests).

| bench | runs | CPU minutes |
|---|---|---|
| conv_fast | 11 conversions (5 at tt, with the supply points, and 3 at each other corner, ss_cold 27 C after a stop) and the model's block runs | 55.94 (tt 23.03, ss_cold 17.68, ff_hot 15.23) |
| model_precise | 93 runs: 30 mismatch samples and the part without mismatch at each corner (two samples fell back from reltol 3e-4) | 41.13 |
| supply | 1 counted state of the whole circuit and 3 windows of the routed logic as transistors | 23.48 |
| ota_offset | 90 samples (30 at −40, 27 and 125 C, tt) | 8.39 |
| loop_pm | 9 runs of 4 DEM states each | 3.50 |
| ratio (makotherm) | 30 samples | 3.24 |
| ratio (makotherm_core, extracted) | 30 samples | 2.64 |
| startup | 6 runs of 80 us | 1.91 |
| fault startup_cut | 6 runs of 80 us | 1.75 |
| fault model_ra_one_bar | the part without mismatch at each corner | 1.23 |
| model_noise | .noise at 3 corners | 0.76 |
| fault startup_wrong_side (own test, clean and patched copy) | 2 runs of 80 us | 0.71 |
| flow, build, layout, DRC, LVS, extraction, logic_tb, its fault, signoff and own tests | | 15.13 |
| total | | 159.8 |

The savings were measured side by side before they were kept. In make tolerance (doc/failures.md)
KLU at reltol 1e-4 took about 0.88 times the CPU of the header's setting at 27 and 125 C and about
0.5 times at −40 C with gmin 1e-13, and reltol 1e-3 with KLU about 0.67 times. The supply bench went
from 22.5 to 20.7 CPU minutes, and from 17 to 9.4 minutes of wall time, run alone on the same
machine. The steering runs at reltol 3e-4 cost about 20.5 CPU s against 17 at 1e-3, and that was
kept because 1e-3 read wrong. conv_supply is gone, since its 3.3 V conversion repeated conv_fast's.

## Conversion

The logic counts the clock periods of each charge phase (N_c) and discharge phase (N_d) over the
eight oscillation periods of a DEM state. A fast conversion is one DEM cycle of four states, and mu
is formed from the state ratios X = N_d / N_c as

    X̄ = mean of X over the four states,   mu = X̄ / (1 + X̄),
    T = a·mu + b + c2·(mu − mu0)²

The constants a, b, c2 and mu0 are in scripts/conversion_constants.txt, which scripts/fit.tcl
generated from typical transistor runs (`make fit`).

A state's counts balance the charge on C only up to what is left on it when the state ends, which is
up to about one tick of either slope. Over a fast conversion that moves X̄ by up to 1/(4·N_c), about
±0.3 C. The conversion benches therefore print, beside the counted mu that the product reads, a mu
corrected for it (mu_corr). Each state's X takes vc at the charge start that opens the state and at
the one that closes it, in ticks of that state's discharge slope:

    X = (N_d + (vc_close − vc_open) / (slope_d · T_clk)) / N_c

scripts/mu.tcl forms it from the count log and vc of a transistor run, and from the same log and vc
of the model's run. The fit of the constants and the project rows fit_* and model_trim_* use the
corrected figures. The locked rows keep the counted ones. The logic's serial divider forms X of each state
while the next one counts, and MU[15:0] = X̄/(1 + X̄) after the last state (sixteen DEM cycles in
precise mode). The whole-circuit benches read MU from the logic, and scripts/mu.tcl checks it
against the same ratio formed from the counts that the logic reports.

## Use in a system

- CLK (20 MHz) must run without a gap during a conversion.
- RST_N must be released only after VDDA and VDDD are both valid and the PTAT loop has started.
  The start-up bench shows the loop within 2.6 us of the end of a 10 us supply ramp at every corner,
  and a release 50 us after the supplies are valid covers the specification's start-up limit.
- The first DEM state after reset is discarded while vc charges from 0 V, so the first reading
  comes about 16 us after the conversion time.

doc/datasheet.md gives the pins, the electrical characteristics, a conversion's timing, the
integration rules and the area.

## Tools

The project needs, as installed on the machine: `signoff` (the sign-off command), ngspice 45 with
XSPICE and d_cosim, Icarus Verilog 13 (iverilog, vvp and its libvvp for d_cosim), Yosys with
read_slang, OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME (/opt/orfs/flow by default), Magic,
KLayout's Python module (in $PYTHON_EXE, /opt/eda/bin/python3 by default), tclsh, GNU make and the
IHP SG13G2 kit under $PDK_ROOT. `.ci/run` checks that each is present and installs the Debian
packages that it can (make, tcl, patch, rsync). `make datasheet-plots` installs matplotlib from
PyPI into a virtual environment under build/.

`signoff run` is the project's sign-off, and its last line is its verdict. Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason.

## Use

    make sim        # fast conversions of the whole circuit at -40, 27 and 125 C, typical
    make test       # build, signoff run on each configuration, signoff/pending, own tests
    make layout     # draw the PTAT core into build/layout/mt_ptat_core.gds
    make flow       # the kit's stock OpenROAD flow for mt_ctrl, into build/flow
    make logic-tb   # the logic's self-checking bench around the model, in Icarus

`make tolerance` chooses the simulator settings (see Simulator settings), and `make yardstick`
measures the yardstick of the CPU budget on a fresh clone of cb7f841 (it needs git and the
project's history). `make crossings` runs every block bench and the start-up bench once at the crossings of
crossings/makotherm_crossings.toml (doc/crossings.md has the results). `make fit` refits the fixed
conversion constants from typical conversions at five temperatures (fit/makotherm_fit.toml).
`make budget` runs model_precise at tt with mismatch in one group of devices at a time, 10 samples
a group (budget/makotherm_budget.toml), and writes the spread of the precise-mode error by group
to build/budget/budget.md.
`make area` estimates the device area of the blocks outside the drawn core, and
`make datasheet-plots SPEC=build/signoff/makotherm/spec` draws the datasheet's plots from the logs
of one signoff run. `make clean` removes build/.
