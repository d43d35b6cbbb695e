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
     - Outer tails drop to a keep-alive current in the low-power range, so every npn13G2
       carries current in both ranges. At 10 % the outer tail cells still reached 1.61 V at
       fast_hot, so the keep-alive is 30 % and the IF bias sits at VCC - 1.5 V.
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
     - The level shifter carries a PTAT current only in the linear range, lowering the quad
       bases by 0.4 V.
     - two-tone VCE figures; ``range_step``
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
       node, in the schematic from the drawing on. The arrays are not drawn yet.
     - two-tone VCE figures on the extracted netlist (comes with the layout)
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
