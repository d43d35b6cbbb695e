gadmix model blocks: loads with the quad and the output network
* The quad is steered hard to one side by its bases, held base_swing apart around the
* level that the LO buffer gives them, and its emitters carry the triplet's resting
* collector current (quad_current a side). The command passes in all three. A test current
* of 1 A into one emitter and out of the other makes v(outp, outn) the transimpedance.

vcc vcc 0 {vdd}
vbp qbp 0 {base_level + base_swing/2}
vbn qbn 0 {base_level - base_swing/2}
iep cp 0 dc {quad_current}
ien cn 0 dc {quad_current}
itestp 0 cp dc 0 ac 1
itestn 0 cn dc 0 ac -1
xquad cp cn qbp qbn outp outn 0 quad
xloads vcc outp outn 0 loads

* output load
rload outp outn 100
cloadp outp 0 50f
cloadn outn 0 50f

.control
save v(outp) v(outn)
ac lin 3 0.1g 0.3g
let transimpedance = v(outp) - v(outn)
wrdata load_low.txt real(transimpedance) imag(transimpedance)
ac lin 4 13.9g 14.2g
let transimpedance = v(outp) - v(outn)
wrdata load_band.txt real(transimpedance) imag(transimpedance)
.endc
