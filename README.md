# gadmix

gadmix is a Ku-band up-conversion mixer IP on IHP SG13G2 for the transmit path of a
satellite-terminal radio. It moves a differential IF near 1 GHz to about 14 GHz with a 13 GHz
LO. It is a double-balanced Gilbert cell whose IF transconductor is a multi-tanh triplet: a
centre pair of equal emitters and two outer pairs with an emitter-area ratio of 28, offset by
±VT ln 28 so that their transconductance curves add up to a wider, flatter one. A range pin
selects between the linear range, in which all three pairs run, and the low-power range, in
which the outer tails drop to a keep-alive current of 30 % and only the centre pair carries the
IF.
Every transistor is an npn13G2 at 3.3 V, apart from the sg13_hv MOS of the bias cell, the range
control and the LO buffer's sinks.

```
 LOP/LON ──[100R]── emitter followers ── CML limiter ── rppd level shifters ──► quad bases
 VCC ── rppd loads ── OUTP/OUTN ◄── switching quad ◄── triplet collectors
 IFP/IFN ──[100R]──► triplet: outer 140:5 | centre 48:48 | outer 5:140
                             tail 14 cells   16 cells     14 cells
                             (both outer tails from one shared reference)
 RANGE ── range_ctl ──► outer mirror references, level-shifter sinks
 PTAT bias cell with start-up ──► tail mirrors, IF and LO bias levels
```

## Results

The corners are tt (3.3 V, 27 C), slow_cold (ss with worst-case passives and HBTs, 3.0 V,
-40 C) and fast_hot (ff with best-case ones, 3.6 V, 85 C). What is not met stands in
`signoff/pending`.

| row | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| conversion gain, one tone, lower of both ranges (function rows) | >= -1 dB | 5.76 dB | 5.60 dB | 6.09 dB |
| linear OIP3, -35 and -25 dBm tones | >= +3 dBm | +6.75 dBm | +3.70 dBm | rejected (slope 2.29 to 2.41) |
| linear OIP3, stretch | >= +6 dBm | +6.75 dBm | +3.70 dBm | rejected |
| low-power OIP3, -40 and -30 dBm tones | >= -11 dBm | -1.15 dBm | -3.56 dBm | rejected (slope 2.61 to 2.71) |
| linear gain at -35 dBm | >= -1 dB | 6.95 dB | 6.63 dB | not printed |
| low-power gain at -40 dBm | >= -1 dB | 5.73 dB | 5.56 dB | not printed |
| VCE, linear two-tone | 0.3 to 1.5 V | 0.52 to 1.25 V | 0.45 to 1.33 V | not printed |
| VCE, low-power two-tone | 0.3 to 1.5 V | 0.56 to 1.27 V | 0.46 to 1.36 V | not printed |
| LO leakage, worst of 20 samples, linear | <= -32 dBm | -39.4 dBm | -42.1 dBm (own check) | -39.2 dBm (own check, 14 of 20 samples ran) |
| LO leakage, worst of 20 samples, low-power | <= -32 dBm | -39.9 dBm | -42.8 dBm (own check) | -39.8 dBm (own check, 14 of 20 samples ran) |
| supply current, linear | <= 36 mA | 30.7 mA | | |
| supply current, low-power | <= 22 mA | 20.4 mA | | |
| range-step settling | <= 200 ns | 2.7 ns | 3.0 ns | 2.4 ns |
| bias start-up, 10 ns and 100 us ramps | <= 10 us | 0.37 us | 0.36 us | 0.37 us |
| simulator floor, 13.9 and 14.2 GHz bins (own row) | <= -128 dBm | -107.5 dBm | -108.2 dBm | -103.1 dBm |
| model against transistors, linear OIP3 | <= 1.5 dB | model not built | | |

Every figure is from the schematic (no cell is drawn yet) and comes from a CI run of
`make test` (`signoff run signoff/gadmix.toml`) on the netlists committed here, except the
LO leakage at slow_cold and fast_hot, which signoff runs at tt only and which comes from
`signoff sim signoff/gadmix.toml lo_leakage --corner fast_hot,slow_cold` on the same netlists
before the keep-alive and IF bias change. A rejected pair has an IM3 slope outside 2.7 to
3.3 dB/dB, so the bench prints no OIP3, gain or VCE for it.

At fast_hot both two-tone pairs are rejected for now. The low-level IM3 there lies within a few
dB of the simulation's own floor, which comes from the gain drifting by about 0.05 % over the
10 ns window while the bias and LO nodes settle after the LO starts (see `doc/failures.md`), so
the IM3 slope falls below 2.7 dB/dB. These rows stand in `signoff/pending` with the figures of
the other corners.

## How it works

The triplet's centre pair has 48 unit emitters a side, each over its own 87.5 ohm rppd. The
area keeps the pair's offset, and so the LO leakage, low, and the resistors give it the same
degeneration that 16 bare units would, which is where the equiripple balance with the outer
pairs was found. The outer pairs are 140:5 units. The small side's own emitter resistance skews
their curves, and that is what holds the IM3 slope near 3 dB/dB at every corner instead of
swinging around a cubic null. The sweep that chose the point (schematic two-tone runs of the
triplet alone with ideal PTAT references, a scratch deck that is not committed) gave slopes of
2.94 to 3.21 and an IIP3 no lower than -3.2 dBm over the corners.

The tails are rows of unit cells, each an npn13G2 over its own rppd, mirrored from identical
diode-connected cells so that the ratio holds at the same current density in both ranges. Both
outer tails hang from one shared reference, because the cross-wired outer pairs turn any
difference between their tails into an output offset. The range pin steers the main part of the
outer reference to ground through sg13_hv switches in the low-power range, leaving 30 % as
keep-alive, and removes the level-shifter sink current.

The LO buffer terminates the LO in 100 ohm, buffers it with emitter followers and limits it in
one CML pair with a 5.5 mA tail on its own local reference. Rppd level shifters bypassed by
1.9 pF cmim feed the quad bases, which sit at VCC - 0.9 V in the linear range (200 uA cascoded
sinks on) and VCC - 0.5 V in the low-power range. The PTAT bias cell has a delta-VBE core on
cascoded sg13_hv mirrors and a start-up that kicks both the gate and the cascode line, and it
also makes the IF bias (VCC - 1.5 V) and the LO bias (VCC - 0.05 V).

## Using it

| command | what it does |
|---|---|
| `make` | the typical two-tone benches and their results table |
| `make test` | checks the generated files, runs the measurement tests, then `signoff run` on every configuration in `signoff/` (this is what CI runs) |
| `make cells` | regenerates the unit arrays and the VCE probe list |

The project needs the `signoff` command, ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT`,
Python 3 with numpy, scipy and pytest, `make` and `patch`. `signoff` is the project's sign-off:
only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the pending list, which `make test` prints first.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, and `arrays.py`, which types out the unit arrays (triplet, quad, tails) |
| `benches/` | plain ngspice testbenches, one a sign-off bench, and `npn_nodes.inc`, generated |
| `gadmix_measure/` | the measurement code the benches' post commands run (spectra, OIP3, settling, start-up, VCE) |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `tests/` | pytest cases for the measurement code, inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the design review table and the notes on design failures |

## Run times

Wall time of one run at tt inside the CI run, with eight runs sharing eight cores and one
ngspice thread each (KLU solver):

| bench | time |
|---|---|
| twotone_linear, twotone_lowpower (two 12 ns levels each) | 355 s, 316 s |
| upconvert (two 12 ns runs) | 319 s |
| range_step (two 60 ns and two 300 ns runs) | 325 s |
| lo_leakage, one mismatch sample (two 3 ns runs) | 40 s |
| supply | 39 s |
| startup | 3 s |

The whole CI run (pytest, every bench at three corners, 20 leakage samples and the planted
fault) took 957 s on this 8-core machine, 896 s of it in the specification rows and 51 s in the fault.
