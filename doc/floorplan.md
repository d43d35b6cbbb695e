# Floorplan sketch

The core has no drawn top level yet, so every net between blocks carries an estimated wire
load in `cells/gadmix.sp`. The estimates come from a sketched floorplan. It places the three
drawn cells (quad, triplet and tails, read from `build/gds/`) and an estimated outline for each
schematic block, routes each net between blocks as a Manhattan run from pin to pin, and gives
each run's capacitance to substrate and series resistance. The loads go once a top level is
drawn and extracted.

Every figure below comes from `doc/floorplan.py` on the drawn cells as they were when it ran,
with the triplet at 216.2 by 215.0 um, its CP and CN pins side by side on TopMetal1 at its top
edge, its emitter pins at its bottom edge and its IFP and IFN straps on opposite edges. The
script reads the cells' outlines and port labels at run time, so when a drawn cell changes we
run it again (`$PYTHON_EXE doc/floorplan.py`). It prints the tables below and the netlist
lines, and writes `doc/floorplan.png`.

![floorplan sketch](floorplan.png)

## Arrangement

The triplet sits in the middle of the core. The quad is turned by 90 degrees so that its CP
and CN straps face the triplet's top edge, and it is placed 10 um above that edge, centred on
the triplet's CP and CN pins. The collector runs are then straight drops of 10 and 13 um. The
LO buffer stands beside the quad on the right, with its QBP and QBN pins level with the quad's
base straps, and the loads sit left of the quad at its output straps. The IF termination is
placed at the triplet's right edge, level with its IF straps. IFN is next to it, but IFP has
to cross the triplet to its left edge, on TopMetal2 above everything the cell draws.

The tails lie 10 um under the triplet, centred on its emitter pins. EC joins the tails' top
bus directly, and EA and EB cross the tails on TopMetal1 to their buses at its bottom. The
range control is placed right of the tails and the bias cell under both, with 20 um channels
for the bias lines between them. IFB and LOB climb the right side of the core from the bias
cell to the LO buffer, and the IF termination taps the IFB line on its way. VLS crosses both
of them to climb beside them, so it runs on TopMetal2.

A pin of a drawn cell is the metal shape under its port label, and a run starts at the point
of that shape nearest to the other end. The schematic blocks' pins are placed on their outlines
in the script. Where a net joins three blocks (EA, EB, RO and IFB), each branch is a run of its
own and the net's load is their sum.

## Block outlines

The drawn cells' outlines are their GDS bounding boxes. A schematic block's area is the sum of
its device footprints times 2.26, which is the ratio of outline to device footprint over the
three drawn cells. The footprints are counted from `cells/*.sp` as follows:

- an npn13G2 unit is the kit cell with its substrate ring, 6.7 by 7.11 um (47.6 um^2)
- an rppd is (w + 0.4 um) by (l + 1.22 um), the kit PCell's outline
- a cmim is (w + 1.2 um) by (l + 1.2 um), with its Metal5 plate
- a MOS has its fingers with 0.34 um of diffusion between them (as in the netlists' `as`
  and `ad`), 0.3 um gate ends and 1.5 um a side for its guard ring and well

| block | npn13G2 units | rppd (um^2) | cmim (um^2) | MOS width (um) | footprint (um^2) | outline (um) |
|---|---|---|---|---|---|---|
| quad (drawn) | 40 | 0 | 0 | 0 | 1905 | 33.7 x 70.0 |
| triplet (drawn) | 312 | 4815 | 0 | 0 | 19678 | 216.2 x 215.0 |
| tails (drawn) | 53 | 578 | 0 | 0 | 3102 | 129.2 x 54.2 |
| lo_buffer | 45 | 505 | 4152 | 1296 | 9842 | 149.2 x 149.2 |
| loads | 0 | 57 | 0 | 0 | 57 | 9.5 x 13.5 |
| if_term | 0 | 27 | 0 | 0 | 27 | 6.5 x 9.4 |
| range_ctl | 0 | 0 | 0 | 135 | 622 | 37.5 x 37.5 |
| bias | 17 | 83 | 973 | 1186 | 6110 | 185.9 x 74.4 |

The quad's outline is given as placed, after its quarter turn.

## Per-unit figures

The capacitance and sheet resistance of each metal are the nominal figures of the kit's Magic
extraction rules (extract section, style ngspice, nominal variant), which the script reads at
run time. The same rules extract the drawn cells for sign-off, so the runs and the cells are
counted alike.

| metal | area capacitance (aF/um^2) | fringe capacitance (aF/um) | sheet resistance (ohm/square) |
|---|---|---|---|
| Metal3 | 11.994 | 31.352 | 0.088 |
| Metal4 | 8.948 | 29.083 | 0.088 |
| Metal5 | 7.136 | 27.527 | 0.088 |
| TopMetal1 | 5.649 | 37.383 | 0.018 |
| TopMetal2 | 3.233 | 31.175 | 0.011 |

A run of width W and length L has C = Ca W L + Cf 2 (L + W) and R = Rs L / W. Vias and the
coupling between neighbouring runs are left out.

The runs that carry the load and tail currents are 4 um wide (CP, CN, OUTP and OUTN carry up
to 11.5 mA a side, EA, EB and EC 6.4 to 7.1 mA). CP and CN stay on TopMetal1, where the
triplet brings them out, and the outputs stay on the quad's Metal5. The quad-base runs are 2 um
on Metal4 and the short bias lines 1 um on Metal3. The long runs (IFB, LOB and the emitter
runs) are on TopMetal1, above the drawn cells' own wiring. IFP and VLS cross other wiring on
TopMetal1, so they run on TopMetal2, and IFN follows IFP there.

## Runs

| net | between | metal | width (um) | length (um) | C (fF) | R (ohm) |
|---|---|---|---|---|---|---|
| CP | quad, triplet | TopMetal1 | 4 | 13.0 | 1.6 | 0.06 |
| CN | quad, triplet | TopMetal1 | 4 | 10.0 | 1.3 | 0.04 |
| OUTP | loads, quad | Metal5 | 4 | 10.0 | 1.1 | 0.22 |
| OUTN | loads, quad | Metal5 | 4 | 14.0 | 1.4 | 0.31 |
| QBP | lo_buffer, quad | Metal4 | 2 | 16.6 | 1.4 | 0.73 |
| QBN | lo_buffer, quad | Metal4 | 2 | 18.6 | 1.5 | 0.82 |
| IFP | if_term, triplet | TopMetal2 | 2 | 224.2 | 15.6 | 1.23 |
| IFN | if_term, triplet | TopMetal2 | 2 | 10.0 | 0.8 | 0.05 |
| EC | tails, triplet | TopMetal1 | 4 | 10.0 | 1.3 | 0.05 |
| EA | tails, triplet | TopMetal1 | 4 | 55.2 | 5.7 | 0.25 |
| EB | tails, triplet | TopMetal1 | 4 | 58.2 | 6.0 | 0.26 |
| EA | range_ctl, tails | Metal3 | 1 | 39.0 | 3.0 | 3.43 |
| EB | range_ctl, tails | Metal3 | 1 | 38.2 | 2.9 | 3.36 |
| RC | bias, tails | Metal3 | 1 | 69.3 | 5.2 | 6.10 |
| RO | bias, tails | Metal3 | 1 | 42.4 | 3.2 | 3.73 |
| RO | range_ctl, tails | Metal3 | 1 | 23.0 | 1.8 | 2.02 |
| ROB | range_ctl, tails | Metal3 | 1 | 20.0 | 1.6 | 1.76 |
| VBN | bias, range_ctl | Metal3 | 1 | 45.7 | 3.5 | 4.02 |
| IOA | bias, range_ctl | Metal3 | 1 | 45.7 | 3.5 | 4.03 |
| IOB | bias, range_ctl | Metal3 | 1 | 45.8 | 3.5 | 4.03 |
| IFB | bias, lo_buffer | TopMetal1 | 2 | 356.4 | 30.8 | 3.21 |
| IFB | if_term, bias-lo_buffer run | TopMetal1 | 2 | 21.6 | 2.0 | 0.19 |
| LOB | bias, lo_buffer | TopMetal1 | 2 | 380.2 | 32.9 | 3.42 |
| VLS | range_ctl, lo_buffer | TopMetal2 | 2 | 292.8 | 20.3 | 1.61 |

Each net's capacitance goes into `cells/gadmix.sp` as one `cparasitic` instance to ground,
with the branches of a net summed (EA 8.6 fF, EB 8.9 fF, RO 5.0 fF, IFB 32.8 fF). QBP and QBN
get none, because the LO buffer already carries 20 fF on each, more than the 1.4 and 1.5 fF of
their runs. The bias cell's own 20 fF on its outputs and the range control's on ROB are taken as
those blocks' inner wiring, so the runs from them are added in full. VCC and GND are not
counted, and neither are the runs from the pins of the core to its pads.

IFP carries 15.6 fF against 0.8 fF on IFN, because of its crossing. On the 25 ohm that the IF
source and termination present, the difference puts a pole near 400 GHz and a phase skew of
about 0.1 degree at 1 GHz, which we leave alone. IF straps on one edge of the triplet would
remove it.

## Series resistance

The run resistances stay out of the netlist, because a series element would rename nodes that
the VCE probe list names. None of them matters at its node:

- CP and CN (0.06 and 0.04 ohm) lie between the triplet collectors, which are current sources,
  and the quad emitters. The signal current passes unchanged, and the DC drop is under 1 mV.
- OUTP and OUTN (0.22 and 0.31 ohm) are in series with the 78 ohm loads, 0.4 % of the load,
  with a DC drop of 3.5 mV at 11.45 mA.
- QBP and QBN (0.7 and 0.8 ohm) feed the bases of the quad from the LO buffer's 0.56 kohm
  divider and its coupling capacitors.
- IFP and IFN (1.2 and 0.05 ohm) lie between the 50 ohm terminations and the triplet bases,
  whose input impedance is far higher.
- EA, EB and EC (0.05 to 0.26 ohm) are in series with the tail currents. The current is
  unchanged, and the DC drop (1.9 mV on EB at 7.1 mA) comes off the tail cells' VCE, whose DC
  minimum is 0.44 V at fast_hot (`doc/dc_levels.md`).
- The bias lines on Metal3 (1.8 to 6.1 ohm) carry 1 mA or less into diode-connected mirror
  inputs, switches and gates, so their drops of a few millivolts move no current. ROB carries
  the 30 uA base current of both outer tails, 0.05 mV, the same for both.
- IFB (3.2 ohm to the LO buffer, 0.2 ohm more to the IF termination) adds a few percent to the
  common-mode impedance of the IF bias (the diode stack and its 1.35 pF cmim), and the
  differential IF does not flow through it. LOB (3.4 ohm) feeds the 2 kohm LO bias resistor,
  and VLS (1.6 ohm) is a gate line.
