gadmix model blocks: LO drive at the quad bases
* The LO buffer drives the quad, whose emitters carry the triplet's resting collector
* current (quad_current a side). The command passes that in and sets range_v. The LO is
* the benches' own source.

vcc vcc 0 {vdd}
vrange range 0 {range_v}
xbias vcc rc ioa iob ro vbn ifb lob 0 bias
xrange vcc range vbn vls ioa iob ro rob ea eb 0 range_ctl

* LO 13 GHz through 100 ohm, 0.894 V open circuit is 0 dBm available
vlo lo_a lon dc 0 sin(0 0.894 13g)
rlo lo_a lop 100
xlo vcc lop lon lob ifb vls qbp qbn 0 lo_buffer

iep cp 0 dc {quad_current}
ien cn 0 dc {quad_current}
xquad cp cn qbp qbn outp outn 0 quad
xloads vcc outp outn 0 loads
rload outp outn 100
cloadp outp 0 50f
cloadn outn 0 50f

.option reltol=1e-5

.control
set filetype=binary
save v(lop) v(lon) v(qbp) v(qbn)
tran 0.5p 3n 0 0.5p
write lo_drive.raw
.endc
