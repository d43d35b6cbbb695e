* cells for the flattener test
.subckt pair c1 c2 b1 b2 tail gnd
xq1 c1 b1 tail gnd npn13G2 Nx = 1
xq2 c2 b2 tail
+ gnd npn13G2 Nx=1
.ends pair

.subckt amp vcc inp inn outp outn bias gnd params: gain=1
r1 vcc outp 2k
r2 vcc outn 2k
xleft outp outn inp inn tail gnd pair
xtail tail bias sink gnd npn13G2 Nx={unit}
rsink sink 0 500
.ends amp

.subckt mirror vcc out gnd
xd ref ref 0 gnd npn13G2 Nx=1
xo out ref 0 gnd npn13G2 Nx=1
xs ref ref 0 gnd NPN13G2 Nx=1
rref vcc ref 20k
.ends
