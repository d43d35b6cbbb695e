* stand-in for a kit model file, never read by the flattener
.subckt npn13G2 c b e bn
.param Nx=1
q1 c b e bn npnmodel
.ends npn13G2
