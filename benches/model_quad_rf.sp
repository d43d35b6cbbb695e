gadmix model blocks: quad products of ideal IF currents, LO running
* The triplet, its tails and bias carry their resting currents with the IF pins quiet
* behind the benches' 100 ohm source, so the quad sees the triplet's collectors as in the
* mixer. Tones of peak tone_lower and tone_upper (differential) at 1.00 and 1.10 GHz are
* injected at the collectors from ideal sources, and the LO comes from the benches' own
* source. The command sets range_v, both tones and the run's length (stop).

vcc vcc 0 {vdd}
vrange range 0 {range_v}
xbias vcc rc ioa iob ro vbn ifb lob 0 bias
xrange vcc range vbn vls ioa iob ro rob ea eb 0 range_ctl
xtails ec ea eb rc ro rob 0 tails
xtriplet cp cn ifp ifn ec ea eb 0 triplet
xifterm ifp ifn ifb 0 if_term
rif ifp ifn 100

* LO 13 GHz through 100 ohm, 0.894 V open circuit is 0 dBm available
vlo lo_a lon dc 0 sin(0 0.894 13g)
rlo lo_a lop 100
xlo vcc lop lon lob ifb vls qbp qbn 0 lo_buffer

itone1 cn cp dc 0 sin(0 {tone_lower/2} 1.0g)
itone2 cn cp dc 0 sin(0 {tone_upper/2} 1.1g)
xquad cp cn qbp qbn outp outn 0 quad
xloads vcc outp outn 0 loads
rload outp outn 100
cloadp outp 0 50f
cloadn outn 0 50f

.option reltol=1e-5

.control
set filetype=binary
save v(outp) v(outn)
tran 1p $stop 0 1p
write quad_rf.raw
.endc
