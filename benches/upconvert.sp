gadmix up-conversion of one 1.00 GHz tone, both ranges
.include cells/gadmix.sp
.param pin_dbm=-35 range_v={vdd}
.param vs1={sqrt(8*100*1e-3*10**(pin_dbm/10))} vs2=0 lo_amp=0.894 lo_dc=0
.include benches/mixer_io.inc

vrange range_drive 0 {range_v}
rrange range_drive range 1k

.save v(outp) v(outn) v(xdut.qbp) v(xdut.qbn)
.option reltol=1e-5

* With one tone at 1.00 GHz every real product lies on a 1 GHz multiple, so the
* 13.9 and 14.2 GHz bins hold only the simulator's own error.
.control
set filetype=binary
* the two-tone benches' step limit (benches/twotone.inc)
tran 1p 12n 0 1p
write upconvert_linear.raw
alterparam range_v = 0
reset
tran 1p 12n 0 1p
write upconvert_lowpower.raw
.endc
