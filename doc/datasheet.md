# Mako-Therm temperature sensor macro

Mako-Therm is a BJT temperature sensor macro for IHP SG13G2. Two npn13G2 junctions give ΔVBE and
VBE, a charge-balancing relaxation converter turns them into a period-modulated output (PM), and
the conversion control counts PM against a 20 MHz clock into the ratio

    mu = α·ΔVBE / (VBE + α·ΔVBE),   α = R_BE / R_PTAT = 20

which is read as MU[15:0] (mu · 2^16). Temperature follows from mu by a fixed quadratic with a
one-point offset trim at 27 C. The analog part runs from 3.0 to 3.6 V on sg13_hv MOS and the
control runs from 1.2 V on the kit's standard cells. Dynamic element matching (DEM) rotates the
four unit current sources, exchanges the two junctions and swaps both OTAs' input pairs over a
four-state cycle. A fast conversion is one DEM cycle (about 64 us) and a precise one sixteen
(about 1 ms).

## Block diagram

    VDDA (3.0 to 3.6 V)
     │
     │  mt_bias          OTA A ◄── vsingle, vtriple          OTA B ◄── vtriple, rbe
     │  mt_startup ──►     │ gp                                │ g
     │                     ▼                                   ▼
     │       ┌──────────────────────┐  vtriple  ┌─────────────────────────┐
     │       │ PTAT core            │──────────►│ VBE-to-current          │
     │       │ 4 unit PMOS, QA, QB, │           │ follower, R_BE 40 units │
     │       │ RA, RB, DEM switches │           └────────────┬────────────┘
     │       └──────────────────────┘                        │ I_BE
     │                 │ gp (I_PTAT copy)                    ▼
     │                 └─────────────────────────►  integrator, C = 1.5 pF ── vc ──► comparator
     │                                                    ▲                              │
     │    level shifters up (DEM state, swap, steering) ──┘        level shifter down ◄──┘
     ├─────────────────────────────── 3.3 V │ 1.2 V ────────────────────────────────────────
    VDDD (1.08 to 1.32 V)
        mt_ctrl: synchronisers, PM, DEM sequencer, gated tick counters, divider
        CLK, RST_N, MODE in          PM, MU[15:0], VALID, FAULT out

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | analog supply |
| VDDD | supply | 1.08 to 1.32 V | logic and the low side of the level shifters |
| VSS | supply | 0 V | common ground |
| CLK | input | VDDD | 20 MHz counting clock, which must run without a gap during a conversion |
| RST_N | input | VDDD | reset, asserted low asynchronously and released synchronously |
| MODE | input | VDDD | 0 fast (one DEM cycle), 1 precise (sixteen), sampled where a conversion starts |
| PM | output | VDDD | period-modulated output, high while vc charges |
| MU[15:0] | output | VDDD | mu as a fraction of 2^16, held between conversions |
| VALID | output | VDDD | high for one CLK period when MU is new |
| FAULT | output | VDDD | a phase lasted too long, a counter saturated or a ratio was out of range; no VALID until the next good conversion |

## Electrical characteristics

Every figure below comes from one CI run, `.ci/run` on a fresh clone of commit 97244f0, started
2026-12-23 at 08:55 UTC on 8 cores with an empty HOME (SIGNOFF OPEN for makotherm with every row
met, SIGNOFF PASS for makotherm_core). The source column says what was simulated: the real-number model, the schematic
(transistor netlists with estimated wire loads and the drawn PTAT core extracted), the extracted
core alone, or the routed logic.

| parameter | condition | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| VDDA | | 3.0 | 3.3 | 3.6 | V | design range, run at ss_cold and ff_hot |
| VDDD | | 1.08 | 1.2 | 1.32 | V | design range, run at ss_cold and ff_hot |
| temperature range | | −40 | | 125 | C | |
| supply current, VDDA + VDDD | 3.3 V, 1.2 V, 27 C, tt | | 50.92 | | uA | schematic with the routed logic as transistors |
| of which VDDA | 3.3 V, 27 C, tt | | 25.33 | | uA | schematic, over the first counted DEM state (25.42 over a whole cycle) |
| of which logic on VDDD | 1.2 V, 27 C, tt | | 25.58 | | uA | routed logic as transistors (18.59 counting, 6.98 dividing) |
| precise-mode inaccuracy, offset trim at 27 C, 3 sigma over 30 mismatch samples | tt | | | 1.12 | C | model |
| | ss_cold | | | 2.44 | C | model (see below) |
| | ff_hot | | | 1.69 | C | model |
| precise-mode inaccuracy, part without mismatch, offset trim at 27 C | tt, ss_cold, ff_hot | | | 0.13, 1.05, 0.61 | C | model |
| precise-mode inaccuracy, trim of the PTAT gain at 27 C, 3 sigma | tt | | | 1.07 | C | model |
| fast-mode reading error, trimmed at each corner's own 27 C conversion | −40 and 125 C, every corner | −1.06 | | 0.72 | C | schematic |
| fast-mode reading error, untrimmed, nominal conversion | −40, 27, 125 C, tt | −0.16 | | 0.04 | C | schematic |
| the same, corrected for the charge left on C | −40, 27, 125 C, tt | −0.02 | | 0.02 | C | schematic |
| untrimmed spread over corners | −40 to 125 C | −4.32 | | 3.47 | C | schematic |
| reading shift with VDDA, trimmed at 3.3 V | 3.0 V and 3.6 V, 27 C, tt | −0.98 | | 0.69 | C | schematic |
| precise-mode resolution, rms | tt, ss_cold, ff_hot | | 0.025 | 0.026 | C | model, an estimate from .noise |
| fast conversion time, charge start to VALID | every corner, −40 to 125 C | 60.2 | | 71.9 | us | schematic |
| precise conversion time | every corner, −40 to 125 C | 0.96 | | 1.15 | ms | sixteen times the fast time, not simulated on transistors |
| reset release to first VALID, fast mode | every corner, −40 to 125 C | 76.2 | | 88.4 | us | schematic |
| PTAT loop start-up to 1 % after a 10 us supply ramp | −40 and 125 C, every corner | | | 2.52 | us | schematic |
| CLK frequency | | | 20 | | MHz | |
| logic setup slack at 20 MHz, 5 % derate | slow Liberty (1.08 V, 125 C) | 38.19 | | | ns | routed logic, OpenROAD |
| logic hold slack, 5 % derate | fast Liberty (1.32 V, −40 C) | 0.108 | | | ns | routed logic, OpenROAD |

The precise-mode figure at ss_cold lies 0.06 C inside 2.5 C. The corners' bipolar models move the
junctions' saturation current (1.26 times at ff_hot, 0.74 times at ss_cold), which moves VBE in
proportion to absolute temperature. A one-point offset trim cannot remove that, so with the
conversion constants fitted at tt the part without mismatch keeps 1.05 C at ss_cold and 0.61 C at
ff_hot, and mismatch adds the rest. The specification's own row, which samples mismatch at the
typical corner, is met with 1.12 C.

Figures of the blocks inside, from the same run:

| parameter | condition | worst | unit | source |
|---|---|---|---|---|
| 3:1 current-ratio error after the four DEM states, 3 sigma | 27 C, tt, 30 samples | 0.024 | % | extracted core |
| OTA residual offset after input swapping, 3 sigma | −40, 27, 125 C, tt, 30 samples | 5.74 | uV | schematic |
| phase margin of the PTAT loop | every corner, −40 to 125 C | 66.3 | degrees | schematic |
| phase margin of the VBE-to-current loop | every corner, −40 to 125 C | 79.4 | degrees | schematic |
| model against transistors, fast-mode mu | every corner, −40, 27, 125 C | −0.15 | % | model and schematic |
| model against transistors, corrected reading after each one's own 27 C trim | every corner, −40 and 125 C | 0.07 | C | model and schematic |

## Precise-mode error by source

`make budget` runs model_precise at tt with mismatch in one group of devices at a time, 10 samples
a group, and gives the spread of the untrimmed error at 27 C and of the errors after the 27 C
offset trim at 125 and −40 C. The table below is from the run on the files of commit 0a289ed,
2026-12-22 at 23:35 UTC (model, with parameters from block runs at each sample). Its steering
runs were then at reltol 1e-3, which moved the nominal precise error by up to 0.11 C against
reltol 1e-4, so each σ may be off by a few hundredths of a degree; it has not been run again.

| group | devices | σ untrimmed, 27 C (C) | σ trimmed, 125 C (C) | σ trimmed, −40 C (C) |
|---|---|---|---|---|
| junctions QA and QB | 4 | 0.443 | 0.291 | 0.157 |
| resistors (R_PTAT, R_BE, gate lift, bias) | 73 | 0.214 | 0.050 | 0.045 |
| I_PTAT copy and both I_BE mirrors | 10 | 2.891 | 0.240 | 0.245 |
| both OTAs | 16 | 0.025 | 0.051 | 0.047 |
| core units and switches | 30 | 0.184 | 0.075 | 0.054 |
| comparator, level shifters, steering and dumps | 40 | 0.095 | 0.062 | 0.039 |
| the rest (bias, start-up, follower, capacitors) | 18 | 0.080 | 0.073 | 0.041 |
| root sum of squares | | 2.941 | 0.403 | 0.308 |

The copies and mirrors outside DEM scale X, so they set the untrimmed spread, and the offset trim
removes most of it. After the trim the junctions' Is and the copies lead at 125 C, and the copies
at −40 C. No MOS term other than the copies stands out: the OTAs, the core's units and switches,
the comparator and the rest lie between 0.05 and 0.08 C at 125 C, near the 0.06 C at 125 C that a run
with the mismatch of every device of the netlist off gave before the fix below (what is left there
is the bench's own kit devices and the 16-bit result). An earlier
budget showed a further 0.32 C at 125 C on the follower of mt_vbe_conv alone. That came from the
model's DC and steering runs drawing the follower's mismatch twice (doc/failures.md), and it is
gone.

## Conversion timing

The comparator's edges are synchronised to CLK, and PM changes one clock after a synchronised
edge. Eight oscillation periods form a DEM state, four states a DEM cycle. The DEM state moves
only at a charge start, so every counted state begins with a whole charge phase. After reset the
first state is discarded while vc charges from 0 V, and every later state is counted. The divider
forms X = N_d / N_c of each state in 20 clocks while the next state counts, and after the last
state of a conversion it forms MU in 19 more, then raises VALID for one clock.

    RST_N  ___/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
    PM     ‾‾‾‾‾‾‾‾‾\_/‾\_/‾\_ ... _/‾\_/‾\_ ... _/‾\_/‾\_ ... _/‾\_/‾\_/‾\_ ... _/‾\_/‾
    state       discarded   |   0 (8 periods)  |  1  |  2  |  3  |   0 of the next ...
    MU     ==========================================================X== new value =======
    VALID  __________________________________________________________/‾\_________________
                            |<-------------- t_conv (fast) --------->|

In precise mode the DEM cycle repeats sixteen times before MU and VALID. MODE is read at the charge
start that opens a conversion, so a change during a conversion takes effect at the next one.

FAULT rises when a phase lasts over 64 ticks (256 for the first period after reset), when a total
saturates, when a state's total jumps from the last one, when the ratio leaves its range or when a
state closes while the divider is still busy. The
conversion then gives no VALID, the logic discards a whole DEM cycle from the next charge start,
and FAULT falls at the charge start that opens the next counted conversion.

## Integration

- VDDA and VDDD were run ramping together over 10 us. Every level shifter starts in the logic's
  reset state, so none flips when VDDD becomes valid. Other supply sequences were not simulated.
- RST_N must be held low until both supplies are valid and must be released at least 50 us after
  that, which covers the start-up of the PTAT loop at every corner.
- CLK must run at 20 MHz whenever a conversion is wanted. CLK must run without a gap from the
  charge start that opens a conversion until its VALID. A gap in CLK during a conversion can give a
  wrong reading with VALID high and FAULT low.
- MU is held until the next VALID. Read it on VALID, or at any time after one.
- The conversion constants (a, b, c2, mu0) are in scripts/conversion_constants.txt. The trim is one
  offset at 27 C per part.
- The macro's analog ground and the logic share VSS.

## Area

| part | area | source |
|---|---|---|
| PTAT core (junctions, unit PMOS, switches, RA and RB) | 3,316 um² (69.2 × 47.9 um) | drawn, signoff run of makotherm_core |
| other analog blocks: bias, start-up, OTAs and their compensation, VBE-to-current converter, integrator, comparator, level shifters | 22,176 um² of devices | estimated from the device sizes in cells/ (`make area`), without routing or spacing |
| conversion control | 20,076 um² of standard cells | OpenROAD flow of the same run (design area at 32 % utilisation) |

Only the PTAT core is drawn. The other analog blocks are estimated from the areas of their devices
alone, so their laid-out area will be larger. The flow places the logic in a block of 303 × 303 um
at 30 % core utilisation, which is the flow's own setting and not an area that the macro needs. The
three parts add up to at least 45,600 um² before the analog blocks are laid out.

![PTAT core](mt_ptat_core_layout.png)

## Plots

The plots come from the logs of the same CI run (`make datasheet-plots`, scripts/datasheet_plots.py).

![mu and trimmed error](datasheet_mu_error.png)

mu and the error after the 27 C offset trim at the three corners. The lines are the model in
precise mode without mismatch, the points are fast conversions of the schematic.

![precise-mode error over mismatch](datasheet_precise_mismatch.png)

The error after the 27 C offset trim of the 30 mismatch samples at tt, model in precise mode.
