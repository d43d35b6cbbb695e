# gadmix

gadmix is a Ku-band up-conversion mixer IP on IHP SG13G2 for the transmit path of a
satellite-terminal radio. It moves a differential IF near 1 GHz to about 14 GHz with a 13 GHz
LO. It is a double-balanced Gilbert cell whose IF transconductor is a multi-tanh triplet: a
centre pair of equal emitters and two outer pairs with an emitter-area ratio of 11, offset by
±VT ln 11 so that their transconductance curves add up to a wider, flatter one. A range pin
selects between the linear range, in which all three pairs run, and the low-power range, in
which both outer tails are off and only the centre pair runs.
Every transistor is an npn13G2 at 3.3 V, apart from the sg13_hv MOS of the bias cell, the range
control and the LO buffer's sinks.

```
 LOP/LON ──[100R]── emitter followers ── CML limiter ── cmim + rppd divider ──► quad bases
 VCC ── rppd loads ── OUTP/OUTN ◄── switching quad ◄── triplet collectors
 IFP/IFN ──[100R]──► triplet: outer 88:8 | centre 48:48 | outer 8:88
                             tail 14 cells   16 cells     14 cells
                             (both outer tails from one shared reference)
 RANGE ── range_ctl ──► outer reference current, outer tail base line, quad-base sinks
 PTAT bias cell with start-up ──► tail mirrors, IF bias (two VBE), LO bias
```

## Results

The corners are tt (3.3 V, 27 C), slow_cold (ss with worst-case passives and HBTs, 3.0 V,
-40 C) and fast_hot (ff with best-case ones, 3.6 V, 85 C). Every mixer bench simulates the
drawn quad, triplet and tails from their extracted layout (capacitance only) and the other
blocks from their schematics; these are the extracted columns. The model columns come from the
behavioural model with its parameters from block runs at the same corner. The datasheet,
`doc/datasheet.md`, gives every row with its schematic figures too, the model and the main
curves. What is not met stands in `signoff/pending`.

| row | limit | extracted tt | slow_cold | fast_hot | model tt | slow_cold | fast_hot |
|---|---|---|---|---|---|---|---|
| conversion gain, one tone, lower of both ranges (function rows) | >= -1 dB | 4.05 dB | 4.10 dB | 4.03 dB | | | |
| linear OIP3, -35 and -25 dBm tones | >= +3 dBm | +7.95 dBm | +4.29 dBm | +10.73 dBm | +7.70 dBm | +4.07 dBm | +10.52 dBm |
| linear OIP3, stretch | >= +6 dBm | +7.95 dBm | +4.29 dBm | +10.73 dBm | | | |
| linear OIP3 at fast_hot and 3.0 V (own row) | >= +3 dBm | | | +9.64 dBm | | | |
| IM3 slopes, linear (lower, upper side) | 2.7 to 3.3 | 3.22, 3.19 | 3.24, 3.20 | 3.15, 3.14 | 3.24, 3.24 | 3.23, 3.23 | 3.22, 3.21 |
| model against transistors, linear OIP3 | <= 1.5 dB | | | | 0.25 dB | 0.22 dB | 0.20 dB |
| low-power OIP3, -40 and -30 dBm tones | >= -11 dBm | -3.65 dBm | -6.25 dBm | -1.67 dBm | -3.30 dBm | -5.83 dBm | -1.40 dBm |
| IM3 slopes, low-power | 2.7 to 3.3 | 3.00, 2.95 | 3.01, 2.96 | 2.99, 2.95 | | | |
| linear gain at -35 dBm | >= -1 dB | 8.02 dB | 8.09 dB | 8.12 dB | 8.13 dB | 8.18 dB | 8.22 dB |
| low-power gain at -40 dBm | >= -1 dB | 3.96 dB | 3.99 dB | 3.97 dB | | | |
| output P1dB, linear (own row) | >= -7.6 dBm | | | | -3.7 dBm | -6.4 dBm | -1.7 dBm |
| output P1dB, low-power (own row) | >= -21.6 dBm | | | | -13.6 dBm | -16.0 dBm | -11.7 dBm |
| VCE, linear two-tone | 0.3 to 1.5 V | 0.45 to 1.27 V | 0.48 to 1.27 V | 0.41 to 1.25 V | | | |
| lowest VCE, linear two-tone, slow_cold at 3.0 V and 85 C (own row) | >= 0.3 V | | 0.403 V | | | | |
| VCE, low-power two-tone | 0.3 to 1.5 V | 0.47 to 1.27 V | 0.50 to 1.30 V | 0.43 to 1.43 V | | | |
| LO leakage, worst of 20 samples, linear (power mean) | <= -32 dBm | -37.4 dBm (-42.2) | -39.5 dBm (-44.3) | -35.4 dBm (-40.4) | | | |
| LO leakage, worst of 20 samples, low-power (power mean) | <= -32 dBm | -40.6 dBm (-46.3) | -42.9 dBm (-48.2) | -38.8 dBm (-44.7) | | | |
| supply current, linear | <= 36 mA | 33.1 mA | | | | | |
| supply current, low-power | <= 22 mA | 18.8 mA | | | | | |
| range-step settling | <= 200 ns | 5.4 ns | 5.0 ns | 4.9 ns | | | |
| bias start-up, 10 ns and 100 us ramps | <= 10 us | 0.46 us | 0.46 us | 0.47 us | | | |
| outer tail current in the low-power range (own row) | <= 1 % | 0.014 % | 0.013 % | 0.014 % | | | |
| triplet transconductance at zero input (own row) | >= 90 mS | 148 mS | 134 mS | 166 mS | | | |
| each pair's R_E I / V_T, centre (own row) | 0.788 to 1.066 | 0.925 | 0.978 | 0.874 | | | |
| each pair's R_E I / V_T, outer A and B (own rows) | 1.039 to 1.405 | 1.219 | 1.353 | 1.109 | | | |
| LO swing at the quad bases, peak differential (own row) | >= 0.25 V | 0.344 V | 0.338 V | 0.348 V | | | |
| simulator floor, 13.9 and 14.2 GHz bins (own row) | <= -128 dBm | -114.7 dBm | -118.0 dBm | -112.9 dBm | | | |

The figures come from `.ci/run` in a fresh clone of commit 81e8432 on this machine, with an
empty HOME, with all 60 leakage samples run; the model's low-power OIP3 comes from `make
model-sweeps` on the same netlists. Each leakage cell gives the worst of 20 samples and, in
parentheses, the power mean of the 20. The power means lie at or under -44 dBm in the low-power
range at every corner and in the linear range at slow_cold, but not in the linear range at tt
and fast_hot, where a new draw of the samples would cross -32 dBm about one time in 40 and one
time in six (`doc/failures.md`, with the leakage split by cell). The lowest linear VCE belongs
to the limiter's units at tt and fast_hot, to the quad at fast_hot and 3.0 V (0.380 V), and to
the limiter's tail reference, a DC device, at slow_cold (0.478 V) and at slow_cold's process at
3.0 V and 85 C (0.403 V). signoff's table marks the extracted figures "met on the schematic";
each run folder's `cells.spice` holds the three drawn cells as extracted by Magic.

### Triplet point

The outer pairs' skew now comes from rppd, so it follows the PTAT tails over corners. The
`triplet_skew` bench fits each pair's emitter resistance as the model's block runs do, but on
DC sweeps with self-heating off in every npn13G2, and prints R_E I / V_T with each pair's own
tail (`.ci/run` of commit 81e8432, extracted):

| pair | tt | slow_cold | fast_hot | slow_cold, fast_hot against tt |
|---|---|---|---|---|
| centre | 0.925 | 0.978 | 0.874 | +5.7 %, -5.5 % |
| outer A, outer B | 1.219 | 1.353 | 1.109 | +11.0 %, -9.0 % |

The earlier triplet, whose skew was the small units' own emitter resistance, gave 1.04, 1.21 and
0.89 for its outer pairs on the same fit (+16 % and -14 %, scratch runs of its schematic). With
the skew tracking, every corner sits at nearly the same IM3 slope (3.15 to 3.24 on the lower
side), where the earlier triplet spread from 2.86 at fast_hot to 3.15 at slow_cold. At a given
slope the triplet's intercept current follows its tail current, and the PTAT tails are 29 %
lower at slow_cold than at tt, so slow_cold stays about 3.6 dB under tt. Linear OIP3 at
slow_cold is therefore +4.29 dBm, short of the +5 dBm that the point was meant to reach and of
the +6 dBm stretch row; `doc/failures.md` gives the three attempts. The one that reached +5.18
dBm (schematic) needs outer pairs of 224:8, and each mixer run of it took 1.6 times the CPU time
(with a resistor on every unit), which on the present CI would mean about 170 CPU minutes, an
estimate from the run times below. Every IM3 slope lies inside the specification's 2.7 to 3.3,
but the lower side reaches 3.22 and 3.24 at tt and slow_cold, above the 3.2 that the point aimed
for; a lower slope costs about 0.3 dB of OIP3 for each 0.03 (isothermal sweeps of the triplet,
scratch runs).

`gm_sweep` runs the specified DC sweep and, beside it, the same sweep with self-heating off. Both
show one broad maximum with no ripple at every corner (148 and 147 mS at tt, 134 and 134 mS at
slow_cold, 166 and 163 mS at fast_hot), and so does the ideal summed sech-squared curve for
A = 11 with the tails' 1.12 ratio.

The same rows on the schematic netlists of every cell (estimated wire loads in place of the
drawn cells' extraction), from `signoff sim signoff/gadmix.toml twotone_linear twotone_lowpower
upconvert --corner tt,slow_cold,fast_hot --schematic` on the cells of commit 1235e78, under the
earlier sign-off options (`gmin=1e-9`; not run again under `gmin=1e-10`). These cells hold the
earlier triplet (140:5 outer pairs with no outer rppd), the earlier bias core and quad-base
level, and the table was not run again on the present ones:

| row (schematic) | tt | slow_cold | fast_hot |
|---|---|---|---|
| conversion gain, lower of both ranges | 5.18 dB | 5.38 dB | 5.06 dB |
| linear OIP3 (IM3 slopes) | +7.70 dBm (3.02, 2.97) | +4.27 dBm (3.12, 3.09) | +10.07 dBm (2.93, 2.86) |
| low-power OIP3 | -3.69 dBm | -6.16 dBm | -2.05 dBm |
| linear gain, low-power gain | 6.96 dB, 5.14 dB | 6.94 dB, 5.32 dB | 7.05 dB, 5.03 dB |
| VCE, linear two-tone | 0.39 to 1.27 V | 0.41 to 1.29 V | 0.36 to 1.26 V |
| VCE, low-power two-tone | 0.40 to 1.27 V | 0.43 to 1.31 V | 0.38 to 1.45 V |
| LO swing at the quad bases | 0.44 V | 0.43 V | 0.45 V |
| simulator floor | -115.5 dBm | -117.7 dBm | -113.1 dBm |

Extraction costs about 0.5 dB of gain and a fifth of the LO swing, mostly in the quad's base
and emitter wiring, and moves linear OIP3 by less than 0.4 dB.

The drawn cells pass DRC and LVS, and each has its own rows in its own configuration
(`signoff/quad.toml`, `signoff/triplet.toml`, `signoff/tails.toml`, extracted; `signoff run` on
each configuration inside the same CI run). The quad and the tails end SIGNOFF PASS. The triplet
ends SIGNOFF OPEN: its droop row now runs each corner at the tail currents that the mixer's own
tails carry there, and at slow_cold the outer pairs' centres, at +-(VT ln 11 + R_E I / 2), lie
at 62 mV against 78 mV at tt, so +-80 mV is past them. The last three rows read the drawn
capacitance, and nothing on the schematic. Their limits split a -42 dBm share of the LO-leakage
row, 10 dB under it, equally between the three cells, carried to each cell's own figure by the
quad bench with a capacitance moved from one emitter to the other (`signoff/*.toml` comments).

| cell row | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| quad conversion, 14 GHz out over 1 GHz emitter current | >= -7 dB | -5.34 dB | -5.50 dB | -5.18 dB |
| triplet gm droop at +-80 mV, the corner's own tails | >= -3 dB | -1.76 dB | -3.32 dB | -0.99 dB |
| tails, outer-to-centre tail ratio | 1.09 to 1.15 | 1.116 | 1.116 | 1.116 |
| quad LO feedthrough, equal emitter currents, 13 GHz into 100 ohm | <= -51.5 dBm | -71.1 dBm | -72.0 dBm | -70.2 dBm |
| triplet collector imbalance at 26 GHz | <= 13 fF | 8.58 fF | 8.84 fF | 8.22 fF |
| outer tails' imbalance at 26 GHz | <= 33 fF | 3.68 fF | 3.68 fF | 3.67 fF |

### IM3 read by delay rotation

Each IM3 bin lies one bin from a fundamental, so any drift of the output after the LO and the IF
start leaks the fundamentals into it. `make rotated` separates the two. It runs each level three
times with the 1.10 GHz tone delayed by 0, 2/3 and 1/3 of its period (turned by 0, 120 and 240
degrees), so that every run starts from the same operating point, and sums the complex bins so
that both fundamentals' leakage cancels. The 0-degree runs are the sign-off benches' own. The
table gives the linear range from `make rotated CORNER=tt,slow_cold,fast_hot` on the netlists of
commit 81e8432 (extracted), 12 to 17 min of wall time and 33 to 40 min of CPU time a corner with
three runs at a time, beside `make crossings`, `make model-sweeps` and `make mismatch`.

| corner | tones | side | IM3 plain | IM3 rotated | plain - rotated | leakage |
|---|---|---|---|---|---|---|
| tt | -35 dBm | lower, upper | -99.48, -98.94 dBm | -99.25, -98.94 dBm | -0.23, +0.00 dB | -111.67, -115.62 dBm |
| tt | -25 dBm | lower, upper | -67.24, -67.03 dBm | -66.92, -66.78 dBm | -0.32, -0.25 dB | -95.52, -97.42 dBm |
| slow_cold | -35 dBm | lower, upper | -92.36, -91.81 dBm | -91.95, -91.58 dBm | -0.41, -0.23 dB | -114.25, -113.40 dBm |
| slow_cold | -25 dBm | lower, upper | -59.95, -59.78 dBm | -59.80, -59.66 dBm | -0.15, -0.12 dB | -95.15, -96.43 dBm |
| fast_hot | -35 dBm | lower, upper | -103.93, -103.59 dBm | -103.87, -103.51 dBm | -0.06, -0.08 dB | -109.99, -114.55 dBm |
| fast_hot | -25 dBm | lower, upper | -72.47, -72.21 dBm | -71.89, -71.75 dBm | -0.58, -0.46 dB | -94.78, -96.94 dBm |

| corner | IM3 slopes, plain | IM3 slopes, rotated | OIP3 plain | OIP3 rotated |
|---|---|---|---|---|
| tt | 3.224, 3.191 | 3.233, 3.216 | +7.95 dBm | +7.83 dBm |
| slow_cold | 3.241, 3.203 | 3.215, 3.192 | +4.29 dBm | +4.23 dBm |
| fast_hot | 3.146, 3.139 | 3.199, 3.176 | +10.73 dBm | +10.50 dBm |

The signed OIP3 lies within 0.23 dB of the rotated one at every corner, and each side's IM3 within
0.6 dB of its rotated value. The largest gap is again at fast_hot at -25 dBm (0.58 and 0.46 dB),
where the IF's own start adds a thermal step in the triplet and the quad besides the limiter's
(`doc/failures.md`); there the leakage lies 23 to 25 dB under the IM3. With the leakage taken
out, the IM3 slopes lie at 3.18 to 3.23 at every corner. In the low-power range plain and
rotated OIP3 agree within 0.18 dB (-3.65 and -3.57 dBm at tt, -6.25 and -6.24 at slow_cold,
-1.67 and -1.49 at fast_hot), and each IM3 within 0.48 dB.

### What stays open

Linear OIP3 at slow_cold is +4.29 dBm, short of the +5 dBm that the tracking skew aimed for and
of the +6 dBm stretch row (section Triplet point, three attempts in `doc/failures.md`). The
simulator floor of the upconvert bench (own row, -128 dBm) is -112.9 dBm at fast_hot, set by
the thermal step of the limiter when the LO starts, then the quad's and the followers'
(`doc/failures.md`, with three recorded attempts). The triplet's droop row misses at slow_cold
(section Triplet point). The LO leakage's power mean stays over -44 dBm in the linear range at
tt and fast_hot. In `make mismatch` some samples at slow_cold give no OIP3, because mismatch
moves one IM3 slope past 3.3 (datasheet, section Mismatch). At the crossing of ff with
worst-case passives the linear pair gives no OIP3, near a cubic null (section Crossings). Every
first iteration of the
operating point still ends in gmin stepping (review finding DC-7, `doc/design_review.rst`).
Each of these stands in `signoff/pending`.

### Crossings

`make crossings` runs the specification's crossings outside CI: slow_cold at 3.6 V, fast_hot
at 3.0 V, and each process against the opposite passives (ss with best-case resistors and
capacitors, ff with worst-case ones, at their own corner's supply and temperature), with the
blocks' shortest benches (startup, gm_sweep, tail_off, dc_levels) and upconvert and both
two-tone benches, and the drawn cells' own benches at both supplies.

| row | limit | slow_cold, 3.6 V | fast_hot, 3.0 V | ss, best-case passives | ff, worst-case passives |
|---|---|---|---|---|---|
| conversion gain, lower of both ranges | >= -1 dB | 4.21 dB | 3.93 dB | 4.33 dB | 3.82 dB |
| linear OIP3 (IM3 slopes) | >= +3 dBm | +4.41 dBm (3.25, 3.17) | +9.64 dBm (3.28, 3.22) | +4.66 dBm (3.07, 3.06) | rejected (3.67, 3.49) |
| low-power OIP3 | >= -11 dBm | -6.15 dBm | -1.71 dBm | -4.97 dBm | -2.85 dBm |
| VCE, linear two-tone | 0.3 to 1.5 V | 0.43 to 1.29 V | 0.380 to 1.23 V | 0.467 to 1.32 V | 0.322 to 1.26 V (see below) |
| VCE, low-power two-tone | 0.3 to 1.5 V | 0.45 to 1.36 V | 0.43 to 1.23 V | 0.59 to 1.35 V | 0.345 to 1.43 V |
| bias start-up | <= 10 us | 0.35 us | 0.52 us | 0.44 us | 0.49 us |
| triplet transconductance | >= 90 mS | 136 mS | 164 mS | 160 mS | 138 mS |
| outer tail current, low-power | <= 1 % | 0.013 % | 0.014 % | 0.013 % | 0.014 % |
| LO swing at the quad bases | >= 0.25 V | 0.36 V | 0.32 V | 0.37 V | 0.32 V |
| simulator floor | <= -128 dBm | -113.0 dBm | -113.1 dBm | -113.1 dBm | -117.0 dBm |

The drawn cells' own benches of quad conversion, triplet droop and tail ratio, at slow_cold and
fast_hot each at 3.0 and 3.6 V, gave a quad conversion of -5.51 to -5.17 dB and a tail ratio of
1.116, both met, and a triplet gm droop of -3.32 to -0.99 dB, which misses at slow_cold at
either supply as in CI (section Triplet point).

The figures come from `make crossings` on the netlists of commit 81e8432 (extracted, with the
sign-off options), run with `CROSSING_JOBS=4` beside `make rotated` and `make model-sweeps`. The
supply crossings took 6 min 59 s and 7 min 51 s of wall time (23.0 and 18.9 min of CPU time),
and the passives crossings 14 min 39 s (46.9 min of CPU time). The drawn cells' runs came after
them. The rows `oip3_linear_low_supply` and `vce_min_linear_slow_hot` add their linear
two-tones at 3.0 V and at 3.0 V and 85 C to every corner given, so these runs also cover slow_cold
at 3.6 V and 85 C (+7.66 dBm, VCE 0.437 to 1.28 V), ss with best-case passives at 3.0 V and
85 C (+6.69 dBm, VCE 0.399 to 1.25 V) and ff with worst-case passives at 3.0 V, where the
linear pair is rejected as at 3.6 V (slopes 3.86 and 3.59, VCE 0.380 to 1.23 V).

At fast_hot and 3.0 V the linear pair is accepted: the quad bases sit 55 mV lower in the linear
range (eight sink units, not six), and the quad keeps 0.380 V, the lowest VCE there. The case is
the CI row `oip3_linear_low_supply`. With ss and best-case passives the lowest linear VCE is the
limiter's tail reference at 0.467 V, and at ff with worst-case passives the limiter units at
0.322 V, which clears the 0.3 V limit.

At ff with worst-case passives the linear pair is still rejected. Delay-rotated runs of that
crossing (the 120 and 240 degree linear benches of `make rotated` at that corner, a scratch
configuration that adds the corner to `benches/rotated.toml`, beside the crossing's own plain
run, on the netlists of commit 81e8432) split it: the fundamentals' leakage lies only 3.5 dB
under the lower IM3 at -35 dBm and pulls the plain slopes up by 0.16 and 0.13, but the IM3
itself rises at 3.51 and 3.36 dB/dB. The triplet sits near a cubic null there: the IM3 at
-35 dBm is -109.0 and -106.8 dBm, and the rotated OIP3 is +10.9 dBm, far above the limit, but
the pair gives no figure. With the earlier triplet the same crossing was rejected from the
other side (2.63 and 2.72). Its lowest linear VCE, read from the raw files with `python3 -m
gadmix_measure.vce range twotone_lo.raw twotone_hi.raw --dir RUN`, is 0.3219 V, in the limiter
units at the LO's swing. This crossing stands in `signoff/pending` (`crossings`).

## How it works

The triplet's centre pair has 48 unit emitters a side, 160 ohm of rppd a unit. The
area keeps the pair's offset, and so the LO leakage, low. The outer pairs are 88:8 units with
33 ohm of rppd a unit. Two neighbouring units of one side share one rppd of half that value
(80 or 16.7 ohm, 12 um wide), which gives the same degeneration with half the resistors and
emitter nodes to simulate. On the small side those resistors skew the outer
curves, which holds the IM3 slope near 3.2 dB/dB instead of letting it swing around a cubic
null. An npn13G2's own emitter resistance (28.5 ohm at 27 C for one unit) moves by -26 % and
+30 % between the hot and cold corners, while the tails are VT ln 8 over an rppd. With the rppd
carrying most of every unit's degeneration, the skew is mostly a ratio of rppd, and each pair's
R_E I / V_T holds within 12 % of its tt value (table below), so every corner sits at nearly the
same point of the curve. The point was set on the two-tone benches with the slope near 3.2 at every
corner (3.14 to 3.23 extracted). The triplet's gm then has one broad maximum, with no ripple, both on the
specified DC sweep and on the isothermal one that `gm_sweep` runs beside it.

The tails are rows of unit cells, each an npn13G2 over its own rppd, mirrored from identical
diode-connected cells at the same current density. Both outer tails hang from one shared
reference, because the cross-wired outer pairs turn any difference between their tails into an
output offset. The outer tail bases sit on a line of their own. In the linear range an sg13_hv
switch joins it to the reference. In the low-power range it is grounded, the main reference
current is dumped to ground, and a 20 uA trickle keeps the reference diodes at a VBE, so no
collector sits at 0 V. The off tails would float on leakage, so a long sg13_hv sink from VBN
takes about 1 uA out of each outer tail node in both ranges.

The DC levels are built so that the two ranges fit the 0.3 to 1.5 V VCE window at every supply
and temperature. The IF bias is a two-diode stack above ground, so the triplet emitters and the
tail collectors sit about a VBE up whatever the supply, and an off tail's collector stays
below 1.5 V. The quad-base DC level comes from a divider between the limiter collector (a
quarter of the conductance, so a static LO still steers the quad), VCC and a 3 VBE diode node.
It moves at about half the supply slope and with the VBE, which splits the voltage from the
outputs down to the triplet emitters between quad and triplet. A PTAT sink of 0.4 mA a side
lowers the quad bases in the linear range, where the outputs sit 0.9 V lower. It leaves the quad
0.38 V at fast_hot and 3.0 V with the -25 dBm tones; at 0.3 mA the quad came down to 0.32 V
there and its IM3 rose 5 dB, which rejected the linear pair. `make dc-levels`
writes the operating points at the supply and temperature extremes in both ranges to
`doc/dc_levels.md`. The least VCE there is 0.411 V, the limiter's tail reference with slow
transistors at 3.0 V and 85 C.

The LO buffer terminates the LO in 100 ohm, buffers it with emitter followers and limits it in
one CML pair of eight units a side. The limiter's 5.4 mA tail is a VBE over an rppd, taken from a
two-diode stack of its own and mirrored into the tail's gate diode, which runs at 2 mA so the
LO's charge pumping cannot move it. The tail therefore does not follow VCC, and the LO swing at
the quad bases, a tail current times an rppd load, stays near 0.34 V over supply, temperature
and the resistor corners. The reference itself sits under an sg13_hv cascode from the 3 VBE
node, which holds it under VCE 1.5 V at 3.6 V. It keeps two VBE less the cascode's VGS, least
hot at 3.0 V with slow MOS, so the cascode is 400 um wide at the thick-oxide minimum length and
runs near threshold. The LO bias sits a PTAT 0.2 V below VCC to keep the limiter above VCE
0.3 V when hot.

When the LO starts, the limiter's units lose about 0.6 mW a side, because the loads now take
the I^2 R that the balanced pair left in the devices. The units settle thermally with a 5 ns
time constant, which moves the LO's phase and amplitude through the FFT window and leaks every
output tone into its neighbouring bins, where the IM3 products are read. Eight units a side
quarter the temperature step of the first two-unit pair, and the supply-independent tail takes
away the extra step that 3.6 V used to bring. The PTAT bias cell has a delta-VBE core of four npn13G2 against 32 on cascoded sg13_hv mirrors
and a start-up that kicks both the gate and the cascode line. The kit draws each instance's
emitter area alone, whatever its Nx, so the core's many units are there for matching. The
bias current's sigma is 2.6 %, where one unit against eight gave 5.4 % (100 operating-point
samples at tt, schematic bias cell).

## Model

`model/gadmix_model.va` is a Verilog-A model for OpenVAF: the triplet as three tanh pairs with
their tails, offsets and emitter resistance, the range pin turning the outer tails off, an IF
input whose capacitance rises with the signal, the quad's own conversion and cubic, a smooth
tanh LO commutating the current, and a single-pole load. The command
`python3 -m gadmix_measure.model` takes every parameter from block runs at the corner being
simulated, then runs the model through the two-tone benches' own source, load and measurement.
The triplet is fitted with self-heating off, because its units are isothermal at 1 GHz while a
DC sweep heats the small outer units. Its third-order term at the test levels comes from the
triplet alone at 1 GHz behind the benches' source, and the quad's from the core with tones
injected at the quad's emitters. No parameter comes from the mixer's two-tone. Two benches use the
model: `model` in CI (the model's linear OIP3 and both ranges' P1dB, and the extracted
transistors' linear two-tone for the agreement row) and `model_sweep` (OIP3 against level,
compression and the low-power agreement, `make model-sweeps`). The planted fault
`tests/faults/outer_reference_ratio.patch` sizes half of the bias cell's outer reference mirror
at 10 units in place of 20, and the model's linear OIP3 row catches it, because the model's IM3
slopes leave the window (3.50 and 3.49 at slow_cold). The datasheet describes the model and its
parameters at each corner.

## Layout

`layout/draw.py` draws the quad, the triplet and the tails from the kit's npn13G2 cell and
rppd PCell, reading the unit counts and sizes from the generated netlists, and writes
`build/gds/CELL.gds` (`make layout`). Every unit's substrate ring is contacted, and the rings
form the ground mesh. Each cell has a configuration of kind analog in `signoff/` with DRC, LVS,
capacitance extraction and its own rows on the cell alone, one of which only the drawn
capacitance moves, and `signoff/gadmix.toml` simulates the extracted netlists in every mixer
bench. `layout/rules.py` measures LU.b and the wide-line
spacing rules on every drawn cell (`make rules`). The planted layout fault,
`tests/faults/triplet_collector.patch`, moves one centre unit to the other collector line and
is caught by LVS.

Each row of units returns its emitter current on a Metal3 track under its rppd feet. The track
is strapped at both ends and sized so that the drop along it stays under a tenth of a unit's
own degeneration drop (its share of the rppd and its own 28.5 ohm at the fast_hot tail
currents). The script prints each hand figure as it draws and keeps it beside the width. The
triplet's worst rows are 0.59 mV against 6.0 mV (outer rows, 2.3 mA on 8.7 um) and 1.6 mV
against 16.3 mV (centre rows, 2.1 mA on 2.9 um); the tails' rows are 20 mV against 350 mV on
0.8 um. The triplet's units sit at a 6.7 um pitch, so that a 12 um rppd fits under each two,
and its extracted wiring puts 0.78 pF on CP and 0.79 pF on CN (the netlist that
`signoff run signoff/triplet.toml` extracted at commit 0f8acbc).

No top level is drawn yet, so the nets between blocks carry wire-load estimates in
`cells/gadmix.sp`, from a sketched floorplan of the core (`doc/floorplan.md`, `make
floorplan`). The quad sits on the triplet's top edge, where CP and CN leave side by side, so
those runs are 10 to 13 um; the longest runs are the bias lines to the LO buffer (33 fF on IFB
and on LOB).

| cell | arrangement | dummies |
|---|---|---|
| quad (`doc/quad.png`) | 4 rows of 8, rows by emitter node, columns by collector node, every device and every pair centred on the array | 8 |
| triplet (`doc/triplet.png`, 216.2 by 215.0 um) | three blocks stacked (outer pair A, centre pair, outer pair B), every two neighbouring units of one side over one rppd, rows of 24 with their return tracks strapped at both ends; centre pair 4 rows in a checkerboard of unit pairs; each outer pair 4 rows with its 8 small units (4 pairs) at the centroid; CP and CN leave side by side on the top edge | 24 |
| tails (`doc/tails.png`, 129.2 by 54.2 um) | centre row of 16 with the reference in the middle; outer 2 by 15 with both references in the middle and A and B interleaved; ground tracks strapped at both ends | 6 |

## Using it

| command | what it does |
|---|---|
| `make` | installs the missing Python packages, draws the cells where they are missing or out of date, then runs the typical two-tone benches side by side and prints their results table (`build/typical/spec/table.md`) |
| `make test` | checks the generated files, draws the cells, runs the rule script and the measurement tests, then `signoff run` on every configuration in `signoff/` (this is what CI runs) |
| `make cells` | regenerates the unit arrays and the VCE probe list |
| `make layout` | draws the quad, triplet and tails into `build/gds/` where they are missing or older than their netlist or the layout script |
| `make rules` | measures LU.b and the wide-line spacing rules on the drawn cells |
| `make floorplan` | the floorplan sketch of the core from the drawn cells and the wire-load estimates of the nets between blocks (`doc/floorplan.md`, `doc/floorplan.png`) |
| `make dc-levels` | operating points at the supply and temperature extremes, `doc/dc_levels.md` |
| `make self-heating` | the upconvert floor bins, gain and LO swing with self-heating switched off one cell at a time (`CORNER`), `build/self_heating/CORNER/table.md` |
| `make rotated` | the delay-rotated two-tone runs of both ranges (`CORNER`, a comma list), IM3 without the fundamentals' leakage, `build/rotated/CORNER/rotated.md` |
| `make crossings` | the crossings outside CI, logs in `build/crossings/` |
| `make model-sweeps` | the model's OIP3 against input level and compression in both ranges at the three corners, and the low-power two-tone of model and transistors, CSV files and run times in `build/model_sweep/` |
| `make mismatch` | 20 fixed-seed mismatch samples of the linear two-tone at slow_cold: mean, sigma and worst sample of OIP3 and gain, and the samples whose IM3 slope is rejected, in `build/mismatch/` |
| `make plots` | the datasheet's curves, `doc/*.png`, from a sign-off run (`SIGNOFF_RUN`, default `build/signoff/gadmix`) and the model sweeps |

The project needs the `signoff` command, ngspice 45, OpenVAF (`openvaf`), KLayout's Python
module, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with numpy, scipy and pytest, `make` and
`patch`; `make plots` also needs matplotlib 3.7 or later, which it installs where it is missing. `signoff` is the
project's sign-off: only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list, which `make test` prints first.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, and `arrays.py`, which types out the unit arrays (triplet, quad, tails) |
| `benches/` | plain ngspice testbenches, `npn_nodes.inc` (generated) and the crossings configuration |
| `layout/` | the layout script and the rule script |
| `model/` | the behavioural model in Verilog-A |
| `gadmix_measure/` | the measurement code the benches' post commands run (spectra, OIP3, settling, start-up, VCE, levels), and the model's command (block runs, fits, model runs) |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest cases, inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the datasheet and its plot script, the design review table, the notes on design failures, the operating points, the floorplan sketch of the core and the cell pictures |

## Run times

Wall time of one run at tt inside the `.ci/run` of commit 81e8432, with up to eight runs
sharing eight cores and one ngspice thread each (KLU solver), taken from the run folders' file
times:

| bench | time |
|---|---|
| twotone_linear, twotone_lowpower (two 12 ns levels each, 1 ps step) | 303 s, 300 s |
| twotone_linear at fast_hot and 3.0 V (the row oip3_linear_low_supply) | 298 s |
| twotone_linear at slow_cold, 3.0 V and 85 C (the row vce_min_linear_slow_hot) | 281 s |
| model (block runs, model two-tone and compression, beside the transistors' linear two-tone) | 358 s (block runs 310 s, model runs 19 s, transistors 356 s) |
| upconvert (two 12 ns runs, 1 ps step) | 312 s |
| range_step (two 60 ns and two 300 ns runs, 100 ps step) | 113 s |
| lo_leakage, one mismatch sample (two 3 ns runs, 2 ps step) | 47 s (43.7 s the mean of all 60) |
| supply (5 ps step) | 37 s |
| gm_sweep (four sweeps), triplet_skew, startup, tail_off | 36 s, 56 s, 8 s, 3 s |

The whole `.ci/run` (packages, layout, rule script, pytest, the mixer at three corners with
60 leakage samples and the two crossing two-tones of the project's rows, the model bench and
both planted circuit faults, and the three drawn cells with their rows and the planted layout
fault) took 20 min 46 s of wall time and 142.0 min of CPU time (user 140.9 min, sys 1.1 min)
on this 8-core machine, with an empty HOME and nothing else running; the gadmix specification
rows took 1086 s of it and the two circuit faults 58 s. A 2-core machine would need about
71 minutes. The run before the row `vce_min_linear_slow_hot` (commit c958b40) took 145.7 CPU
minutes on the same machine. The first CI of the model's 1 GHz block runs, with a second model
bench for the model's own rows and the planted bias fault on one of them, took 186.1 CPU minutes
(commit 2009542, `doc/failures.md`).

The range-step, leakage and supply runs were shortened earlier from 10 ps, 1 ps and 1 ps steps
at reltol 1e-4: each bench's comment gives the comparison runs behind its step.
`make model-sweeps` on the netlists of commit 81e8432 took 8 min 57 s of wall time (31.6 min of
CPU time) for the three corners side by side, beside `make crossings` and `make rotated`. `make` in a fresh clone of commit 1dc7660 with an empty HOME
drew the three cells, ran both typical two-tone benches side by side and printed their table in
5 min 5 s of wall time.
