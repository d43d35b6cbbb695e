gadmix range-pin step with the LO held static
.include cells/gadmix.sp
.param start_linear=1 end_linear=1
.param vs1={sqrt(8*100*1e-3*10**(-35/10))} vs2=0 lo_amp=0 lo_dc=0.894
.include benches/mixer_io.inc

* Range pin with 1 ns edges at 20 ns, through 1 kohm. A static LO steers the quad to
* one side, so the 1.00 GHz IF tone itself reaches the output.
vrange range_drive 0 pwl(0 {vdd*start_linear} 20n {vdd*start_linear} 21n {vdd*end_linear})
rrange range_drive range 1k

.save v(outp) v(outn)
.option reltol=1e-4

* Each range's final gain comes from a run that starts in that range and never
* toggles, so a slow bias tail cannot pose as the final value.
* A 100 ps step limit (ten points an IF period) gave the same settle_ns as 10 ps at the
* three corners, and each range's settling within 0.1 ns.
.control
set filetype=binary
tran 100p 60n 0 100p
write steady_linear.raw
alterparam start_linear = 0
alterparam end_linear = 0
reset
tran 100p 60n 0 100p
write steady_lowpower.raw
alterparam end_linear = 1
reset
tran 100p 300n 0 100p
write step_to_linear.raw
alterparam start_linear = 1
alterparam end_linear = 0
reset
tran 100p 300n 0 100p
write step_to_lowpower.raw
.endc
