hierarchical netlist with a garbled device line
.include hier_cells.sp
xamp vcc inp inn outp outn bias 0 amp
xbroken outp inp npn13G2 Nx=1
.end
