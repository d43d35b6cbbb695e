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
| supply current | 33.1 mA linear, 18.8 mA low-power (3.3 V, tt) |

Conversion gain is the output power into the load over the available power of the source.

## Corners and netlists

Every figure below names the run that made it. Three corners are signed off: tt (3.3 V,
27 C), slow_cold (ss with worst-case passives and HBTs, 3.0 V, -40 C) and fast_hot (ff with
best-case passives and HBTs, 3.6 V, 85 C).

- Extracted: the sign-off run, `.ci/run` in a fresh clone of commit 81e8432. Its mixer netlist
  holds the quad, the triplet and the tails as extracted from their drawn layout (capacitance
  only) and the other five cells as schematics. signoff's own table marks these figures "met on
  the schematic"; each run folder's `cells.spice` holds the three drawn cells as extracted by
  Magic.
- Schematic: `signoff sim signoff/gadmix.toml twotone_linear twotone_lowpower upconvert
  --corner tt,slow_cold,fast_hot --schematic` on the cells of commit 1235e78, every cell from
  its schematic with estimated wire loads. Those cells hold the earlier triplet (140:5 outer
  pairs, no outer rppd), the earlier bias core and quad-base level, and the schematic rows were
  not run again on the present ones.
- Model: the behavioural model with its parameters from block runs at the same corner, from the
  `model` bench of the sign-off run. The model sweeps come from `make model-sweeps` on the
  netlists of the same commit.

## Performance

Figures from three sources: the extracted sign-off run (ext), the schematic run (sch) and the
model (mod). An empty cell was not run on that netlist. "Rejected" would mean an IM3 slope
outside 2.7 to 3.3 dB/dB, so that the measurement gives no OIP3 for the pair.

| row | limit | netlist | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| linear OIP3, tones at -35 and -25 dBm | >= +3 dBm | ext | +7.95 dBm | +4.29 dBm | +10.73 dBm |
| | | sch | +7.70 dBm | +4.27 dBm | +10.07 dBm |
| | | mod | +7.70 dBm | +4.07 dBm | +10.52 dBm |
| IM3 slopes, linear (lower, upper side) | 2.7 to 3.3 | ext | 3.22, 3.19 | 3.24, 3.20 | 3.15, 3.14 |
| | | mod | 3.24, 3.24 | 3.23, 3.23 | 3.22, 3.21 |
| low-power OIP3, tones at -40 and -30 dBm | >= -11 dBm | ext | -3.65 dBm | -6.25 dBm | -1.67 dBm |
| | | sch | -3.69 dBm | -6.16 dBm | -2.05 dBm |
| | | mod (`make model-sweeps`) | -3.30 dBm | -5.83 dBm | -1.40 dBm |
| model against transistors, linear OIP3 | <= 1.5 dB | mod, ext | 0.25 dB | 0.22 dB | 0.20 dB |
| conversion gain, linear, -35 dBm tones | >= -1 dB | ext | 8.02 dB | 8.09 dB | 8.12 dB |
| | | sch | 6.96 dB | 6.94 dB | 7.05 dB |
| | | mod | 8.13 dB | 8.18 dB | 8.22 dB |
| conversion gain, low-power, -40 dBm tones | >= -1 dB | ext | 3.96 dB | 3.99 dB | 3.97 dB |
| | | sch | 5.14 dB | 5.32 dB | 5.03 dB |
| conversion gain, one -35 dBm tone, lower of both ranges (function rows) | >= -1 dB | ext | 4.05 dB | 4.10 dB | 4.03 dB |
| | | sch | 5.18 dB | 5.38 dB | 5.06 dB |
| VCE of every npn13G2, linear two-tone | 0.3 to 1.5 V | ext | 0.45 to 1.27 V | 0.48 to 1.27 V | 0.41 to 1.25 V |
| | | sch | 0.39 to 1.27 V | 0.41 to 1.29 V | 0.36 to 1.26 V |
| VCE of every npn13G2, low-power two-tone | 0.3 to 1.5 V | ext | 0.47 to 1.27 V | 0.50 to 1.30 V | 0.43 to 1.43 V |
| | | sch | 0.40 to 1.27 V | 0.43 to 1.31 V | 0.38 to 1.45 V |
| LO leakage, no IF, worst of 20 mismatch samples (power mean), linear | <= -32 dBm | ext | -37.4 dBm (-42.2) | -39.5 dBm (-44.3) | -35.4 dBm (-40.4) |
| LO leakage, no IF, worst of 20 mismatch samples (power mean), low-power | <= -32 dBm | ext | -40.6 dBm (-46.3) | -42.9 dBm (-48.2) | -38.8 dBm (-44.7) |
| supply current at 3.3 V, linear | <= 36 mA | ext | 33.1 mA | | |
| supply current at 3.3 V, low-power | <= 22 mA | ext | 18.8 mA | | |
| gain within 0.5 dB after a range-pin change, LO static | <= 200 ns | ext | 5.4 ns | 5.0 ns | 4.9 ns |
| bias start-up after 10 ns and 100 us supply ramps | <= 10 us | ext | 0.46 us | 0.46 us | 0.47 us |

The specification asks for LO leakage, supply current, range settling and VCE on the schematic.
The sign-off run simulates them with the drawn cells extracted, which adds their wiring. The
linear range's lowest VCE belongs to the limiter's units at tt and fast_hot and to the limiter's
tail reference at slow_cold (0.478 V), where the quad keeps 0.58 V. The reference's own row
holds it with slow transistors at 3.0 V and 85 C, where it keeps 0.403 V under its cascode from
the 3 VBE node and the tails 0.438 V.

The project's own rows, from the same runs:

| row | limit | netlist | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| linear OIP3 at 3.0 V (fast_hot only) | >= +3 dBm | ext | | | +9.64 dBm (3.28, 3.22; VCE 0.380 V) |
| lowest VCE, linear two-tone, at 3.0 V and 85 C (slow_cold's process only) | >= 0.3 V | ext | | 0.403 V | |
| triplet transconductance at zero input | >= 90 mS | ext | 148 mS | 134 mS | 166 mS |
| each pair's R_E I / V_T, centre | 0.788 to 1.066 | ext | 0.925 | 0.978 | 0.874 |
| each pair's R_E I / V_T, outer A and B | 1.039 to 1.405 | ext | 1.219 | 1.353 | 1.109 |
| LO swing at the quad bases, peak differential, smaller range | >= 0.25 V | ext | 0.344 V | 0.338 V | 0.348 V |
| outer tail current in the low-power range | <= 1 % | ext | 0.014 % | 0.013 % | 0.014 % |
| simulator floor in the 13.9 and 14.2 GHz bins | <= -128 dBm | ext | -114.7 dBm | -118.0 dBm | -112.9 dBm |
| model linear OIP3 | >= +3 dBm | mod | +7.70 dBm | +4.07 dBm | +10.52 dBm |
| model output P1dB, linear | >= -7.6 dBm | mod | -3.7 dBm | -6.4 dBm | -1.7 dBm |
| model output P1dB, low-power | >= -21.6 dBm | mod | -13.6 dBm | -16.0 dBm | -11.7 dBm |

The P1dB rows hold each range no lower than a pure cubic with the specified OIP3 would
compress (10.6 dB under its OIP3).

The drawn cells' own rows, each in its own configuration with the cell extracted (`signoff run`
of `signoff/quad.toml`, `signoff/triplet.toml` and `signoff/tails.toml` in the same CI run). The
last three are set by the cells' drawn capacitance and read nothing on the schematic; their
limits are each cell's third of a -42 dBm share of the LO-leakage row, 10 dB under it:

| row | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| quad conversion, 14 GHz out over 1 GHz emitter current | >= -7 dB | -5.34 dB | -5.50 dB | -5.18 dB |
| triplet gm droop at +-80 mV, at the corner's own tail currents | >= -3 dB | -1.76 dB | -3.32 dB (missed) | -0.99 dB |
| quad LO feedthrough, equal emitter currents, 13 GHz into 100 ohm | <= -51.5 dBm | -71.1 dBm | -72.0 dBm | -70.2 dBm |
| triplet collector imbalance at 26 GHz | <= 13 fF | 8.58 fF | 8.84 fF | 8.22 fF |
| outer tails' imbalance at 26 GHz | <= 33 fF | 3.68 fF | 3.68 fF | 3.67 fF |
| tails, outer-to-centre tail ratio | 1.09 to 1.15 | 1.116 | 1.116 | 1.116 |

The triplet's droop misses at slow_cold: there the outer pairs' centres, at +-(VT ln 11 +
R_E I / 2), lie at 62 mV, where they lie at 78 mV at tt, so +-80 mV is past them.

Stretch row: linear OIP3 of at least +6 dBm, extracted, at every corner. It is met at tt
(+7.95 dBm) and fast_hot (+10.73 dBm) and missed at slow_cold (+4.29 dBm). It gates nothing.

### Mismatch

The PTAT bias cell's delta-VBE core has four npn13G2 against 32, so VT ln 8 lies across its
rppd. The kit draws each instance's emitter area with 10 % sigma whatever its Nx, so only more
instances average the VBE mismatch: 100 operating-point samples of the schematic bias cell at tt
give 2.6 % sigma on its reference current, where one unit against eight gave 5.4 %.

`make mismatch` runs 20 fixed-seed mismatch samples of the linear two-tone at slow_cold, where
OIP3 has the least margin (netlists of commit 81e8432, extracted, 33.2 min of wall time and
96.8 min of CPU time with three runs at a time, beside `make rotated` and `make crossings`):

| figure | without mismatch | mean | sigma | worst |
|---|---|---|---|---|
| linear OIP3 | +4.29 dBm | +4.32 dBm | 0.17 dB | +3.98 dBm (sample 10) |
| linear gain at -35 dBm | 8.09 dB | 8.15 dB | 0.07 dB | 8.02 dB (sample 10) |

The statistics cover 14 samples. Six samples (2, 3, 6, 8, 15 and 17) give no OIP3, because one
IM3 slope lies at 3.34 to 3.39 dB/dB while the other stays at 3.06 to 3.24: without mismatch
the slopes are 3.24 and 3.20, close to the window's edge, and the samples' offsets tilt the two
sides apart. No row of the specification runs mismatch on the two-tone.

## What stays open

- The simulator floor (own row) at -112.9 to -118.0 dBm against -128 dBm, set by the thermal
  step of the limiter, the quad and the followers when the LO starts (`doc/failures.md`).
- Linear OIP3 at slow_cold misses the stretch row.
- The triplet's gm droop at +-80 mV misses at slow_cold with that corner's own tail currents
  (-3.32 dB against -3 dB), a project row of the drawn triplet.
- The LO leakage's power mean lies over -44 dBm in the linear range at tt and fast_hot
  (-42.2 and -40.4 dBm), so a new draw of the samples could cross the row's -32 dBm at
  fast_hot about one time in six (`doc/failures.md`, split by cell).
- Mismatch moves one IM3 slope of the linear pair past 3.3 at slow_cold in some samples
  (section Mismatch).
- At the crossing of ff with worst-case passives (`make crossings`, outside CI) the linear pair
  gives no OIP3: the triplet sits near a cubic null there and its IM3 rises at 3.5 and 3.4
  dB/dB with the leakage taken out, while the delay-rotated OIP3 is +10.9 dBm (README, section
  Crossings).

Each of these stands in `signoff/pending` with its best figure and its recorded attempts.

## Curves

The curves come from the sign-off run of commit 81e8432 and from `make model-sweeps` on the
same netlists.

![Triplet transconductance](gm_curve.png)

The triplet's transconductance against its differential input, on the specified DC sweep
(left) and on the same sweep with self-heating off in every npn13G2 (right), at tt in both
ranges beside the ideal sum of three sech-squared curves with a tail ratio of 1.12 and the same
total swing, and the linear range at slow_cold and fast_hot (`gm_sweep` of the sign-off run).
The units' emitter resistance rounds the ideal curve's three peaks into one broad maximum. The
model is fitted to the isothermal sweep, because at 1 GHz the units do not follow the signal
thermally.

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
(1 + tanh((V_RANGE - V_CC/2) / 50 mV)) / 2. The quad passes i_q = g_Q i_diff (1 + k_3 i_diff^2)
on, with its own conversion g_Q for each range and its own cubic k_3, and commutates it by a
smooth LO, m = tanh(g_LO v_LO / (2 kT/q)), so each output sinks (I_total +- i_q m) / 2 into its
load, R_L to VCC beside C_L to ground, a single pole at f_L = 1 / (2 pi R_L C_L). The IF pins
carry R_IF beside a capacitance that rises with the input, C_IF + dC tanh^2(v_in / w), one set
for each range, and the LO pins R_LO.

Every parameter comes from block runs at the corner being simulated, which the model's command
(`python3 -m gadmix_measure.model`) makes through the sign-off's corner header and netlist. The
triplet runs with self-heating off in every npn13G2: at 1 GHz its units are isothermal (thermal
pole near 32 MHz), while a DC sweep heats a small outer unit by up to about 20 K where it takes
its whole tail, a term the signal never sees.

| parameter | block run |
|---|---|
| tails I (centre, outer A, outer B) | operating point of bias cell, range control, tails and triplet, IF at rest (`benches/model_triplet.sp`) |
| V_T, V_off (three), R_E (centre, outer), alpha | least-squares fit to the triplet's DC transfer in both ranges, -400 to +400 mV, the transconductance within +-100 mV weighted ten times (same deck) |
| R_IF, C_IF, dC, w | AC admittance across the IF pins at 1.05 GHz at 17 DC inputs from -100 to +100 mV, each range (same deck) |
| one scale on both R_E | the triplet alone at 1.00 and 1.10 GHz behind the benches' 100 ohm source at -35 and -25 dBm, collectors held: the scale that gives the model's input network and triplet the same collector IM3 (`benches/model_triplet_rf.sp`) |
| g_LO, R_LO | LO buffer driving the quad from the benches' LO source, 13 GHz amplitude at the pins and at the quad bases (`benches/model_lo.sp`) |
| R_L, f_L | AC transimpedance of the loads with the quad, steered hard, and the output network at 0.1 GHz and 13.9 to 14.2 GHz, with the benches' 100 ohm and 50 fF taken off (`benches/model_load.sp`) |
| g_Q and k_3, linear range | every cell with the IF pins quiet behind the benches' source and the LO running, two tones injected at the quad's emitters from ideal sources, of the size the 1 GHz triplet run gave at -25 dBm (`benches/model_quad_rf.sp`) |
| g_Q, low-power range | the same in the low-power range, one tone of the size the triplet gave at -35 dBm |

The model then runs the two-tone benches' own deck body (`benches/twotone.inc`, with its source,
load and levels) and the same measurement code, at reltol 1e-10 up to the test levels: at 1e-7
the IM3 at -35 dBm read about 1 dB off. Above -25 dBm per tone it runs at 1e-7, where the tight
tolerance stalls.

Parameters that the sign-off run's block runs found (`model` bench log at each corner, `.ci/run`
of commit 81e8432):

| parameter | tt | slow_cold | fast_hot |
|---|---|---|---|
| centre tail | 6.27 mA | 4.43 mA | 8.34 mA |
| outer tails A, B | 7.00, 7.00 mA | 4.95, 4.95 mA | 9.31, 9.31 mA |
| V_T (fitted) | 26.9 mV | 20.5 mV | 32.8 mV |
| outer pair offsets | +91.7, -91.7 mV | -72.3, +72.3 mV | -108.7, +108.7 mV |
| centre pair offset | 0.00 mV | 0.00 mV | 0.00 mV |
| R_E centre, outer, after the 1 GHz scale | 3.93, 4.64 ohm | 4.46, 5.53 ohm | 3.41, 3.88 ohm |
| R_E centre, outer, from the DC fit alone | 3.97, 4.69 ohm | 4.52, 5.60 ohm | 3.44, 3.91 ohm |
| alpha | 0.999 | 0.999 | 1.000 |
| R_IF, C_IF, dC, w, linear | 100.1 ohm, 488 fF, 86 fF, 138 mV | 108.6 ohm, 522 fF, 131 fF, 127 mV | 92.0 ohm, 459 fF, 62 fF, 149 mV |
| R_IF, C_IF, dC, w, low-power | 100.4 ohm, 560 fF, 9 fF, 87 mV | 108.8 ohm, 606 fF, 14 fF, 64 mV | 92.2 ohm, 520 fF, 4 fF, 106 mV |
| R_LO, g_LO | 100.5 ohm, 0.78 | 109.1 ohm, 0.73 | 92.0 ohm, 0.83 |
| R_L, f_L | 78.1 ohm, 17.1 GHz | 84.9 ohm, 14.9 GHz | 71.4 ohm, 19.6 GHz |
| g_Q linear, low-power | 1.008, 1.173 | 1.050, 1.220 | 0.982, 1.132 |
| k_3 | 54 A^-2 | 114 A^-2 | 19 A^-2 |
| quad's own IM3 against the triplet's, at -25 dBm | -60.0 dBc, -56 deg | -50.1 dBc, -71 deg | -67.8 dBc, -55 deg |
| fit residual, rms of the swing | 0.02 % | 0.01 % | 0.03 % |

The fitted V_T lies 4.1 % above kT/q at tt, 2.0 % at slow_cold and 6.3 % at fast_hot. The sign
of the outer offsets only says which outer pair the fit called A. The 1 GHz triplet run matches
the model's collector IM3 within 0.17 dB and its fundamentals within 0.03 dB at every corner.
In the low-power range the quad converts its smaller current 1.1 to 1.7 dB better than the
linear-range LO and load runs predict (g_Q 1.13 to 1.22), which is why g_Q has a value for each
range.

The `model` bench also runs the extracted transistors' linear two-tone at the same corner and
prints the difference of the two OIP3 figures, split into gain and IIP3:

| corner | model OIP3 | transistors' OIP3 | difference | gain part | IIP3 part |
|---|---|---|---|---|---|
| tt | +7.70 dBm | +7.95 dBm | 0.25 dB | +0.10 dB | -0.36 dB |
| slow_cold | +4.07 dBm | +4.29 dBm | 0.22 dB | +0.10 dB | -0.32 dB |
| fast_hot | +10.52 dBm | +10.73 dBm | 0.20 dB | +0.11 dB | -0.31 dB |

The planted fault `tests/faults/outer_reference_ratio.patch` sizes one half of the bias cell's
outer reference mirror at 10 units in place of 20, which leaves both outer tails at three
quarters of their current. The skew row of outer pair A catches it at every corner (fitted
R_E I / V_T 0.93, 1.03 and 0.85 against the 1.039 floor, `signoff sim ... triplet_skew` on a
patched copy of commit c958b40). The model follows it through its block runs: its linear pair
is rejected under it (IM3 slopes 3.50 and 3.49 at slow_cold, 3.53 and 3.52 at tt, the bench
`model_figures` on a patched copy of commit 3aaa983, whose model was the same).

### Sweeps

`make model-sweeps` runs the `model_sweep` bench at the three corners: the block runs, the model's
two-tone at every 2.5 dB from -40 to -10 dBm (linear) and from -45 to -15 dBm (low-power) per
tone, one tone from -40 to +10 dBm in 2 dB steps for compression, and the extracted
transistors' low-power two-tone for the low-power agreement. The CSV files lie in
`build/model_sweep/spec/model_sweep/CORNER/`. On the netlists of commit 81e8432:

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| linear OIP3 from -40 to -20 dBm per tone | +6.4 to +9.1 dBm | +3.1 to +5.6 dBm | +9.1 to +11.7 dBm |
| low-power OIP3 from -45 to -25 dBm per tone | -3.6 to -3.2 dBm | -6.4 to -5.6 dBm | -1.6 to -1.4 dBm |
| low-power OIP3 at the test levels, model against transistors | -3.30 against -3.65 dBm | -5.83 against -6.25 dBm | -1.40 against -1.67 dBm |
| difference, its gain part and IIP3 part | 0.34, +0.16, +0.18 dB | 0.41, +0.17, +0.24 dB | 0.26, +0.17, +0.10 dB |
| input P1dB, linear | -10.9 dBm | -13.6 dBm | -8.9 dBm |
| output P1dB, linear | -3.7 dBm | -6.4 dBm | -1.7 dBm |
| input P1dB, low-power | -16.8 dBm | -19.2 dBm | -14.9 dBm |
| output P1dB, low-power | -13.6 dBm | -16.0 dBm | -11.7 dBm |

OIP3 here is each level's own intercept, from its fundamental and stronger IM3 product. The
linear range's intercept falls as the level rises (+9.0 dBm at -40 dBm per tone to +6.4 dBm at
-20 dBm at tt), which is the IM3 slope above 3 that the test levels show. The three corners
ran side by side in 8 min 57 s of wall time (31.6 min of CPU time), beside `make crossings` and
`make rotated`. One corner's block runs took 6.6 to 7.4 min, most of it the core with injected
tones, its transistors' low-power two-tone 8 to 9 min beside them, and each model run a few
seconds.
