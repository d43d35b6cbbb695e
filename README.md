# gadmix

gadmix is a Ku-band up-conversion mixer IP on IHP SG13G2 for the transmit path of a
satellite-terminal radio. It moves a differential IF near 1 GHz to about 14 GHz with a 13 GHz
LO. It is a double-balanced Gilbert cell whose IF transconductor is a multi-tanh triplet: a
centre pair of equal emitters and two outer pairs with an emitter-area ratio of 28, offset by
±VT ln 28 so that their transconductance curves add up to a wider, flatter one. A range pin
selects between the linear range, in which all three pairs run, and the low-power range, in
which the outer tails drop to a keep-alive current and only the centre pair carries the IF.
Every transistor is an npn13G2 at 3.3 V, apart from the sg13_hv MOS of the bias cell, the range
control and the LO buffer's sinks.

```
 LOP/LON ──[100R]── emitter followers ── CML limiter ── rppd level shifters ──► quad bases
 VCC ── rppd loads ── OUTP/OUTN ◄── switching quad ◄── triplet collectors
 IFP/IFN ──[100R]──► triplet: outer 140:5 | centre 16:16 | outer 5:140
                             tails 14 cells  16 cells     14 cells
 RANGE ── range_ctl ──► outer mirror references, level-shifter sinks
 PTAT bias cell with start-up ──► tail mirrors, IF and LO bias levels
```

## Results

Figures at the typical corner (tt, 3.3 V, 27 C), schematic, from `signoff sim
signoff/gadmix.toml BENCH --corner tt` on the netlists committed with this file. The corners and
the mismatch set run in CI; what is not met there stands in `signoff/pending`.

RESULTS_TABLE

The two-tone benches print no OIP3 yet. At the lower test level the IM3 products lie within a
few dB of the simulation's own floor, which comes from the slow settling of the bias and LO
nodes after the LO starts (see `doc/failures.md`), so the IM3 slope falls out of the 2.7 to
3.3 dB/dB window and the pair is rejected, as it must be.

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

RUN_TIMES
