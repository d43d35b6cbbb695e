hierarchical netlist for the flattener
vcc vcc 0 3.3
vb1 inp 0 1.0
vb2 inn 0 1.0 ; the inputs sit at the same level
vbias bias 0 0.9
.include hier_cells.sp
.param unit = 1

xamp vcc inp inn outp outn bias 0 amp
+ gain=2
xref vcc refout gnd
* a comment between continuation lines
+ mirror
r9 vcc refout 10k  $ load on the mirror output
xbypass refout 0 cap_cmim w=5e-6 l = 5e-6

.control
xfake a b c npn13G2
op
write hier_op.raw
.endc
.end
