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
| conversion gain, one tone, lower of both ranges (function rows) | >= -1 dB | 4.05 dB | 4.12 dB | 4.03 dB | | | |
| linear OIP3, -35 and -25 dBm tones | >= +3 dBm | +7.91 dBm | +4.30 dBm | +10.62 dBm | rejected | +3.34 dBm | rejected |
| linear OIP3, stretch | >= +6 dBm | +7.91 dBm | +4.30 dBm | +10.62 dBm | | | |
| IM3 slopes, linear (lower, upper side) | 2.7 to 3.3 | 3.21, 3.19 | 3.23, 3.19 | 3.16, 3.15 | 3.40, 3.44 | 3.27, 3.26 | 3.76, 3.84 |
| model against transistors, linear OIP3 | <= 1.5 dB | | | | no figure | 0.96 dB | no figure |
| low-power OIP3, -40 and -30 dBm tones | >= -11 dBm | -3.65 dBm | -6.23 dBm | -1.68 dBm | | | |
| IM3 slopes, low-power | 2.7 to 3.3 | 3.00, 2.95 | 3.01, 2.96 | 2.99, 2.95 | | | |
| linear gain at -35 dBm | >= -1 dB | 8.02 dB | 8.10 dB | 8.10 dB | | 7.81 dB | |
| low-power gain at -40 dBm | >= -1 dB | 3.97 dB | 4.00 dB | 3.97 dB | | | |
| output P1dB, linear (own row) | >= -7.6 dBm | | | | -3.9 dBm | -7.1 dBm | -1.3 dBm |
| output P1dB, low-power (own row) | >= -21.6 dBm | | | | -15.0 dBm | -17.7 dBm | -12.9 dBm |
| VCE, linear two-tone | 0.3 to 1.5 V | 0.45 to 1.27 V | 0.41 to 1.28 V | 0.42 to 1.25 V | | | |
| VCE, low-power two-tone | 0.3 to 1.5 V | 0.47 to 1.27 V | 0.48 to 1.30 V | 0.43 to 1.43 V | | | |
| LO leakage, worst of 20 samples, linear (power mean) | <= -32 dBm | -35.8 dBm (-42.1) | -38.0 dBm (-44.2) | -34.2 dBm (-40.3) | | | |
| LO leakage, worst of 20 samples, low-power (power mean) | <= -32 dBm | -39.4 dBm (-45.0) | -41.3 dBm (-47.0) | -37.8 dBm (-43.3) | | | |
| supply current, linear | <= 36 mA | 33.0 mA | | | | | |
| supply current, low-power | <= 22 mA | 18.8 mA | | | | | |
| range-step settling | <= 200 ns | 5.4 ns | 5.3 ns | 4.9 ns | | | |
| bias start-up, 10 ns and 100 us ramps | <= 10 us | 0.48 us | 0.48 us | 0.48 us | | | |
| outer tail current in the low-power range (own row) | <= 1 % | 0.014 % | 0.013 % | 0.014 % | | | |
| triplet transconductance at zero input (own row) | >= 90 mS | 149 mS | 134 mS | 166 mS | | | |
| each pair's R_E I / V_T, centre (own row) | 0.788 to 1.066 | 0.928 | 0.982 | 0.875 | | | |
| each pair's R_E I / V_T, outer A and B (own rows) | 1.039 to 1.405 | 1.223 | 1.359 | 1.110 | | | |
| LO swing at the quad bases, peak differential (own row) | >= 0.25 V | 0.347 V | 0.341 V | 0.351 V | | | |
| simulator floor, 13.9 and 14.2 GHz bins (own row) | <= -128 dBm | -114.7 dBm | -116.7 dBm | -112.4 dBm | | | |

The figures come from `.ci/run` in a fresh clone of commit 636d068 on this machine, with an
empty HOME, with all 60 leakage samples run. A rejected pair has an IM3 slope outside 2.7 to 3.3
dB/dB, so the bench prints no OIP3 for it. The model's own pair lies outside the window at tt
and fast_hot (slopes up to 3.44 and 3.84), so the model's error has a figure at slow_cold alone.
Each leakage cell gives the worst of 20 samples and, in parentheses, the power mean of the 20.
Sharing the triplet's resistors drew every mismatch sample afresh, and the fast_hot linear
sample that now sets the row keeps 2.2 dB of margin, where the earlier draw kept 6.7 dB. A wider
check of the offset that the quad commutes found the two triplets alike: the differential output
with the LO held at +0.894 V less that at -0.894 V, over 98 fixed-seed samples at fast_hot each,
was 5.09 mV rms with unshared resistors and 5.42 mV shared (scratch operating-point runs,
extracted). signoff's table marks the extracted figures "met on the schematic"; each run
folder's `cells.spice` holds the three drawn cells as extracted by Magic.

### Triplet point

The outer pairs' skew now comes from rppd, so it follows the PTAT tails over corners. The
`triplet_skew` bench fits each pair's emitter resistance as the model's block runs do, but on
DC sweeps with self-heating off in every npn13G2, and prints R_E I / V_T with each pair's own
tail (`.ci/run` of commit 636d068, extracted):

| pair | tt | slow_cold | fast_hot | slow_cold, fast_hot against tt |
|---|---|---|---|---|
| centre | 0.928 | 0.982 | 0.875 | +5.8 %, -5.7 % |
| outer A, outer B | 1.223 | 1.359 | 1.110 | +11.2 %, -9.2 % |

The earlier triplet, whose skew was the small units' own emitter resistance, gave 1.04, 1.21 and
0.89 for its outer pairs on the same fit (+16 % and -14 %, scratch runs of its schematic). With
the skew tracking, every corner sits at nearly the same IM3 slope (3.16 to 3.23 on the lower
side), where the earlier triplet spread from 2.86 at fast_hot to 3.15 at slow_cold. At a given
slope the triplet's intercept current follows its tail current, and the PTAT tails are 29 %
lower at slow_cold than at tt, so slow_cold stays about 3.6 dB under tt. Linear OIP3 at
slow_cold is therefore +4.30 dBm, short of the +5 dBm that the point was meant to reach and of
the +6 dBm stretch row; `doc/failures.md` gives the three attempts. The one that reached +5.18
dBm (schematic) needs outer pairs of 224:8, and each mixer run of it took 1.6 times the CPU time
(with a resistor on every unit), which on the present CI would mean about 170 CPU minutes, an
estimate from the run times below. Every IM3 slope lies inside the specification's 2.7 to 3.3,
but the lower side reaches 3.21 and 3.23 at tt and slow_cold, above the 3.2 that the point aimed
for; a lower slope costs about 0.3 dB of OIP3 for each 0.03 (isothermal sweeps of the triplet,
scratch runs).

`gm_sweep` runs the specified DC sweep and, beside it, the same sweep with self-heating off. Both
show one broad maximum with no ripple at every corner (149 and 147 mS at tt, 134 and 134 mS at
slow_cold, 166 and 163 mS at fast_hot), and so does the ideal summed sech-squared curve for
A = 11 with the tails' 1.12 ratio.

The same rows on the schematic netlists of every cell (estimated wire loads in place of the
drawn cells' extraction), from `signoff sim signoff/gadmix.toml twotone_linear twotone_lowpower
upconvert --corner tt,slow_cold,fast_hot --schematic` on the cells of commit 1235e78, under the
earlier sign-off options (`gmin=1e-9`; not run again under `gmin=1e-10`). These cells hold the
earlier triplet (140:5 outer pairs with no outer rppd), and the table was not run again on the
present one:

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

The drawn cells pass DRC, LVS and their own rows at the three corners (`signoff/quad.toml`,
`signoff/triplet.toml`, `signoff/tails.toml`, each SIGNOFF PASS, extracted; `signoff run` on
each configuration inside the same run):

| cell row | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| quad conversion, 14 GHz out over 1 GHz emitter current | >= -7 dB | -5.34 dB | -5.50 dB | -5.18 dB |
| triplet gm droop at +-80 mV | >= -3 dB | -1.75 dB | -2.91 dB | -1.09 dB |
| tails, outer-to-centre tail ratio | 1.09 to 1.15 | 1.117 | 1.116 | 1.116 |

### IM3 read by delay rotation

Each IM3 bin lies one bin from a fundamental, so any drift of the output after the LO and the IF
start leaks the fundamentals into it. `make rotated` separates the two. It runs each level three
times with the 1.10 GHz tone delayed by 0, 2/3 and 1/3 of its period (turned by 0, 120 and 240
degrees), so that every run starts from the same operating point, and sums the complex bins so
that both fundamentals' leakage cancels. The 0-degree runs are the sign-off benches' own. The
table gives the linear range from `make rotated CORNER=tt`, `slow_cold` and `fast_hot` on the
netlists of commit 1235e78 (the limiter that landed, extracted), 25 min of wall time and about
37 min of CPU time a corner with two runs at a time. Those netlists hold the earlier triplet
(140:5 outer pairs with no outer rppd); `make rotated` has not been run on the present one.

| corner | tones | side | IM3 plain | IM3 rotated | plain - rotated | leakage |
|---|---|---|---|---|---|---|
| tt | -35 dBm | lower, upper | -101.97, -101.88 dBm | -102.02, -101.93 dBm | +0.05, +0.05 dB | -113.7, -116.9 dBm |
| tt | -25 dBm | lower, upper | -71.98, -71.79 dBm | -71.49, -71.40 dBm | -0.48, -0.39 dB | -96.2, -97.7 dBm |
| slow_cold | -35 dBm | lower, upper | -96.20, -95.88 dBm | -95.92, -95.60 dBm | -0.28, -0.28 dB | -117.5, -115.0 dBm |
| slow_cold | -25 dBm | lower, upper | -64.72, -64.51 dBm | -64.47, -64.29 dBm | -0.25, -0.22 dB | -95.4, -96.2 dBm |
| fast_hot | -35 dBm | lower, upper | -105.76, -106.07 dBm | -106.37, -106.31 dBm | +0.61, +0.25 dB | -111.5, -115.8 dBm |
| fast_hot | -25 dBm | lower, upper | -77.13, -76.97 dBm | -76.32, -76.31 dBm | -0.81, -0.66 dB | -95.7, -97.8 dBm |

| corner | IM3 slopes, plain | IM3 slopes, rotated | OIP3 plain | OIP3 rotated |
|---|---|---|---|---|
| tt | 3.00, 3.01 | 3.05, 3.05 | +7.92 dBm | +7.72 dBm |
| slow_cold | 3.15, 3.14 | 3.15, 3.13 | +4.26 dBm | +4.15 dBm |
| fast_hot | 2.86, 2.91 | 3.01, 3.00 | +10.21 dBm | +10.37 dBm |

The signed OIP3 lies within 0.2 dB of the rotated one at every corner. Each side's IM3 lies within
0.5 dB of its rotated value at tt and slow_cold, but not at fast_hot, where the leakage stays 5 dB
under the lower IM3 at -35 dBm and 19 dB under it at -25 dBm. At the upper level the IF's own
start adds a step in the triplet and the quad, besides the limiter's (`doc/failures.md`). In the
low-power range plain and rotated agree within 0.34 dB at every corner and level (-4.04 and
-4.03 dBm at tt, -6.66 and -6.65 at slow_cold, -2.06 and -1.98 at fast_hot).

### What stays open

Linear OIP3 at slow_cold is +4.30 dBm, short of the +5 dBm that the tracking skew aimed for and
of the +6 dBm stretch row (section Triplet point, three attempts in `doc/failures.md`). The
model's own linear pair is rejected at tt and fast_hot (slopes 3.40 and 3.44, 3.76 and 3.84),
where the transistors' pair lies at 3.21 and 3.19, 3.16 and 3.15: the model is fitted to DC
sweeps that carry static self-heating (review finding DC-2), so the agreement row has a figure
at slow_cold alone (0.96 dB). The simulator floor of the upconvert bench (own row, -128 dBm) is
-112.4 dBm at fast_hot, set by the thermal step of the limiter when the LO starts, then the
quad's and the followers' (`doc/failures.md`, with three recorded attempts). Every first
iteration of the operating point still ends in gmin stepping (review finding DC-7,
`doc/design_review.rst`). The linear pair is rejected at two crossings outside CI, fast_hot at
3.0 V and ff with worst-case passives (section Crossings). Each of these stands in
`signoff/pending`.

### Crossings

`make crossings` runs the specification's crossings outside CI: slow_cold at 3.6 V, fast_hot
at 3.0 V, and each process against the opposite passives (ss with best-case resistors and
capacitors, ff with worst-case ones, at their own corner's supply and temperature), with the
blocks' shortest benches (startup, gm_sweep, tail_off, dc_levels) and upconvert and both
two-tone benches, and the drawn cells' own benches at both supplies.

| row | limit | slow_cold, 3.6 V | fast_hot, 3.0 V | ss, best-case passives | ff, worst-case passives |
|---|---|---|---|---|---|
| conversion gain, lower of both ranges | >= -1 dB | 4.22 dB | 3.93 dB | 4.35 dB | 3.81 dB |
| linear OIP3 (IM3 slopes) | >= +3 dBm | +4.43 dBm (3.23, 3.18) | rejected (3.34, 3.30) | +4.68 dBm (3.07, 3.06) | rejected (3.67, 3.45) |
| low-power OIP3 | >= -11 dBm | -6.13 dBm | -1.73 dBm | -4.93 dBm | -2.88 dBm |
| VCE, linear two-tone | 0.3 to 1.5 V | 0.43 to 1.30 V | 0.318 to 1.23 V (see below) | 0.39 to 1.33 V | 0.328 to 1.26 V (see below) |
| VCE, low-power two-tone | 0.3 to 1.5 V | 0.44 to 1.36 V | 0.43 to 1.23 V | 0.47 to 1.35 V | 0.34 to 1.435 V |
| bias start-up | <= 10 us | 0.38 us | 0.53 us | 0.46 us | 0.50 us |
| triplet transconductance | >= 90 mS | 136 mS | 164 mS | 161 mS | 138 mS |
| outer tail current, low-power | <= 1 % | 0.013 % | 0.014 % | 0.013 % | 0.014 % |
| LO swing at the quad bases | >= 0.25 V | 0.37 V | 0.32 V | 0.37 V | 0.32 V |
| simulator floor | <= -128 dBm | -114.9 dBm | -112.8 dBm | -112.2 dBm | -115.9 dBm |

The drawn cells' own rows, at slow_cold and fast_hot each at 3.0 and 3.6 V, gave a quad
conversion of -5.51 to -5.17 dB, a triplet gm droop of -2.91 to -1.09 dB and a tail ratio of
1.116, all met.

The figures come from `make crossings` on the netlists of commit 7bbfe93 (the tracked triplet
with shared resistors, extracted, and the sign-off options `klu rshunt=1e11 gmin=1e-10
gminfactor=2`), run with `CROSSING_JOBS=8` on an otherwise idle machine. The supply crossings
took 4 min 34 s and 3 min 35 s of wall time (13.4 and 10.6 min of CPU time), and the passives
crossings 3 min 52 s (21.7 min of CPU time). The drawn cells' runs came after them.

Two crossings fail. At fast_hot and 3.0 V and at ff with worst-case passives the linear pair is
rejected, with the IM3 slope above 3.3 on the lower side, so the bench prints neither OIP3 nor
gain nor VCE there. The VCE in those two cells was read from the same runs' raw files with
`python3 -m gadmix_measure.vce range twotone_lo.raw twotone_hi.raw --dir RUN`: 0.318 V at
fast_hot and 3.0 V, under the 0.35 V that review finding LS-1 asks (the earlier triplet gave
0.334 V), and 0.328 V at ff with worst-case passives. The earlier triplet read 3.12 and 3.08 at
fast_hot and 3.0 V, and was rejected at ff with worst-case passives from the other side (2.63
and 2.72). No run has isolated the cause of the rise yet. Both cases stand in `signoff/pending`
(`crossings`) until the triplet point or the tail law is mended and the fast_hot 3.0 V case is
kept as a row.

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
corner (3.15 to 3.23 extracted). The triplet's gm then has one broad maximum, with no ripple, both on the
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
outputs down to the triplet emitters between quad and triplet. A PTAT sink of 0.3 mA a side
lowers the quad bases in the linear range, where the outputs sit 0.9 V lower. `make dc-levels`
writes the operating points at the supply and temperature extremes in both ranges to
`doc/dc_levels.md`.

The LO buffer terminates the LO in 100 ohm, buffers it with emitter followers and limits it in
one CML pair of eight units a side. The limiter's 5.4 mA tail is a VBE over an rppd, taken from a
two-diode stack of its own and mirrored into the tail's gate diode, which runs at 2 mA so the
LO's charge pumping cannot move it. The tail therefore does not follow VCC, and the LO swing at
the quad bases, a tail current times an rppd load, stays near 0.34 V over supply, temperature
and the resistor corners. The LO bias sits a PTAT 0.2 V below VCC to keep the limiter above VCE
0.3 V when hot.

When the LO starts, the limiter's units lose about 0.6 mW a side, because the loads now take
the I^2 R that the balanced pair left in the devices. The units settle thermally with a 5 ns
time constant, which moves the LO's phase and amplitude through the FFT window and leaks every
output tone into its neighbouring bins, where the IM3 products are read. Eight units a side
quarter the temperature step of the first two-unit pair, and the supply-independent tail takes
away the extra step that 3.6 V used to bring. The PTAT bias cell has a delta-VBE core on cascoded sg13_hv mirrors
and a start-up that kicks both the gate and the cascode line.

## Model

`model/gadmix_model.va` is a Verilog-A model for OpenVAF: the triplet as three tanh pairs with
their tails, offsets and emitter resistance, the range pin turning the outer tails off, a
smooth tanh LO commutating the current, and a single-pole load. The command
`python3 -m gadmix_measure.model` takes every parameter from block runs at the corner being
simulated (tails, the triplet's DC transfer, the IF input, the LO drive and the load with the
quad), then runs the model through the two-tone benches' own source, load and measurement.
Three benches use it: `model` (also the extracted transistors' linear two-tone, for the
agreement row), `model_figures` (linear OIP3 and both ranges' P1dB, in CI) and `model_sweep`
(OIP3 against level and compression, `make model-sweeps`). The planted fault
`tests/faults/outer_reference_ratio.patch` sizes half of the bias cell's outer reference mirror
at 10 units in place of 20, and the model's linear P1dB row catches it at slow_cold (-8.7 dBm
against -7.6 dBm). The datasheet describes the model and its parameters at each corner.

## Layout

`layout/draw.py` draws the quad, the triplet and the tails from the kit's npn13G2 cell and
rppd PCell, reading the unit counts and sizes from the generated netlists, and writes
`build/gds/CELL.gds` (`make layout`). Every unit's substrate ring is contacted, and the rings
form the ground mesh. Each cell has a configuration of kind analog in `signoff/` with DRC, LVS,
capacitance extraction and one row on the cell alone, and `signoff/gadmix.toml` simulates the
extracted netlists in every mixer bench. `layout/rules.py` measures LU.b and the wide-line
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
| `make model-sweeps` | the model's OIP3 against input level and compression in both ranges at the three corners, CSV files and run times in `build/model_sweep/` |
| `make plots` | the datasheet's curves, `doc/*.png`, from a sign-off run (`SIGNOFF_RUN`, default `build/signoff/gadmix`) and the model sweeps |

The project needs the `signoff` command, ngspice 45, OpenVAF (`openvaf`), KLayout's Python
module, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with numpy, scipy and pytest, `make` and
`patch`; `make plots` also needs matplotlib. `signoff` is the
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

Wall time of one run at tt inside the `.ci/run` of commit 636d068, with up to eight runs
sharing eight cores and one ngspice thread each (KLU solver), taken from the run folders' file
times:

| bench | time |
|---|---|
| twotone_linear, twotone_lowpower (two 12 ns levels each, 1 ps step) | 309 s, 255 s |
| model (block runs, model two-tone and the transistors' linear two-tone) | 316 s |
| upconvert (two 12 ns runs, 1 ps step) | 267 s |
| range_step (two 60 ns and two 300 ns runs, 100 ps step) | 86 s |
| lo_leakage, one mismatch sample (two 3 ns runs, 2 ps step) | 35 s (40.5 s the mean of all 60) |
| supply (5 ps step) | 36 s |
| model_figures (block runs, model two-tone and both compression sweeps) | 39 s |
| gm_sweep (four sweeps), triplet_skew, startup, tail_off | 23 s, 15 s, 6 s, 2 s |

The whole `.ci/run` (packages, layout, rule script, pytest, the mixer at three corners with
60 leakage samples, the model benches and both planted circuit faults, and the three drawn
cells with the planted layout fault) took 17 min 53 s of wall time and 110.7 min of CPU time
(user 110.0 min, sys 0.7 min) on this 8-core machine, with an empty HOME and nothing else
running; the gadmix specification rows took 924 s of it and the two circuit faults 56 s. A
2-core machine would need about 56 minutes. The CI of commit b3d9ddd took 205.3 CPU minutes on
the same machine. Two changes halved the mixer runs (`doc/failures.md`): the 12 ns runs take a
1 ps step limit instead of 0.5 ps, and every two triplet units share one rppd, which halves the
triplet's resistors and emitter nodes in the extracted netlist.

The range-step, leakage and supply runs were shortened earlier from 10 ps, 1 ps and 1 ps steps
at reltol 1e-4: each bench's comment gives the comparison runs behind its step.
`make model-sweeps` was not run on the new limiter or the tracked triplet; on commit 55e7af5
it took 1 min 45 s of wall time. `make` in a fresh clone of commit 1dc7660 with an empty HOME
drew the three cells, ran both typical two-tone benches side by side and printed their table in
5 min 5 s of wall time.
