Design review findings
======================

The plan was reviewed before any design work by reading the requirements and the plan and
working cases through by hand. A second set of cases came later, also from reading alone. The
table keeps each finding with the fix and the bench figure that covers it. Where a bench has not
yet been run at every corner, the row says so and the open item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - DR-1
     - The ideal equiripple triplet puts the IM3 slope below 2.7 between -35 and -25 dBm, and
       near a cubic null the transistors' slope swings from below 1 to above 4 over corners.
     - serious
     - A and r from the equiripple curve, unit counts chosen on transistors. Sweeps of the
       triplet alone moved the point from A = 16 with a 6-unit small device (slope 3.9 at
       slow_cold) to A = 28 with a 5-unit small device (2.88 to 3.26 over the three corners).
     - ``gm_sweep`` beside the ideal curve; ``twotone_linear`` slope figures at every corner
   * - DR-2
     - The planned OIP3 budget was 2 to 3 dB high once IKF and the finite LO drive count.
     - serious
     - Cold linear OIP3 is treated as one of the two tightest rows; the stretch row is stated
       beyond budget.
     - ``twotone_linear.oip3_dbm`` at slow_cold
   * - DR-3
     - An AC-coupled quad sees no static LO, so a range step shows no output tone at all.
     - serious
     - Quad bases are DC-fed from the limiter through rppd level shifters bypassed by cmim.
     - ``range_step``, which fails when the steady output tone lies below -80 dBm
   * - DR-4
     - Switched-off outer tails float out of the VCE window, and a grounded-base reference sits
       at 0 V.
     - serious
     - The first fix, a keep-alive current in the outer tails, departed from the
       specification and was replaced by FC-2 and FC-9 below: the outer tails are off, the
       reference collector stays at a VBE, and the IF bias is ground-referenced.
     - ``twotone_lowpower.vce_min_v`` and ``vce_max_v``
   * - DR-5
     - LO leakage misses -32 dBm with the planned sizes under the kit's 10 % area sigma.
     - serious
     - 48 units a side in the centre pair, each with its own emitter resistor so the triplet's
       balance holds; gain held to what OIP3 needs, offset budgeted at the hot corner.
     - ``lo_leakage``, 20 samples at every corner
   * - DR-6
     - The output drop falls by 0.6 V in the low-power range, which the limiter collectors
       cannot follow, and a fixed quad base lifts the quad above 1.5 V when cold.
     - serious
     - A linear-range PTAT sink lowers the quad bases. Since FC-9 the quad-base level comes
       from a divider between the limiter collector, VCC and a 3 VBE node, so it follows
       about half the supply.
     - two-tone VCE figures; ``range_step``; ``doc/dc_levels.md``
   * - DR-7
     - Npn13G2 sinks under the followers and the limiter see 1.5 to 2.4 V.
     - moderate
     - Followers on rppd pull-downs; limiter tail, level shifters and bias levels on sg13_hv
       sinks; limiter loads share a common-mode rppd.
     - two-tone VCE figures
   * - DR-8
     - Layout dummies tied to ground read VCE = 0 V and are missing from the schematic for LVS.
     - moderate
     - Dummies tied base and emitter to the array's emitter node and collector to its collector
       node, two a row, in the schematic (``dummy_units`` in ``cells/arrays.py``) and in the
       drawn quad, triplet and tails.
     - two-tone VCE figures on the extracted netlists; LVS of each drawn cell
   * - DR-9
     - The plan took VBE's slope as -1.5 mV/K, the kit's is about -1 mV/K.
     - moderate
     - Levels re-derived with -1 mV/K.
     - two-tone VCE figures at slow_cold and fast_hot
   * - DR-10
     - The numerical floor target was set against the wrong level, and a behavioural stand-in
       does not show the floor of the real netlist.
     - moderate
     - ``upconvert`` prints the power in the 13.9 and 14.2 GHz bins of the transistor run, held
       below -128 dBm by a row of the project's own.
     - ``upconvert.floor_dbm``; the behavioural test of the two-tone harness
   * - DR-11
     - CPU time was underestimated for five corners and 20 leakage samples on 2 cores.
     - moderate
     - Three corners in CI, other crossings outside it; leakage runs cut to 2 ns of settling
       and a 1 ns window. The default sparse solver took 40 ms a factorisation on the unit-array
       netlist, so every bench runs with KLU.
     - run times in the README
   * - R2-1
     - A bias cell that never starts carries only leakage, which is then its own final value,
       so a start-up row on settling alone passes a dead chip.
     - serious
     - ``startup`` fails unless each ramp ends within 5 % of the operating point's current and
       that current lies within 30 % of its PTAT-scaled expected value.
     - ``startup.settle_us``; a run with the start-up devices removed stays dead
   * - R2-2
     - With PTAT tails, LO leakage at the hot corner and OIP3 at the cold corner may not close
       together, because both rise with the tail current.
     - serious
     - Open. Leakage closed with margin once the centre pair grew and the outer tails shared one
       reference (worst of 20 samples -39.4 dBm at tt, -39.2 dBm at fast_hot on the samples
       that ran). Linear OIP3 at slow_cold is +3.7 dBm, 0.7 dB above the limit, so a flatter
       tail law is still worth trying and stays on the pending list.
     - ``lo_leakage`` at fast_hot and ``twotone_linear`` at slow_cold
   * - R2-3
     - ``range_step`` could take an unsettled gain at the end of its record as the final value.
     - serious
     - Each range's final gain comes from a run that starts in that range, and the bench fails
       when the step record ends outside 0.5 dB of it.
     - ``range_step.settle_ns``

Review of the first cut
-----------------------

The first cut was reviewed as it landed, from its netlists, its CI run and checks of the
reviewer's own on the same netlists. The fixes below were then made and the figures that cover
them are in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - FC-1
     - The LO-leakage rows drew their 20 samples at tt alone, and 6 of 20 samples at fast_hot
       found no operating point under KLU.
     - serious
     - Both rows name the three corners. The low-power rework removed the nodes that KLU lost,
       and ``gmin=1e-10`` in the sign-off options mended the one operating point still lost
       (linear range, ff, 3.0 V, 85 C). No sample is dropped.
     - ``lo_leakage``, 20 samples at each corner
   * - FC-2
     - The low-power range kept both outer tails at 30 %, so it was not the specified circuit.
     - serious
     - The outer tails are cut on their base line by sg13_hv switches in the range control, and
       the main outer reference current is dumped to ground.
     - ``tail_off.outer_lowpower_pct`` (at most 1 %) at every corner; ``twotone_lowpower``
   * - FC-3
     - The gain drifted after the LO started, so the fundamentals leaked into the IM3 bins and
       rejected the fast_hot pairs.
     - serious
     - The quad-base level shifter turned out not to be the cause. The limiter tail gate,
       pumped through its gate-drain capacitance, was: its diode now runs at 2 mA. What is left
       is self-heating of the limiter and quad after the LO starts (``doc/failures.md``); four
       limiter units a side halve the limiter's share. The row stays open.
     - ``upconvert.floor_dbm`` at every corner (pending)
   * - FC-4
     - The IM3 slopes sat within 0.03 of the window's edges at slow_cold and fast_hot.
     - serious
     - At tt and slow_cold both slopes lie between 2.8 and 3.2. At fast_hot the lower side was
       pulled down by the fundamentals' leakage, not by an IM3 term (DC-1); with the new limiter
       the slopes are 2.86 and 2.91.
     - ``twotone_linear`` slopes at every corner
   * - FC-5
     - Linear OIP3 at slow_cold had 0.7 dB of margin while the gain had 7.6 dB.
     - moderate
     - Not traded yet: the point was held while the low-power rework and the LO path changed,
       and the fast_hot slope (FC-4, FC-7) comes first. ``temperature_law`` on the pending
       list.
     - ``twotone_linear`` at slow_cold
   * - FC-6
     - ``gm_sweep`` had no row, so CI never ran it.
     - moderate
     - Row ``triplet_gm`` on the linear-range transconductance at zero input; the curve and the
       ideal one go to ``gm_curve.csv`` in each run folder.
     - ``gm_sweep`` at every corner
   * - FC-7
     - The upper IM3 lay 5 dB under the lower at tt, which sets OIP3 by the worse side.
     - moderate
     - The diagnosis of an electrothermal IM3 in the triplet, made with phase-rotated runs, is
       withdrawn: those runs started from different operating points (DC-1). Delay-rotated runs
       put the sides within 0.35 dB of each other at every corner (``make rotated``).
     - both IM3 sides of ``twotone_linear``
   * - FC-8
     - ``benches/lo_buffer.sp`` stood outside the sign-off; two unit helpers in
       ``cells/arrays.py``; separate RA and RB ports in the range control.
     - minor
     - The LO swing at the quad bases is a row of ``upconvert`` (``lo_swing``) and the deck is
       gone; one helper (``unit_over_resistor``); one port RO.
     - ``upconvert.lo_swing_min_v``; read
   * - FC-9
     - Turning the outer tails off breaks the VCE window three ways (reference at 0 V, off
       tail collectors near 1.8 V, running centre pair near 1.66 V).
     - serious
     - The tails are cut on their own base line, so the diode reference keeps a 20 uA trickle
       and a VBE. The IF bias is two diode VBE above ground. The quad-base level follows about
       half the supply and the VBE. Levels at the four supply and temperature extremes in both
       ranges are in ``doc/dc_levels.md``.
     - two-tone VCE rows at every corner; ``make dc-levels``; ``make crossings``
   * - FC-10
     - The two IM3 slopes differed by 0.44 dB/dB at tt.
     - serious
     - At tt they now differ by 0.01 and at slow_cold by 0.005. Open at fast_hot (FC-7).
     - ``twotone_linear`` slopes
   * - FC-11
     - A circuit fault planted in a drawn cell's schematic is never simulated.
     - serious
     - The model-moving fault, ``tests/faults/outer_reference_ratio.patch``, sizes one half of
       the bias cell's outer reference mirror at 10 units in place of 20, so both outer tails
       run at three quarters of their current. The bias cell stays schematic, and the fault
       reaches the triplet's fitted skew and the model through their block runs.
     - ``skew_outer_a`` on the ``triplet_skew`` bench (``[[fault]]`` entry), outside its band
       at every corner; the model's linear pair is rejected under it too
   * - FC-12
     - The own script for LU.b and the wide-line rules, and the specification's crossings.
     - moderate
     - ``layout/rules.py`` measures both rules on every drawn cell in ``make test``;
       ``make crossings`` runs slow and cold at 3.6 V, fast and hot at 3.0 V and each process
       against the opposite passives.
     - ``make test``; ``make crossings`` (README)
   * - FC-13
     - CI grows past its 30-minute aim with 60 leakage samples and extracted netlists.
     - moderate
     - Timed: see the README's run times. With the model benches the whole run took 25.5
       min of wall time and 174 min of CPU time on 8 cores. No row or sample was cut.
     - README

Review of the low-power scheme
------------------------------

The new low-power scheme was reviewed before it was signed off, by working cases through the
schematic at the four supply and temperature extremes in both ranges, the range change with a
static LO and start-up from a dead supply, with short runs of the reviewer's own.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - LP-1
     - The limiter fell to VCE 0.26 to 0.29 V at ff, 3.6 V, 85 C, because its tail current
       rises with VCC and its VBE falls when hot.
     - serious
     - The LO bias sits a PTAT 0.2 V below VCC, which lowers the limiter emitters most when
       hot. A supply-independent tail reference, also proposed, is not done.
     - two-tone VCE rows at fast_hot
   * - LP-2
     - With zero current the off tails' collectors float on pA leakage: after a cold start in
       the low-power range they stayed above VCE 1.5 V for tens of microseconds, and the
       operating point moved with the simulator's leakage options.
     - serious
     - A 1 uA sg13_hv keeper from VBN on each outer tail node (0.014 % of the tail current).
       A trickle through the tails themselves was tried first and drifted after the LO
       started.
     - ``tail_off``; ``twotone_lowpower`` VCE rows; ``upconvert`` low-power floor
   * - LP-3
     - Range changes pull VBN down for up to 100 ns through the level-shifter sink gates and
       the overlap of the two VLS switches.
     - minor
     - Not fixed: the gain is within 0.5 dB 1 to 4 ns after either edge at every corner, and
       the start-up devices do not fire.
     - ``range_step.settle_ns``
   * - LP-4
     - The series base-line switch's drop moved the outer-to-centre tail ratio by 2 % at
       ss, 3.0 V, 85 C.
     - minor
     - The switch is four times wider (about 2 mV at 30 uA).
     - read; no bench isolates the switch's drop (``tails_ratio`` ties the base line to the
       reference directly)
   * - LP-5
     - A comment gave the reference switches' drop as under 10 mV; it is 0.1 to 0.25 V.
     - minor
     - Comment corrected; the bias cell's cascoded outputs absorb the drop.
     - read

Review of the drawn core
------------------------

The drawn core was reviewed on its extracted netlists after the model and the datasheet landed.
The review found that the phase-rotated runs behind the earlier diagnosis of an electrothermal
IM3 in the triplet were wrong (``doc/failures.md``), so the figures of FC-4, FC-7 and FC-10 that
came from them are withdrawn. The rows below that are marked open are taken up after the linear
OIP3 reads at every corner, and each stands in ``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - DC-1
     - The linear pair at fast_hot was rejected (plain slopes 2.59 and 2.67) by the fundamentals'
       leakage into the IM3 bins, not by IM3. The leakage comes from the thermal step when the
       LO starts, mostly in the limiter, whose units lose about 0.6 mW a side when it starts
       switching. With self-heating off in the limiter alone, the 14.0 GHz tone's leakage into
       13.9 GHz fell from -108.4 to -118.2 dBm (extracted, fast_hot).
     - serious
     - The IM3 sides are measured with the 1.10 GHz tone rotated by delay, never by the SIN
       phase, so every run starts from the same operating point. The limiter's tail no longer
       follows VCC (DC-8) and eight units a side share its step. The row stays open against the
       -128 dBm aim, with its attempts in ``signoff/pending``.
     - ``upconvert.floor_dbm`` at every corner; ``twotone_linear`` at fast_hot; ``make rotated``
       at the three corners; ``make self-heating``
   * - DC-2
     - The model is fitted to DC sweeps that carry static self-heating, which the 1 GHz signal
       never sees.
     - serious
     - The model's offsets, tails, V_T, alpha and emitter resistances are fitted with
       self-heating off in every npn13G2 (``alterparam npn13g2 selft = 0``, ``reset``), and the
       specified DC sweep is kept as it is. The datasheet's gm plot shows both sweeps. LS-5 adds
       the model's 1 GHz terms.
     - ``model_oip3_agreement`` at every corner; ``doc/gm_curve.png``
   * - DC-3
     - The outer pairs' skew is the small units' own emitter resistance, which does not track
       the bias.
     - serious
     - Every outer unit has 33 ohm of rppd and every centre unit 160 ohm (two neighbouring units
       of one side share one resistor of half the value), so the rppd carry most of each pair's
       degeneration. Outer pairs of 88:8 (A = 11). Each pair's
       fitted R_E I / V_T stays within 12 % of tt, and the IM3 slopes lie at 3.15 to 3.23 at
       every corner, where they spread from 2.86 to 3.15 before. Linear OIP3 at slow_cold is
       +4.31 dBm (extracted), short of the +5 dBm aim: with the skew tracking, slow_cold sits
       about 3.6 dB under tt because the PTAT tails are 29 % lower there. Three attempts are
       recorded in ``doc/failures.md``; the one that met +5 dBm in the schematic (A = 28,
       224:8) took 1.6 times the CPU time of every mixer run.
     - ``triplet_skew`` rows (``skew_centre``, ``skew_outer_a``, ``skew_outer_b``) and
       ``twotone_linear`` at every corner
   * - DC-4
     - The drawn cells' own rows cannot see their layout, and ``triplet_gm`` runs every corner at
       tt's tail currents.
     - moderate
     - ``triplet_gm`` runs each corner at the tail currents that the mixer's own tails carry
       there (6.24 and 6.96 mA at tt, 4.43 and 4.94 at slow_cold, 8.28 and 9.23 at fast_hot,
       from the model's block runs, extracted). Each drawn cell has one row that its extracted
       capacitance sets, in its own configuration, with a limit taken from the LO-leakage row:
       the quad's 13 GHz feedthrough with equal emitter currents (``lo_feedthrough``), the
       triplet's collector imbalance at 26 GHz (``collector_balance``) and the outer tails'
       imbalance at 26 GHz (``outer_balance``). On the schematic each reads nothing (-282 dBm,
       0 fF, 0 fF). At its own slow_cold tails ``gm_droop`` misses (-3.32 dB against -3 dB);
       that row stands in ``signoff/pending``.
     - ``signoff run`` of ``signoff/quad.toml``, ``signoff/triplet.toml`` and
       ``signoff/tails.toml`` in CI
   * - DC-5
     - The rows of rppd feet and emitter returns are narrow tracks tied at one end, whose drop
       a capacitance-only extraction never sees.
     - serious
     - Every row track in the triplet and the tails is strapped at both ends and sized so that
       the drop along it stays under a tenth of a unit's degeneration drop (rppd and its own
       emitter resistance, fast_hot currents). ``layout/draw.py`` prints the hand figure of each
       block's worst row as it draws, and keeps it beside the width: triplet 0.59 mV against
       6.0 mV (outer rows) and 1.6 mV against 16.3 mV (centre rows), tails 20 mV against
       350 mV. The straps are fed at the middle of their rows (0.19 mV to the farthest row).
     - the layout script's printed figures and comments; DRC and LVS of the triplet and the
       tails
   * - DC-6
     - The nets between blocks lost their wire-load estimates when the cells were drawn, and the
       triplet brings CP and CN out on opposite sides.
     - moderate
     - CP and CN leave the triplet side by side on its top edge, where the quad sits in the
       sketched floorplan of the core (``doc/floorplan.md``). Every net between blocks carries
       the capacitance of its run in that sketch in ``cells/gadmix.sp``, until a top level is
       drawn.
     - ``lo_leakage`` and the two-tone benches with the estimates, at every corner
   * - DC-7
     - Every operating point started with a singular matrix (at ``xdut.qbn`` or a tail emitter)
       and a NaN through the HBT temperature limiter before gmin stepping.
     - moderate
     - Open. The named nodes are not short of a DC path. The first Newton run diverges from
       ngspice's starting point: a self-heated npn13G2 runs away thermally when hot, the off
       dummies cycle through the internal collector resistance's velocity-saturation term, and
       the PSP bias core diverges from zero. No added path, node set or bleed resistor removed
       it in scratch operating-point runs at the three corners in both ranges; gmin stepping
       reaches the same operating point in under a second. ``operating_point_start`` in
       ``signoff/pending``.
     - the benches' logs
   * - DC-8
     - The limiter tail followed VCC (4.73, 5.48 and 6.25 mA at 3.0, 3.3 and 3.6 V at tt), so the
       LO swing and the thermal step grew with supply, and the low-power limiter VCE at ff with
       worst-case passives cleared 0.3 V by 0.2 mV (LP-1).
     - serious
     - The tail is a VBE over an rppd, from a two-diode stack of its own, mirrored into the tail's
       gate diode. The LO swing at the quad bases is 0.341, 0.346 and 0.350 V at slow_cold, tt
       and fast_hot (extracted, ``signoff sim ... upconvert`` on the new limiter).
     - ``lo_swing`` at every corner; ``make crossings``
   * - DC-9
     - The bias core's ratio device is one unit against eight, about 4.6 % sigma on every tail.
     - moderate
     - The core has four units against 32, with the core resistor trimmed to 16.75 um so that
       the centre reference stays at 400 uA at tt. The kit draws each instance's area alone,
       whatever its Nx, so only the instance count helps: the core's part of the reference's
       sigma falls from 5.4 % to 2.6 % (100 operating-point samples at tt, schematic bias cell).
       Start-up still settles in under 0.5 us at the three corners. ``make mismatch`` on the
       netlists of commit 81e8432 gives linear OIP3 at slow_cold a sigma of 0.17 dB and a worst
       sample of +3.98 dBm over 14 samples; the other 6 of 20 give no OIP3, because mismatch
       tilts one IM3 slope to 3.34 to 3.39 (``oip3_mismatch_slopes`` in ``signoff/pending``).
     - ``make mismatch`` (20 samples of the linear two-tone at slow_cold, figures in the
       datasheet); ``startup`` at every corner
   * - DC-10
     - Text that the review found wrong, and ``tests/faults/range_polarity.patch`` applies only
       with fuzz.
     - minor
     - The wrong lines had left the README and the pending list with earlier rewrites; the
       patch is taken again from the current range control and applies exactly.
     - read; the ``range_polarity`` fault in CI
   * - DC-11
     - CI took 174 CPU minutes on an idle machine, which a 2-core machine barely fits.
     - moderate
     - The range-step, leakage and supply runs take coarser time steps, each checked against the
       old step at the three corners. The whole ``.ci/run`` of commit 0a604de took 113.8 CPU
       minutes, with no row or sample cut. The tracked triplet took it to 205.3 (commit b3d9ddd).
       The 12 ns runs now take a 1 ps step limit (figures within 0.01 dB of 0.5 ps at the three
       corners) and every two triplet units share one rppd of half the value (half the
       triplet's resistors and emitter nodes, the same figures): ``.ci/run`` of commit 636d068
       took 110.7 CPU minutes on an idle 8-core machine, again with no row or sample cut. The
       model's 1 GHz block runs and the fast_hot 3.0 V row took it to 186.1 (commit 2009542);
       one model bench for every model row and the planted bias fault on the skew row brought
       it to 145.7 (commit c958b40), on the same idle machine. With the two-tone of the row
       ``vce_min_linear_slow_hot`` added, ``.ci/run`` of commit 81e8432 took 142.0 CPU minutes.
     - the README's run times

Review of the LO start
----------------------

The limiter with a supply-independent tail was reviewed on the netlists of commit 0be63fa, from
its CI run, the limiter's operating points at the supply extremes, the linear two-tone at the two
supply crossings and delay-rotated runs. The rows marked open stand in ``signoff/pending``
(``lo_start_review``).

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - LS-1
     - The linear two-tone at fast_hot and 3.0 V had its lowest VCE at 0.334 V, close to the
       0.3 V limit, and the crossings had not run on the new limiter.
     - moderate
     - On the tracked triplet the case got worse: 0.318 V in the quad and the linear pair
       rejected (slopes 3.34 and 3.30). Self-heating off and delay rotation left the slopes
       where they were; 55 mV less on the quad bases brought them to 3.26 and 3.22 at
       +9.65 dBm (``doc/failures.md``). The LO buffer now sinks 0.4 mA, not 0.3 mA, from each
       quad base in the linear range. The quad keeps 0.380 V, the lowest VCE there, and the
       triplet 0.59 V. The row reads +9.64 dBm in the CI of commit 81e8432, and every other
       crossing holds but ff with worst-case passives, where the triplet sits near a cubic null
       (``crossings`` in ``signoff/pending``).
     - the row ``oip3_linear_low_supply`` (fast_hot at 3.0 V) in CI; ``make crossings``,
       README section Crossings
   * - LS-2
     - At fast_hot the plain IM3 at -25 dBm lay 0.66 to 0.81 dB off its delay-rotated value,
       from the IF's own start.
     - minor
     - None needed for the row; the rotated figures are kept beside the plain ones when the
       triplet changes. ``make rotated`` on the netlists of commit 81e8432: the signed OIP3 lies
       within 0.23 dB of the rotated one and each IM3 within 0.58 dB (fast_hot, -25 dBm) at
       every corner, with the rotated slopes at 3.18 to 3.23 (README, section IM3 read by delay
       rotation).
     - ``make rotated`` at the three corners
   * - LS-3
     - The fast_hot linear leakage row kept 2.1 dB, and its worst sample lay 8.2 dB above the
       samples' power mean, so a redraw of the samples can lose the margin.
     - moderate
     - Open in the linear range at tt and fast_hot (power means -42.2 and -40.4 dBm in the CI of
       commit 81e8432); the low-power range and slow_cold lie at -44.3 dBm or under. The power
       means are printed beside the worst samples in the README. Split by cell at
       fast_hot (mismatch left on in one cell at a time), the triplet carries about half of the
       linear range's power and more of the low-power range's, the tails and the quad the rest,
       and with no mismatch at all the leakage is -58.7 dBm. A centre pair of 96 units a side
       cost 0.2 to 0.36 dB of gain through its collector capacitance, so it was not kept
       (``doc/failures.md``). -44 dBm at fast_hot in the linear range would need about 2.3
       times less offset power across triplet, tails and quad.
     - ``lo_leakage`` at every corner
   * - LS-4
     - Linear OIP3 at slow_cold (+4.26 dBm) came from the skew's drift with the HBT card and the
       cold, and from the PTAT tails.
     - serious
     - DC-3's fix: each pair's R_E I / V_T now holds within 12 % of tt. Linear OIP3 at slow_cold
       is +4.29 dBm (CI of commit 81e8432); three attempts toward +5 dBm are in ``doc/failures.md``. A flatter tail
       law is not tried yet.
     - ``twotone_linear`` at slow_cold; ``triplet_skew`` rows
   * - LS-5
     - Fitted to an isothermal sweep, the model agreed at fast_hot but read tt and slow_cold
       1.2 to 1.4 dB low: part input current against the source, part the core at 1 GHz, part
       the fit.
     - serious
     - DC-2's isothermal fit, and three terms from block runs at 1 GHz. The triplet alone,
       isothermal, with its collectors held, runs behind the benches' 100 ohm source at the two
       test levels, and one scale on both emitter resistances is fitted to its collector IM3.
       The IF input capacitance follows the input (fitted at 17 DC offsets in each range). The
       quad, with the triplet quiet and IF tones injected at its emitters, gives its own cubic
       and its conversion in each range. The model two-tones run at reltol 1e-10, since at 1e-7
       the IM3 at -35 dBm read 1 dB off. The model's linear OIP3 lies within 0.25 dB of the
       transistors' at every corner (CI of commit 81e8432), and the low-power within 0.41 dB
       (``make model-sweeps`` on the same netlists).
     - ``model_oip3_agreement`` at every corner; ``make model-sweeps`` for the low-power
       range
   * - LS-6
     - Slow transistors at 3.0 V and 85 C left the limiter's tail reference at VCE 0.276 V.
     - moderate
     - Its cascode is four times as wide, at minimum length: 0.403 V.
     - row ``vce_min_linear_slow_hot``; ``make dc-levels``
