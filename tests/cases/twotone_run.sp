* synthetic two-tone run, three npn13G2 on the output nodes
.subckt pair outp outn inp inn tail
xq1 outp inp tail 0 npn13G2 Nx=1
xq2 outn inn tail 0 npn13G2 Nx=1
.ends pair

xdut outp outn ifp ifn tail pair
xq3 tail bias 0 0 npn13G2 Nx=1
.end
