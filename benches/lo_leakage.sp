gadmix LO leakage with no IF, both ranges
.include cells/gadmix.sp
.param range_v={vdd}
.param vs1=0 vs2=0 lo_amp=0.894 lo_dc=0
.include benches/mixer_io.inc

vrange range_drive 0 {range_v}
rrange range_drive range 1k

.save v(outp) v(outn)
.option reltol=1e-4

* 2 ns of settling and a 1 ns window are enough for one 13 GHz bin.
.control
set filetype=binary
tran 1p 3n 0 1p
write leak_linear.raw
alterparam range_v = 0
reset
tran 1p 3n 0 1p
write leak_lowpower.raw
.endc
