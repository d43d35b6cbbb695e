gadmix LO leakage with no IF, both ranges
.include cells/gadmix.sp
.param range_v={vdd}
.param vs1=0 vs2=0 lo_amp=0.894 lo_dc=0
.include benches/mixer_io.inc

vrange range_drive 0 {range_v}
rrange range_drive range 1k

.save v(outp) v(outn)
.option reltol=1e-4

* 2 ns of settling and a 1 ns window are enough for one 13 GHz bin. A 2 ps step limit moved
* the leakage of three samples each at tt and fast_hot by at most 0.08 dB against 1 ps, and
* 2.5 ps moved one by 0.13 dB. reltol stays at 1e-4 because at 1e-3 the low-power operating
* point failed for one sample at tt and one at fast_hot (four-unit limiter, gmin=1e-9).
.control
set filetype=binary
tran 2p 3n 0 2p
write leak_linear.raw
alterparam range_v = 0
reset
tran 2p 3n 0 2p
write leak_lowpower.raw
.endc
