gadmix tails alone, outer tail balance at twice the LO
* The triplet's emitter nodes carry part of the quad's 26 GHz common-mode swing. A difference
* between the two outer tails' admittance there draws unequal 26 GHz currents from the
* cross-wired outer pairs, which reach the collectors as a differential current and, through
* the quad, the output as LO leakage. The tail collectors are held where the triplet's
* emitters hold them and driven together; the references are those of tails_ratio.
.param centre_reference=0.40m outer_reference=1.02m

vcc vcc 0 {vdd}
irc vcc rc {centre_reference}
iro vcc ro {outer_reference}
vrob ro rob 0

xdut ec ea eb rc ro rob 0 tails

vec vhold ec 0
vea vhold ea 0
veb vhold eb 0
vhold vhold 0 dc 0.72 ac 1

.control
save i(vec) i(vea) i(veb)
op
ac lin 1 26g 26g
let omega = 2 * pi * 26e9
let centre_ff = 1e15 * imag(i(vec)) / omega
let outer_a_ff = 1e15 * imag(i(vea)) / omega
let outer_b_ff = 1e15 * imag(i(veb)) / omega
let outer_imbalance_ff = 1e15 * abs(i(vea) - i(veb)) / omega
print centre_ff outer_a_ff outer_b_ff outer_imbalance_ff
.endc
