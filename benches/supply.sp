gadmix supply current with the LO running, both ranges
.include cells/gadmix.sp
.param range_v={vdd}
.param vs1=0 vs2=0 lo_amp=0.894 lo_dc=0
.include benches/mixer_io.inc

vrange range_drive 0 {range_v}
rrange range_drive range 1k

.save i(vcc)
.option reltol=1e-4

* Averaged over 13 LO periods after 2 ns, from a transient: an operating point can
* silently fall back to a transient one. The mean current needs no fine step, and with a
* 5 ps limit both currents stayed within 1 uA of a run at 1 ps.
.control
tran 5p 3n 0 5p
meas tran idd_linear avg i(vcc) from=2n to=3n
let idd_linear_ma = -1000*idd_linear
print idd_linear_ma
alterparam range_v = 0
reset
tran 5p 3n 0 5p
meas tran idd_lowpower avg i(vcc) from=2n to=3n
let idd_lowpower_ma = -1000*idd_lowpower
print idd_lowpower_ma
.endc
