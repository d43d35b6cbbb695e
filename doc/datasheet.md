# gadmix datasheet

gadmix is a Ku-band up-conversion mixer for the transmit path of a satellite-terminal radio on
IHP SG13G2. It moves a differential IF near 1 GHz to about 14 GHz with a 13 GHz LO. It is a
double-balanced Gilbert cell whose IF transconductor is a multi-tanh triplet: a centre pair of
equal emitters beside two outer pairs with an emitter-area ratio of 11, whose offset curves add
up to a wider and flatter transconductance. Its main figure is the output third-order
intercept (OIP3). A CMOS range pin selects the linear range, in which all three pairs run, or
the low-power range, in which the outer tails are off and only the centre pair runs.

## Block diagram

```
                       VCC
                        |
                   rppd loads (78 ohm)
                        |
 OUTP/OUTN <------ switching quad <------ CML limiter <-- emitter followers <-- LOP/LON
                        ^                                 (100 ohm termination)
                        |
 IFP/IFN ---[100R]--> multi-tanh triplet: outer 88:8 | centre 48:48 | outer 8:88
                        ^                    tail 14 cells   16 cells   14 cells
                        |
 RANGE ---> range control ---> outer tails on or off (sg13_hv switches in the mirror bias)
            PTAT bias cell with start-up ---> tails, IF bias, LO bias
```

## Pins

| pin | direction | function | DC level at tt |
|---|---|---|---|
| VCC | supply | 3.0 to 3.6 V | |
| GND | supply | ground and substrate | 0 V |
| IFP, IFN | input | differential IF, 100 ohm termination to the internal IF bias | 1.58 V |
| LOP, LON | input | differential LO, 100 ohm termination to the internal LO bias | about VCC - 0.2 V |
| OUTP, OUTN | output | differential RF output, open collectors on 78 ohm rppd loads to VCC | 2.51 V linear, 3.06 V low-power |
| RANGE | input | CMOS level: high selects the linear range, low the low-power range | |

The IF and LO inputs are meant to be AC coupled. The DC levels come from `doc/dc_levels.md`.

## Operating conditions

| quantity | value |
|---|---|
| supply | 3.0 to 3.6 V (3.3 V typical) |
| temperature | -40 to 85 C |
| IF | 1.00 to 1.10 GHz, from a 100 ohm differential source |
| LO | 13 GHz sine, 0 dBm available from 100 ohm differential |
| output load | 100 ohm differential, 50 fF a side |
| supply current | 33.0 mA linear, 18.8 mA low-power (3.3 V, tt) |

Conversion gain is the output power into the load over the available power of the source.

## Corners and netlists

Every figure below names the run that made it. Three corners are signed off: tt (3.3 V,
27 C), slow_cold (ss with worst-case passives and HBTs, 3.0 V, -40 C) and fast_hot (ff with
best-case passives and HBTs, 3.6 V, 85 C).

- Extracted: the sign-off run, `.ci/run` in a fresh clone of commit 636d068. Its mixer netlist
  holds the quad, the triplet and the tails as extracted from their drawn layout (capacitance
  only) and the other five cells as schematics. signoff's own table marks these figures "met on
  the schematic"; each run folder's `cells.spice` holds the three drawn cells as extracted by
  Magic.
- Schematic: `signoff sim signoff/gadmix.toml twotone_linear twotone_lowpower upconvert
  --corner tt,slow_cold,fast_hot --schematic` on the cells of commit 1235e78, every cell from
  its schematic with estimated wire loads. Those cells hold the earlier triplet (140:5 outer
  pairs, no outer rppd), and the schematic rows were not run again on the present one.
- Model: the behavioural model with its parameters from block runs at the same corner, from the
  `model` and `model_figures` benches of the sign-off run. The model sweeps and the curves below
  come from `make model-sweeps` at commit 55e7af5, before the limiter change, and were not run
  again.

## Performance

Figures from three sources: the extracted sign-off run (ext), the schematic run (sch) and the
model (mod). An empty cell was not run on that netlist. "Rejected" means an IM3 slope outside
2.7 to 3.3 dB/dB, so that the measurement gives no OIP3 for the pair; the slopes follow in
parentheses.

| row | limit | netlist | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| linear OIP3, tones at -35 and -25 dBm | >= +3 dBm | ext | +7.91 dBm | +4.30 dBm | +10.62 dBm |
| | | sch | +7.70 dBm | +4.27 dBm | +10.07 dBm |
| | | mod | rejected (3.40, 3.44) | +3.34 dBm | rejected (3.76, 3.84) |
| low-power OIP3, tones at -40 and -30 dBm | >= -11 dBm | ext | -3.65 dBm | -6.23 dBm | -1.68 dBm |
| | | sch | -3.69 dBm | -6.16 dBm | -2.05 dBm |
| model against transistors, linear OIP3 | <= 1.5 dB | mod, ext | no figure (model pair rejected) | 0.96 dB | no figure (model pair rejected) |
| conversion gain, linear, -35 dBm tones | >= -1 dB | ext | 8.02 dB | 8.10 dB | 8.10 dB |
| | | sch | 6.96 dB | 6.94 dB | 7.05 dB |
| | | mod | not printed | 7.81 dB | not printed |
| conversion gain, low-power, -40 dBm tones | >= -1 dB | ext | 3.97 dB | 4.00 dB | 3.97 dB |
| | | sch | 5.14 dB | 5.32 dB | 5.03 dB |
| conversion gain, one -35 dBm tone, lower of both ranges (function rows) | >= -1 dB | ext | 4.05 dB | 4.12 dB | 4.03 dB |
| | | sch | 5.18 dB | 5.38 dB | 5.06 dB |
| VCE of every npn13G2, linear two-tone | 0.3 to 1.5 V | ext | 0.45 to 1.27 V | 0.41 to 1.28 V | 0.42 to 1.25 V |
| | | sch | 0.39 to 1.27 V | 0.41 to 1.29 V | 0.36 to 1.26 V |
| VCE of every npn13G2, low-power two-tone | 0.3 to 1.5 V | ext | 0.47 to 1.27 V | 0.48 to 1.30 V | 0.43 to 1.43 V |
| | | sch | 0.40 to 1.27 V | 0.43 to 1.31 V | 0.38 to 1.45 V |
| LO leakage, no IF, worst of 20 mismatch samples, linear | <= -32 dBm | ext | -35.8 dBm | -38.0 dBm | -34.2 dBm |
| LO leakage, no IF, worst of 20 mismatch samples, low-power | <= -32 dBm | ext | -39.4 dBm | -41.3 dBm | -37.8 dBm |
| supply current at 3.3 V, linear | <= 36 mA | ext | 33.0 mA | | |
| supply current at 3.3 V, low-power | <= 22 mA | ext | 18.8 mA | | |
| gain within 0.5 dB after a range-pin change, LO static | <= 200 ns | ext | 5.4 ns | 5.3 ns | 4.9 ns |
| bias start-up after 10 ns and 100 us supply ramps | <= 10 us | ext | 0.48 us | 0.48 us | 0.48 us |

The specification asks for LO leakage, supply current, range settling and VCE on the schematic.
The sign-off run simulates them with the drawn cells extracted, which adds their wiring.

The project's own rows, from the same runs:

| row | limit | netlist | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| triplet transconductance at zero input | >= 90 mS | ext | 149 mS | 134 mS | 166 mS |
| LO swing at the quad bases, peak differential, smaller range | >= 0.25 V | ext | 0.347 V | 0.341 V | 0.351 V |
| outer tail current in the low-power range | <= 1 % | ext | 0.014 % | 0.013 % | 0.014 % |
| simulator floor in the 13.9 and 14.2 GHz bins | <= -128 dBm | ext | -114.7 dBm | -116.7 dBm | -112.4 dBm |
| model linear OIP3 | >= +3 dBm | mod | rejected (3.40, 3.44) | +3.34 dBm | rejected (3.76, 3.84) |
| model output P1dB, linear | >= -7.6 dBm | mod | -3.9 dBm | -7.1 dBm | -1.3 dBm |
| model output P1dB, low-power | >= -21.6 dBm | mod | -15.0 dBm | -17.7 dBm | -12.9 dBm |

The P1dB rows hold each range no lower than a pure cubic with the specified OIP3 would
compress (10.6 dB under its OIP3).

Stretch row: linear OIP3 of at least +6 dBm, extracted, at every corner. It is met at tt
(+7.91 dBm extracted) and fast_hot (+10.62 dBm) and missed at slow_cold (+4.30 dBm). It gates
nothing.

## What stays open

- The model's agreement at tt and fast_hot. The transistors' pair is accepted there, but the
  model's own pair is rejected (slopes up to 3.44 and 3.84), because the model is fitted to DC sweeps
  that carry static self-heating and its electrical curve then sits nearer a cubic null than the
  transistors' does.
- The simulator floor (own row) at -112.4 to -116.7 dBm against -128 dBm, set by the thermal
  step of the limiter, the quad and the followers when the LO starts (`doc/failures.md`). At
  fast_hot it keeps the plain IM3 at -35 dBm within 0.6 dB of the delay-rotated value, not
  within 0.5 dB; the signed OIP3 lies within 0.2 dB of the rotated one at every corner
  (`make rotated`, README).
- Linear OIP3 at slow_cold misses the stretch row.
- Two crossings outside CI reject the linear pair: fast_hot at 3.0 V (slopes 3.34 and 3.30,
  lowest linear VCE 0.318 V) and ff with worst-case passives (3.67 and 3.45), from `make
  crossings` on the netlists of commit 7bbfe93 (README, section Crossings).

Each of these stands in `signoff/pending` with its best figure and its recorded attempts.

## Curves

The curves come from the sign-off run of commit 55e7af5 and its model sweeps, before the
limiter's tail stopped following VCC and before the triplet's skew came from rppd, and were not
drawn again since.

![Triplet transconductance](gm_curve.png)

The triplet's transconductance against its differential input at tt in both ranges, beside the
ideal sum of three sech-squared curves with a tail ratio of 1.12 and the same total swing, and the
linear range at slow_cold and fast_hot (`gm_sweep` of the sign-off run). The units' emitter
resistance rounds the ideal curve's three peaks into one broad maximum.

![Two-tone output and IM3](twotone.png)

Output power per tone and the stronger IM3 product against input level per tone, both ranges.
Lines are the model (`make model-sweeps`), points the extracted transistors at the two test
levels (`twotone_linear` and `twotone_lowpower` of the sign-off run).

![Compression](compression.png)

Output power at 14.00 GHz against input power at 1.00 GHz, one tone, both ranges, with each
corner's 1 dB compression point (model, `make model-sweeps`).

![LO leakage](lo_leakage.png)

The 13 GHz output with no IF for each of the 20 mismatch samples at each corner, both ranges
(`lo_leakage` of the sign-off run, schematic with the drawn cells extracted).

![Range step](range_step.png)

The 1.00 GHz IF tone at the output with the LO held static, after a range-pin change at 20 ns in
either direction, relative to the steady value of the range it changes to (`range_step` at tt of
the sign-off run). With the LO static, the low-power range's tone lies 0.55 dB above the linear
range's, so each trace starts about 0.5 dB from zero. The first few nanoseconds are the bench's
own start from its operating point.

Drawn cells: `quad.png`, `triplet.png` and `tails.png` (layout, by `layout/draw.py`).

## Model

The model, `model/gadmix_model.va`, is one Verilog-A module for OpenVAF with the mixer's own
pins. Each of the three pairs (centre, outer A, outer B) has a tail I, an offset V_off and an
emitter resistance R_E, and shares its tail as

    v_in - V_off = 2 V_T u + R_E I tanh(u),    i = I tanh(u)

which the module solves through one internal node a pair. The collector currents add up to
i_diff = alpha (i_centre + i_A + i_B). The range pin scales both outer tails by
(1 + tanh((V_RANGE - V_CC/2) / 50 mV)) / 2. The quad commutates the current by a smooth LO,
m = tanh(g_LO v_LO / (2 kT/q)), so each output sinks (I_total +- i_diff m) / 2 into its load,
R_L to VCC beside C_L to ground, a single pole at f_L = 1 / (2 pi R_L C_L). The IF pins carry
R_IF beside C_IF, and the LO pins R_LO.

Every parameter comes from block runs at the corner being simulated, which the model's command
(`python3 -m gadmix_measure.model`) makes through the sign-off's corner header and netlist:

| parameter | block run |
|---|---|
| tails I (centre, outer A, outer B) | operating point of bias cell, range control, tails and triplet, IF at rest (`benches/model_triplet.sp`) |
| V_T, V_off (three), R_E (centre, outer), alpha | least-squares fit to the triplet's DC transfer in both ranges, -400 to +400 mV, the transconductance within +-100 mV weighted ten times (same deck) |
| R_IF, C_IF | AC admittance across the IF pins at 1.05 GHz, termination and triplet (same deck) |
| g_LO, R_LO | LO buffer driving the quad from the benches' LO source, 13 GHz amplitude at the pins and at the quad bases (`benches/model_lo.sp`) |
| R_L, f_L | AC transimpedance of the loads with the quad, steered hard, and the output network at 0.1 GHz and 13.9 to 14.2 GHz, with the benches' 100 ohm and 50 fF taken off (`benches/model_load.sp`) |

The model then runs the two-tone benches' own deck body (`benches/twotone.inc`, with its source,
load and levels) and the same measurement code. Its pair-state nodes need reltol 1e-7, where the
transistor benches run at 1e-5.

Parameters that the sign-off run's block runs found (`model_figures` bench log at each corner,
`.ci/run` of commit 636d068; the `model` bench makes the same block runs):

| parameter | tt | slow_cold | fast_hot |
|---|---|---|---|
| centre tail | 6.24 mA | 4.43 mA | 8.28 mA |
| outer tails A, B | 6.96, 6.96 mA | 4.94, 4.94 mA | 9.23, 9.23 mA |
| V_T (fitted) | 26.6 mV | 20.4 mV | 32.1 mV |
| outer pair offsets | -88.8, +88.8 mV | +71.2, -71.2 mV | -103.0, +103.0 mV |
| centre pair offset | 0.00 mV | 0.00 mV | 0.00 mV |
| R_E centre, outer | 3.94, 4.34 ohm | 4.53, 5.43 ohm | 3.42, 3.41 ohm |
| alpha | 1.000 | 1.000 | 1.001 |
| R_IF, C_IF | 100.1 ohm, 486 fF | 108.6 ohm, 521 fF | 92.0 ohm, 457 fF |
| R_LO, g_LO | 100.5 ohm, 0.78 | 109.1 ohm, 0.73 | 92.0 ohm, 0.84 |
| R_L, f_L | 78.1 ohm, 17.0 GHz | 84.9 ohm, 14.9 GHz | 71.4 ohm, 19.5 GHz |
| fit residual, rms of the swing | 0.02 % | 0.02 % | 0.02 % |

The fitted V_T lies 2.9 % above kT/q at tt, 1.6 % at slow_cold and 4.1 % at fast_hot. The sign
of the outer offsets only says which outer pair the fit called A. With the earlier triplet the
model read the low-power OIP3 about 1.2 dB under the transistors at every corner, 0.8 to 0.9 dB
of it gain (`make model-sweeps` at commit 55e7af5, not run again). Its load and
LO come from runs at the linear range's quad current, which is more than twice the low-power
range's; a load fit for each range was not tried.

The `model` bench also runs the extracted transistors' linear two-tone at the same corner and
prints the difference of the two OIP3 figures. The `model_figures` bench makes only the block
runs and the model (linear OIP3 and both ranges' P1dB), and it is the bench that the planted
model fault, `tests/faults/outer_reference_ratio.patch`, must fail: one half of the bias cell's
outer reference mirror at 10 units in place of 20, which leaves both outer tails at three
quarters of their current. Under it the model's linear output P1dB falls to -8.2 dBm at slow_cold
against the row's -7.6 dBm (`signoff sim signoff/gadmix.toml model_figures --corner slow_cold`
on a patched copy of commit b3d9ddd; the faults check of the sign-off run catches it too).

### Sweeps

`make model-sweeps` runs the `model_sweep` bench at the three corners: the block runs, the model's
two-tone at every 2.5 dB from -40 to -10 dBm (linear) and from -45 to -15 dBm (low-power) per
tone, and one tone from -40 to +10 dBm in 2 dB steps for compression. The CSV files lie in
`build/model_sweep/spec/model_sweep/CORNER/`. At commit 55e7af5:

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| linear OIP3 from -40 to -20 dBm per tone | +7.7 to +8.3 dBm | +3.2 to +3.8 dBm | +11.5 to +16.4 dBm |
| low-power OIP3 from -45 to -25 dBm per tone | -5.7 to -5.2 dBm | -8.8 to -7.9 dBm | -3.3 to -3.0 dBm |
| input P1dB, linear | -8.1 dBm | -11.6 dBm | -5.8 dBm |
| output P1dB, linear | -2.5 dBm | -6.4 dBm | +0.3 dBm |
| input P1dB, low-power | -18.3 dBm | -20.7 dBm | -16.6 dBm |
| output P1dB, low-power | -15.3 dBm | -18.1 dBm | -13.2 dBm |

OIP3 here is each level's own intercept, from its fundamental and stronger IM3 product. At
fast_hot the linear range's IM3 passes near a cubic null around -20 dBm, which is why its
intercept climbs there and why its slope at the test levels falls under 2.7. Below about
-130 dBm the model's IM3 meets its numerical floor, so the sweeps start where IM3 lies above
it. The three corners ran side by side in 1 min 45 s of wall time (4.3 min of CPU time); one
corner's block runs take 20 to 50 s and each model run under 1 s.
