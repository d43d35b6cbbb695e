gadmix operating point in both ranges, with IF and LO at rest
.include cells/gadmix.sp
.param range_v={vdd}

vcc vcc 0 {vdd}
vrange range 0 {range_v}
rif ifp ifn 100
rlo lop lon 100
xdut vcc 0 ifp ifn lop lon outp outn range gadmix
rload outp outn 100

.include npn_nodes.inc
.save v(xdut.qbp) v(xdut.ro)

.control
set filetype=binary
op
write dc_linear.raw
alterparam range_v = 0
reset
op
write dc_lowpower.raw
.endc
