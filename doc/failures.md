# Design failures

Each entry is a failure met while designing, with its cause and the fix that went in.

## Two-tone runs took hours with the default solver
A first two-tone run at tt had not finished one 12 ns level after 14 minutes. `rusage` on a
0.3 ns slice showed 40 ms per matrix factorisation, 85 % of the run time, because hundreds of
unit instances hang on a few shared nodes. With `.option klu` the same slice ran in 2.8 s
instead of 144 s, so every bench now runs with KLU (`[spice] options` in the sign-off
configuration). KLU breaks `.noise`, which no bench uses.

## IM3 slope outside the window at the plan's starting point
Two-tone sweeps of the triplet alone (ideal PTAT references, collectors held at their DC level,
tones at -35 and -25 dBm) gave slopes of 3.24 to 3.29 at tt for A = 16 with a 6-unit small
outer device, and 3.8 to 3.9 at slow_cold for A = 20 and A = 24 with 6 units. The small device's
emitter resistance falls with temperature and moves the curve towards a cubic null when cold.
With a 4-unit small device the slope stays between 2.93 and 3.11 at the three corners for A
from 16 to 28, at the cost of 3 to 4 dB of IIP3. A 5-unit small device with A = 28 sits
between the two (2.88 to 3.26, IIP3 no lower than -2.9 dBm at slow_cold) and was taken.

## Cutting the outer references upset every bias output
Opening the IOA and IOB paths lets those mirror outputs rise to VCC, which pulls the shared PMOS
gate and cascode lines. ICEN dropped 30 % on the cut and rose 44 % on the reconnect, and took
about 300 ns to return within 1 %. The range control therefore steers the main outer current to
ground in the low-power range instead of opening it, and ICEN then recovers within about 1 ns.

## Bias cell stayed dead with a gate-line start-up alone
The first start-up pulled only the PMOS gate line. The PMOS cascodes stayed off, so no current
reached the core and the cell stayed in its zero-current state. The start-up now also pulls the
cascode bias line, and both ramps start at every corner.

## LO drive short of target at the planned limiter current
With a 4 mA limiter tail the LO at the quad bases reached only 0.31 to 0.34 V peak at
slow_cold, against 0.4 V. The tail went to 5.5 mA at tt, the limiter got a tail capacitor (the
pair then conducts in pulses near the LO peaks) and a bypassed common-mode load, and the quad
bases a 4.7 kohm pull-up so the limiter collectors can sit lower. The LO buffer draws 8.1 mA at
tt instead of the planned 6 mA, and its collectors sit near VCC - 0.8 V instead of VCC - 0.5 V.

## A static LO source that was not static
The first range-step run printed an output tone of -235 dBm in the steady linear run, and the
bench's floor check failed it. The LO source had its static value as a `dc` value only, which
ngspice uses for the operating point and then drops in the transient, so the quad sat balanced.
The static value now goes in the sine's offset as well.

## Gain drift after the LO starts
The upconvert bench's floor bins read -95 dBm, against a target of -128 dBm, and the low-level
IM3 sat within a few dB of it, which pulled the IM3 slope down to 2.43 and rejected the pair.
The 14 GHz amplitude fell by 0.16 % over the 10 ns window. Averaged node voltages showed the
cause: the limiter tail's drain carries the LO at twice its frequency and pumped VBN through
the gate-drain capacitance, and VBN, a 50 uA diode line loaded by large gates, drifted with a
time constant of about 10 ns and moved every sink on it (IF bias level, quad-base level
shifters). Self-heating was ruled out as the main cause by a run with it switched off. The
limiter tail now has its own 0.5 mA reference and the level-shifter sinks are cascoded from the
IF bias level, which took the floor to -104.7 dBm. What is left (0.05 % over the window) is the
slow settling of the quad-base bias and self-heating, and the row stays open.

## LO leakage at the limit with 16 centre units
With 16 units a side in the centre pair the worst of 20 mismatch samples gave -31.8 dBm at tt
in the linear range, over the -32 dBm limit before the hot corner adds its share. Going to 48
bare units brought it to -33.8 dBm but took the triplet's IIP3 from -1.8 to -7.7 dBm at tt,
because the 16-unit pair's own emitter resistance (1.8 ohm a side) was part of its
equiripple balance. Each of the 48 units now carries its own 87.5 ohm rppd, which restores the
degeneration while keeping the threefold area.

## LO leakage from the outer tails
After the centre pair was enlarged, one mismatch sample of 20 still leaked -29.4 dBm in the
linear range and only -37 dBm in the low-power range. The outer pairs are cross-wired, so each
outer tail sends about 93 % of its current to one collector, and any difference between the two
outer tails is an output offset current. Each tail had its own one-unit reference and its own
bias output, whose mismatch gave about 1.4 % between the tails. Both outer tails now hang from
one shared two-cell reference fed by the sum of both bias outputs, which leaves only the spread
of the 14-cell tails. The worst of 20 samples went to -39.4 dBm (linear) and -40.1 dBm
(low-power) at tt. Enlarging the level-shifter sinks sixteenfold, tried first, changed nothing.

## Outer tail cells above 1.5 V in the low-power range
At fast_hot with a 10 % keep-alive the outer tail cells reached a VCE of 1.61 V in the
low-power two-tone run. At 54 uA a cell their emitter resistors drop almost nothing, and the
outer pairs' low current lifts their emitters, so the tail collectors ride high. The keep-alive
went to 30 % (the main outer current down to 0.36 mA a side so the linear tails are unchanged),
which took the peak to 1.52 V, and the IF bias went from VCC - 1.45 V to VCC - 1.5 V, which
takes another 60 mV off the operating point. The low-power supply current rose from 17.6 to
20.4 mA at tt.

## No operating point at fast_hot with a static LO
The range-step bench at fast_hot stopped in every run with 'Transient op failed, timestep too
small'. Its static LO steered the quad hard at time zero, and KLU found no operating point
(gmin and source stepping both failed), while the default solver did. The static LO now ramps
up over the first nanosecond from a zero operating point, the same point the other benches
start from, and the bench settles in 2.4 ns at fast_hot. Six of 20 LO-leakage mismatch samples
at fast_hot still failed to find an operating point then (see KLU's lost operating points).

## Lost low-power operating point in one mismatch sample
In the CI run, tt sample 3 of the LO-leakage bench stopped at its low-power operating point
(gmin and source stepping failed under KLU), while the same netlist in the linear range and the
same low-power point run as a bare operating point converged. With `rshunt=1e12` (1 Tohm from
every node to ground) or `gmin=1e-11` the low-power transient starts; rshunt went into the
sign-off options.

## Layout: via arrays off the 5 nm grid
The first quad had 1440 via2_drw_Offgrid errors. The via arrays were centred on their landing
pads with integer halves, which put some vias on odd nanometres. Array corners are now snapped
to the 5 nm grid before the vias are placed.

## Layout: two vias side by side on a 0.3 um resistor head
The centre pair's rppd lie across the unit pitch, so their heads are upright bars 0.3 um wide,
and the ground drops in the tails land on the 0.5 um ring strap. Two vias side by side there
broke V1.c, V2.c and the metal endcap rules (V1.c1, M2.c1, M3.c1). Stacks on a narrow bar now
put their two vias one above the other.

## Layout: one quad base with twice the ground load of the other
In the first quad every row gave QBN the upper base track and QBP the lower one, which runs
closer to the substrate ring. The extraction gave 30 fF from QBP to ground against 15 fF for
QBN, an imbalance that the LO sees directly. The two base nets now swap tracks from row to row,
which gave 16 and 19 fF, and the coupling between them fell from 36 to 20 fF.

## Layout: extracted emitter nodes lost their schematic names
The triplet and tails units each have their own node between emitter and rppd (c1_1, a1 and so
on), and the VCE probes in benches/npn_nodes.inc save those nodes by their schematic names. Magic
named them emitter, emitter_, emitter__ and so on, so none of the 143 probes would have been
found once the cells were extracted. The layout script now labels each of these nodes in the top
cell with its schematic name, and the extracted netlists carry the names the probes expect.

## Layout: wide-line rule check that found nothing
The first version of layout/rules.py passed a test layout with two 12 um wide Metal2 lines 0.5 um
apart. It checked the space between the metal and its own wide part with KLayout's shielded
separation check, in which the coincident edges of a shape and its wide copy shield each other.
The check now runs unshielded, and the test case stays in tests/test_layout_rules.py. Note that
the kit's KLayout deck builds M2.f the same way and also passes that pair, while it reports the
same gap beside a narrow line, so the project's own script is the only check of two wide lines.

## Quad bases that a static LO could not steer
A first version of the low-power level shifter fed the quad bases only through cmim from the
limiter, with their DC level from a divider between VCC and a 3 VBE node. The range-step bench
then read -87 dBm at 1 GHz in the steady linear run and failed its -80 dBm floor, because a
static LO no longer reached the quad (the case of the plan's review, DR-3). A resistor from each
limiter collector now carries a quarter of the divider's conductance, which gives the static
limiter swing enough weight to steer the quad.

## Gain drift after the LO starts, electrical part
Lowering the quad-base source from 1.7 kohm on 1.9 pF to 0.6 kohm on 1.3 pF left the
upconvert floor at -107.6 dBm at tt, so the level shifter was not the cause. Scratch runs of the
linear upconvert deck (schematic, tt) with per-nanosecond averages of the bias nodes and of the
14 GHz tone's amplitude and phase found it instead. The limiter tail's drain carries the LO at
twice its frequency and pumps charge into the tail gate through the gate-drain capacitance.
The 0.5 mA gate diode let the gate settle 0.8 mV over about a nanosecond, which moved the LO
drive and the 14 GHz amplitude by 160 ppm between 2 and 3 ns. With self-heating switched off in
every npn13G2, the floor was -120.9 dBm. Holding the gate with an ideal source took it to
-150.5 dBm, and so did cascoding the tail (-143.9 dBm) or running the gate diode at 2 mA
(-142.8 dBm). A six-fold larger gate capacitor made it worse, because the pumped shift is set by
the diode's impedance, not by the capacitor. The diode now runs at 2 mA.

## Gain drift after the LO starts, self-heating part
With the electrical drift gone, self-heating still leaves the floor at -109.0 dBm at tt
(schematic), against -142.8 dBm with self-heating off in the same netlist. The 14 GHz tone's
phase drifts by 490 urad between the 2 to 3 ns window and the end of the run, with the units'
5 ns thermal time constant. Two stages change their dissipation when the LO starts. The
limiter hands about 0.6 mW a side to its loads once it switches (the I^2 R that the balanced
pair left in its devices), and the quad's common emitters ride the LO peaks, which lowers the
quad's VCE by about 0.1 V. Switching self-heating off in the LO buffer alone gave -116.2 dBm,
in the quad alone -107.3 dBm. Four limiter units a side instead of two halve the limiter's
temperature step and gave -112.7 dBm. With the drawn cells' extraction the tt floor reads
-115.3 dBm. The row stays open, with these three attempts recorded in the pending list.

## Limiter below 0.3 V when hot
With four limiter units a side the current peaks no longer reach high injection, and the
limiter's on side fell to VCE 0.267 V at fast_hot in the linear two-tone run. The LO bias now
sits a PTAT 0.2 V below VCC (2 kohm from VCC carrying 100 uA), which lowers the limiter emitters
most when hot, where their VBE is smallest.

## Off outer tails that floated
With the outer tails cut to zero current in the low-power range, their collectors floated on
pA leakage just under the IF bias. An independent review of the scheme showed that a cold
power-up in the low-power range left them above VCE 1.5 V for tens of microseconds, and that
the operating point itself moved by 0.9 V with the simulator's leakage options. A first fix
joined the tail bases to the reference and let a 3 uA trickle hold each outer tail at 0.3 %,
but the reference diode at a few uA is a slow node, and the low-power floor of the upconvert
bench rose from -124 to -100 dBm at tt. The tails are now cut on a grounded base line again,
and a long sg13_hv sink from VBN takes about 1 uA out of each outer tail node in both ranges
(0.014 % of the linear tail current), which pins the off tails' collectors about a VBE under
the IF bias.

## KLU's lost operating points
The full mixer at ff, 3.0 V, 85 C found no linear-range operating point under KLU (gmin and
source stepping failed, singular matrix at a tail emitter), while the default solver found it,
and in the first full run two of the 60 leakage samples (tt sample 19, fast_hot sample 8) lost
their low-power operating point. `gmin=1e-9` brought those back and lost tt sample 13 instead.
Operating points of all 60 samples in both ranges were then run with three option sets:
`rshunt=1e11 gmin=1e-9` converged in all 120, `rshunt=1e11 gmin=1e-10` and
`rshunt=1e12 gmin=1e-9` each lost one. The first is in the sign-off options. At 1 V it adds
1 nA across each junction and 10 pA from each node to ground.

## A mismatch sample's operating point lost with the new limiter
With eight limiter units a side and the new tail reference, fast_hot sample 1 of the LO-leakage
bench found no linear-range operating point under the sign-off options (`klu rshunt=1e11
gmin=1e-9`): gmin and source stepping both failed, on nodes of the tails and the IF
termination. We ran the operating points of all 20 samples at the three corners in both ranges
(120 in all, scratch copies of the bench's decks with only the seed changed) under four option
sets. `gmin=1e-10`, `rshunt=1e10` and `gmin=1e-8` each converged in all 120, `rshunt=1e12`
lost tt sample 13 in the low-power range. The sign-off options are now `klu rshunt=1e11
gmin=1e-10`, the weakest of the three that held.

## Operating points lost again after the triplet's resistors were shared
With two triplet units on each rppd, the 60 leakage samples are drawn afresh, and 4 of them lost
an operating point (6 of 120, at tt, slow_cold and fast_hot) under the options that had held
every sample before. Each failed the same way: dynamic and true gmin stepping, source stepping
and ngspice's transient start all gave up, with a NaN on a quad unit's thermal node. Operating
points alone of all 120 (scratch decks from the failed sign-off run) showed that no value of
gmin (1e-9 to 1e-12) or rshunt (1e10 to 1e12) held all of them, each losing three to eight,
and that ngspice's transient start with finer steps did not help. Gmin stepping in factors of
2 instead of 10 (`gminfactor=2`) held all 120, and so it did at gmin 1e-9 and 1e-11 and at
rshunt 1e10. The triplet's own configuration ran under KLU alone, and its DC sweep with ideal
tail sinks lost its operating point near +0.25 V at tt on the redrawn cell, where one side of an
outer pair is cut off. It now takes the mixer's options, and its droop figures are as before
(-1.75, -2.91 and -1.09 dB).

## IM3 sides read from phase-rotated runs
The upper IM3 of the first cut lay 5 dB under the lower at tt, and at fast_hot the linear pair
was rejected. We separated each IM3 bin from the fundamentals' leakage by running every level
three times with the 1.10 GHz tone's phase at 0, 120 and 240 degrees (SIN's sixth argument) and
summing the complex bins. Those runs put the sides 10 dB apart at fast_hot (lower -98.0 dBm,
slope 2.29), and the gap closed when self-heating was switched off in the triplet, so we took it
for an electrothermal IM3 of the triplet units. That diagnosis was wrong, and so were the three
fixes tried against it (Nx = 4 triplet units, a quad-base tilt, a lifted IF bias). A SIN with a
phase holds amplitude x sin(phase) before it starts, so the 120 and 240 degree runs solved their
operating point with 0.87 of the tone's peak across the IF input. Their devices started at other
temperatures, which then decayed through the window with the units' 4.9 ns thermal time
constant, and the sum split the sides where the circuit does not.

The tone is now turned by a delay instead, `sin(0 {vs2} 1.1g {td})` with td = (1 - phase/360)
periods of 1.1 GHz, so the tone is zero until td and every run starts from the same operating
point (the rotated runs' operating points equal the plain run's in every node). `make rotated`
runs it in both ranges. On the drawn netlists at tt (`make rotated CORNER=tt` at commit 88e9580,
extracted) the rotated linear IM3 is -102.18 and -102.13 dBm at -35 dBm tones against -101.94
and -101.90 dBm in the plain run, and the slopes 3.06 and 3.05 against 2.98 and 2.99. The sides
agree within 0.05 dB, and the difference between plain and rotated is the fundamentals' leakage.

## Leakage of the fundamentals after the LO starts, by block
With the IM3 sides read correctly, the linear pair at fast_hot was rejected (plain slopes 2.59
and 2.67) by the fundamentals' leakage into the IM3 bins, not by IM3. We switched self-heating
off block by block (`selft=0` on the block's npn13G2 lines in a copy of the upconvert run
folder) and read the 14.0 GHz tone's leakage into the 13.9 and 14.2 GHz bins. The table comes
from `make self-heating` on the drawn netlists of commit f4499d7 (extracted), every run starting
from the same operating point.

| self-heating off in | fast_hot linear | fast_hot low-power | tt linear | tt low-power |
|---|---|---|---|---|
| nothing (as drawn) | -108.4 dBm | -115.9 dBm | -115.5 dBm | -123.9 dBm |
| every npn13G2 | -134.6 dBm | -131.2 dBm | -132.0 dBm | -127.0 dBm |
| emitter followers (2) | -105.1 dBm | -110.7 dBm | -111.6 dBm | -118.4 dBm |
| limiter (8) | -118.2 dBm | -122.3 dBm | -124.6 dBm | -124.5 dBm |
| quad (40) | -110.2 dBm | -117.2 dBm | -117.3 dBm | -125.5 dBm |
| triplet (414) | -108.7 dBm | -118.3 dBm | -116.1 dBm | -123.1 dBm |
| tails (53) | -108.4 dBm | -115.9 dBm | -115.5 dBm | -123.9 dBm |
| 3 VBE diodes (3) | -108.4 dBm | -115.9 dBm | -115.5 dBm | -123.9 dBm |
| bias cell (11) | -108.3 dBm | -115.9 dBm | -115.3 dBm | -123.9 dBm |

Each figure is the worse of the two bins. On the linear two-tone bench at fast_hot (`python3
doc/self_heating.py --corner fast_hot --bench twotone_linear`, same netlists) the as-drawn pair
is rejected (slopes 2.59 and 2.67), while with the eight limiter units alone cool it gives
slopes of 2.90 and 2.91 and +10.87 dBm, and with every npn13G2 cool 3.01 and 2.99 and
+11.09 dBm. The limiter dominates, the quad comes next, and the
followers' own step works against the limiter's, so cooling them alone makes it worse. When the
limiter starts switching, its loads take the I^2 R that the balanced pair left in its units,
about 0.6 mW a side, and the units' 4.9 ns thermal settling moves the LO's phase by about
600 urad a kelvin and its amplitude by about 350 ppm a kelvin (a scratch run of the LO buffer
and quad with the triplet replaced by ideal currents, limiter units at +2 K).

Three changes were tried on the limiter, each read on the whole mixer at fast_hot (linear
range, the 13.9 GHz bin, scratch copies of the upconvert run folder):

1. A tail that does not follow VCC, a VBE over an rppd with the IF bias as its base: -108.5 dBm,
   no better, because the IF bias follows the triplet's base current after the LO starts and
   moved the tail gate by 0.5 mV. With that base held by an ideal source it gave -113.9 dBm.
2. The same tail with a two-diode stack of its own as the base: -112.4 dBm.
3. Then eight units a side instead of four: -114.6 dBm. This is the limiter now. The LO swing at
   the quad bases is 0.341, 0.346 and 0.350 V at slow_cold, tt and fast_hot, where it was 0.29,
   0.36 and 0.43 V.

Variants of the third that changed the bin by under 0.5 dB: twelve units a side (-115.0 dBm),
no tail capacitor (-114.0 dBm), followers at 2 mA (-115.1 dBm), 160 ohm loads with 20 % less
tail current (-114.8 dBm), and a smaller quad-base coupling capacitor (-112.1 dBm with four
units). On the new limiter, self-heating off in the limiter alone gives -120.4 dBm, in the quad
alone -116.2 dBm and in both -122.6 dBm, so what is left is shared by the limiter, the quad and
the followers. At the upper test level the IF's own start counts too: with one tone at -25 dBm
the bin reads -101.4 dBm, and -103.3, -104.4 and -104.8 dBm with the limiter, the quad or the
triplet cool. The floor row stays open with these attempts.

## Model: load transimpedance half its value
The first load fit put each output's load at 11 ohm, and then at 22 ohm. Two causes. The AC run
drove the quad bases from the LO buffer with a static LO, but the quad-base divider passes only
a quarter of the limiter's DC swing, so the quad was not steered and the test current split
between the outputs. The test current was also 0.5 A a side, which halves the differential
transimpedance against the 1 A that the fit assumed. The load run now holds the quad bases a
full LO swing apart around the buffer's own level, and drives 1 A into one emitter and out of
the other. The load comes out at 78 ohm with a 17 GHz pole at tt.

## Model: IM3 5 dB high and its slope out of window
With the two-tone benches' reltol of 1e-5, the model's IM3 at -35 dBm came out at -96.9 dBm
(-97.9 dBm after the weighted fit below) against -101.9 dBm on the transistors, and its slopes
at 2.65 and 2.58, so the pair was rejected. The model's pair-state nodes carry the IM3 some 70 dB under the fundamental, and that
tolerance leaves it in the numerical noise. A numerical two-tone of the same fitted pair
equations in Python gave -72.9 dBc, where ngspice gave -69.5 dBc. The model decks run at reltol 1e-7,
abstol 1e-15 and vntol 1e-9, which gives -101.3 dBm and slopes of 2.96 at tt. Below about
-130 dBm the model's IM3 still meets a floor, so the model sweeps start at -40 dBm (linear) and
-45 dBm (low-power).

## Model: fit to the whole DC sweep misses the curvature at zero
A least-squares fit to the collector current over +-400 mV leaves 0.02 % rms, but its cubic
coefficient near zero was 25 % larger than the sweep's (-0.74 against -0.59 A/V^3 at tt), which
puts IM3 about 2 dB high. The fit now refines the whole-sweep result with the transconductance
within +-100 mV weighted ten times, which brings the cubic coefficient within 5 %.

## Outer skew that did not follow the bias
The outer pairs' skew was the five small units' own emitter resistance. The kit gives it as
28.5 ohm for an Nx = 1 npn13G2 at 27 C, times 0.73 to 1.27 over the HBT corners and
(T/300 K)^-0.42, while the tails are VT ln 8 over an rppd. Fitted to isothermal DC sweeps of the
triplet with the real bias and tails (scratch runs of the schematic), the outer pairs' R_E I / V_T
was 1.04 at tt, 1.21 at slow_cold and 0.89 at fast_hot, so the IM3 slope swung from 3.15 at
slow_cold to 2.86 at fast_hot (extracted) and the point could not move closer to the cubic null
at any corner. Every outer unit now sits over its own rppd, which carries most of its emitter
resistance, and the fitted R_E I / V_T of every pair stays within 12 % of tt (`triplet_skew`).

## Linear OIP3 at slow_cold short of +5 dBm, three attempts
With the skew tracking, every corner sits at nearly the same IM3 slope, and at a given slope
the triplet's intercept current follows its tail current. The PTAT tails are 29 % lower at
slow_cold than at tt, so slow_cold stays about 3 dB under tt whatever the shape. What is left to
choose is the intercept at a given slope. Isothermal DC sweeps with a numerical two-tone through
the curve (scratch runs, schematic) ranked the shapes, taking the worse of both levels as the
benches do. A first ranking took the lower level alone and favoured points near a cubic null.
Each attempt below was then run as `twotone_linear` at the three corners on a scratch copy of
commit 0be63fa with only the triplet changed (schematic netlists, no wire loads):

| attempt | outer pairs, outer rppd, centre rppd | tt | slow_cold | fast_hot | units, no dummies |
|---|---|---|---|---|---|
| 1 | 144:12, 80 ohm, 160 ohm | +7.36 dBm (3.16, 3.11) | +4.37 dBm (3.20, 3.18) | +9.74 dBm (3.12, 3.04) | 408 |
| 2 | 160:16, 100 ohm, 160 ohm | +7.38 dBm (3.11, 3.07) | +4.58 dBm (3.15, 3.12) | +9.57 dBm (3.09, 3.02) | 448 |
| 3 | 224:8, 20 ohm, 87.5 ohm | +8.09 dBm (3.07, 2.99) | +5.18 dBm (3.15, 3.10) | +9.93 dBm (3.03, 2.92) | 560 |

The IM3 slopes follow each figure in parentheses. The large area ratio of attempt 3 gives about
0.8 dB more intercept at the same slope, and it meets +5 dBm. It costs a large triplet: the
linear two-tone at tt took 1005 s of CPU against 632 s for the landed triplet of commit 0be63fa
(both runs side by side on this machine), which would take the whole CI to about 180 CPU
minutes against its 150. Its 20 ohm rppd also carry only 41 % of each outer unit's emitter
resistance.

A first landing took attempt 2's per-side resistances at A = 11 (132:12 over 72 ohm), because
A = 10 missed the triplet's gm droop row at slow_cold (-3.04 dB against -3 dB). On the
extracted netlists (`.ci/run` of commit a94f27f) it gave +7.37, +4.10 and +9.70 dBm at tt,
slow_cold and fast_hot, with the lower IM3 slope at slow_cold at 3.21, and its CI took
308 CPU minutes. One leakage sample of that netlist took 1.45 times the CPU time of the earlier
triplet's, side by side. The cost came from the 264 new rppd and their emitter nodes, which
also carried 5,453 coupling capacitors in the extraction against 1,566. The landed point keeps
the curve with fewer units: 88:8 over 33 ohm (the kit's shortest rppd, 54 % of each unit's
emitter resistance at 27 C). Its figures are in the README.

## CI over its CPU aim with the tracked triplet
`.ci/run` of commit b3d9ddd took 205 CPU minutes against an aim of 150. Nearly all of it was
the mixer's transients, taken from the run folders' file times: 92 CPU minutes for the nine
12 ns two-tone and upconvert runs, 34 for the `model` bench (its own copy of the transistors'
linear two-tone), 52 for the 60 leakage samples. Two changes, each checked on its own:

- The 12 ns runs take a 1 ps step limit instead of 0.5 ps. At 0.5 ps every step sat at the
  limit. At 1 ps about one step in ten is cut back by the truncation-error control, and a run
  takes 0.6 of the time. OIP3, gain and IM3 slopes moved by under 0.01 dB and the upconvert
  floor by under 0.5 dB (lower) at the three corners in both ranges (`signoff sim` of both
  two-tone benches and upconvert on a scratch copy of b3d9ddd). At 2 ps the first level took
  0.9 of the 1 ps time, so the step stays at 1 ps.
- Scratch runs of the linear two-tone on the extracted netlist at tt, cut down one way at a
  time, showed where the time goes: with every rppd (the kit's Verilog-A resistor) replaced by
  a plain resistor a run took 27 % less time, and with every extracted capacitor removed 20 %
  less. The triplet held 288 of the core's 356 rppd and 4,080 of its 4,669 capacitors. Two
  neighbouring units of one side now share an rppd of half the value, which leaves the
  degeneration as it was and halves the triplet's resistors and emitter nodes. Its extraction
  holds 144 rppd and 1,896 capacitors. The extracted netlist of b3d9ddd with its units merged
  the same way by a scratch script ran 0.81 of the time and gave the same 12 ns figures
  (+7.916 dBm, slopes 3.210 and 3.195, tt). The pitch grew from 5.8 to 6.7 um so that a 12 um
  rppd fits under each two units, and the triplet is 216.2 by 215.0 um with 0.78 pF on CP.

With both, `.ci/run` of commit 636d068 took 110.7 CPU minutes (17 min 53 s on eight cores).

The behavioural check of the two-tone measurement failed at the 1 ps step: its outputs sit at
0 V, where the 1 uV vntol, not reltol, bounds Newton's error, and its IM3 at -35 dBm read 3 dB
high. Its deck now sets vntol=1e-9. In the mixer's decks the same setting changed the iteration
count by about 1 %, so their Newton error sits far inside it.

## CI over its CPU aim with the model's 1 GHz block runs
The model's new block runs (the triplet alone at 1 GHz, the core with tones injected at the
quad's emitters, the IF admittance at 17 DC inputs in each range) take about 290 s a corner.
`.ci/run` of commit 2009542 took 186.1 CPU minutes, because two benches made them at every
corner (`model` for the agreement row, `model_figures` for the model's own rows) and the planted
bias fault ran `model_figures` again at all three corners. Now one bench, `model`, gives every
model row, and the planted fault is caught by the outer pair's skew row, whose bench takes a
minute a corner; the model's linear pair is still rejected under the fault. `.ci/run` of commit
c958b40 took 145.7 CPU minutes and gave the same figures. Both runs hold the fast_hot 3.0 V
two-tone row.

## Linear pair rejected at the fast_hot 3.0 V crossing
`make crossings` on the tracked triplet (netlists of commit 7bbfe93) rejected the linear pair at
fast_hot and 3.0 V (IM3 slopes 3.34 and 3.30) and at ff with worst-case passives (3.67 and
3.45), with the linear VCE at 0.318 and 0.328 V. The lowest VCE belonged to the quad, at the
-25 dBm tones, while the triplet kept 0.67 V. Three runs of `twotone_linear` at fast_hot and
3.0 V, each from that crossing's netlists, isolated the cause:

| run | IM3 slopes | OIP3 |
|---|---|---|
| as drawn | 3.34, 3.30 | rejected |
| self-heating off in every npn13G2 | 3.32, 3.30 | rejected |
| 1.10 GHz tone rotated by delay (IM3 apart from the fundamentals' leakage) | 3.32, 3.32 | +6.96 dBm |
| quad bases 55 mV lower (eight linear-range sink units, not six) | 3.26, 3.22 | +9.65 dBm |

Neither the thermal drift nor the leakage into the IM3 bins moved the slope; the quad's
headroom did. At the higher level the IM3 fell by 5 dB once the quad kept 0.38 V. The eight
sinks are in the LO buffer. The limiter's tail reference became the device with the least VCE
(0.363 V at slow_cold, 0.369 V at fast_hot and 3.0 V), since the 3 VBE node under its cascode
carries less of the dividers' current.

## LO leakage power mean over -44 dBm at fast_hot
The LO leakage of one mismatch sample is a DC offset current that the quad commutes, so its
phase is fixed and its power follows a chi-square law of one degree of freedom. The worst of 20
samples then lies 5.5 to 8.2 dB over their power mean in the runs so far. With a mean of
-40.3 dBm (fast_hot, linear) about one redraw of the 20 samples in six crosses -32 dBm; with
-44 dBm about one in 700. At fast_hot the low-power mean is -43.3 dBm.
We split it by leaving mismatch on in one cell at a time (`mm_ok=0` on every other device,
20 fixed-seed samples at fast_hot, extracted, scratch runs of the netlists of commit 8806c68):

| mismatch only in | linear, power mean | low-power, power mean |
|---|---|---|
| every cell | -40.3 dBm | -43.3 dBm |
| triplet | -43.4 dBm | -46.0 dBm |
| tails | -48.1 dBm | -69.7 dBm |
| quad | -49.0 dBm | -58.2 dBm |
| LO buffer | -58.7 dBm | -69.5 dBm |
| bias cell and range control (4 samples) | -58.8 dBm | -69.7 dBm |
| loads and IF termination (4 samples) | -58.9 dBm | -69.9 dBm |

With no mismatch at all the leakage is about -58.7 dBm, so every part that matters is random.
The centre pair is the triplet's whole share in the low-power range and about half of it in the
linear range. The kit draws each npn13G2's area factor alone, whatever its Nx, so an offset
falls only as the square root of the instance count. A centre pair of 96 units a side (174 ohm
shared rppd, the same R_E I / V_T) was drawn and run: DRC and LVS passed, but the collector
capacitance rose from 804 to 1060 fF and the linear gain fell by 0.20, 0.25 and 0.18 dB at tt,
slow_cold and fast_hot (low-power 0.28, 0.36 and 0.22 dB), and every mixer two-tone took 20 to
47 % more CPU time. It was not kept, because the fix must not cost gain. Reaching -44 dBm at
fast_hot in the linear range would take about 2.3 times less offset power across the triplet,
the tails and the quad together, which by instance count alone is more than doubling all three.

## Limiter tail reference under 0.3 V with slow transistors hot at 3.0 V
The linear two-tone at slow_cold's process and passives, 3.0 V and 85 C gave a lowest VCE of
0.276 V against the 0.3 V limit (`signoff sim` of `twotone_linear`, extracted, netlists of
commit 252a762), while the VCE rows held at the three corners and at the crossings of `make
crossings`. It was the limiter's tail reference, a DC device at 0.286 V in the operating point,
which `make dc-levels` had printed with no limit applied. The reference sits under an sg13_hv
cascode whose gate is the 3 VBE node, so its VCE is two VBE less the cascode's VGS (2.052 -
1.060 - 0.706 V there). From -40 to 85 C the two VBE lose 0.17 V and the VGS only 0.08 V, the
slow NMOS has the largest VGS, and at 3.0 V the 3 VBE node carries the least current. None of
the three corners puts these together.

A wider cascode runs nearer threshold. Operating points of the whole mixer with the cascode's
geometry changed (scratch deck on the same netlists, linear range):

| cascode | reference VCE, slow_cold process, 3.0 V, 85 C | the same, fast_hot process, 3.6 V, -40 C |
|---|---|---|
| 100 um, L 0.5 um | 0.286 V | 0.619 V |
| 400 um, L 0.5 um | 0.388 V | 0.711 V |
| 800 um, L 0.5 um | 0.424 V | 0.742 V |
| 400 um, L 0.45 um (landed) | 0.411 V | 0.751 V |

The landed cascode is 400 um at the thick-oxide minimum length. The reference current moved by
0.07 %. The two-tone at the crossing now gives 0.403 V, still in the reference, with OIP3
+6.85 dBm against +6.84 dBm before, and the case is the CI row `vce_min_linear_slow_hot`.

## Layout: return tracks that doubled the collector capacitance
The first redraw sized each row's return track so that the drop along it stayed under a tenth
of the unit's rppd drop. Rows of 32 units then needed 20 to 22 um of Metal3, and with 232 units
an outer pair the outer tracks reached 23 um. Every track runs under the Metal4 collector
lines, so CP carried 2.4 pF of wiring against 0.76 pF before. The tracks are now sized against
the unit's whole degeneration, its rppd and its own emitter resistance, on rows of about 24
units: 7.6 um on the outer rows and 2.5 um on the centre rows, and CP carries 0.77 pF (8.7 and
2.9 um, and 0.78 pF, at the wider pitch that shared resistors took later).

## Layout: straps fed from one end
With the end straps of the outer blocks fed from below, the drop from the first row to the last
was 4.9 mV, twice the unit's degeneration drop. Each net's Metal5 feeder now joins its straps at
the middle of its rows, which leaves 0.19 mV from the feed to the farthest row.

## Layout: TopMetal1 vias at the ends of the collector risers
KLayout's DRC flagged TV1.d at the ends of the TopMetal1 lines that take CP and CN to the top
edge: the lines ended flush with the last bus, so the via was not enclosed. They now run 0.5 um
past the end buses.

## Layout: GDS records over 32 kB
At the largest unit counts the merged shapes passed 32 kB a record, which KLayout warned about
when reading the file back. The script now splits polygons at 4000 points.
