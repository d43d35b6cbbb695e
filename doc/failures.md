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
from 16 to 28, at the cost of 3 to 4 dB of IIP3.

## Cutting the outer references upset every bias output
Opening the IOA and IOB paths lets those mirror outputs rise to VCC, which pulls the shared PMOS
gate and cascode lines. ICEN dropped 30 % on the cut and rose 44 % on the reconnect, and took
about 300 ns to return within 1 %. The range control therefore steers the main outer current to
ground in the low-power range instead of opening it, and ICEN then recovers within about 1 ns.

## Bias cell stayed dead with a gate-line start-up alone
The first start-up pulled only the PMOS gate line. The PMOS cascodes stayed off, so no current
reached the core and the cell stayed in its zero-current state. The start-up now also pulls the
cascode bias line, and both ramps start at every corner.
