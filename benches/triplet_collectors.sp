gadmix triplet alone, collector balance at twice the LO
* The quad's emitters, and so the triplet's collectors, swing in phase at 26 GHz. Any
* difference between the two collectors' admittance there turns that swing into a differential
* 26 GHz current, which the quad folds back to 13 GHz at the output as LO leakage.
* Both collectors are held at the quad's emitter level and driven together; the tails are
* ideal sinks at this corner's currents and the IF rests on 50 ohm a side.
.param ifcm=1.5

vcc vcc 0 {vdd}

* tails
iec ec 0 {centre_tail}
iea ea 0 {outer_tail}
ieb eb 0 {outer_tail}

* IF at rest
vifp ifp_source 0 {ifcm}
vifn ifn_source 0 {ifcm}
rifp ifp_source ifp 50
rifn ifn_source ifn 50

xdut cp cn ifp ifn ec ea eb 0 triplet

* collectors held at the quad's emitter level, driven in phase
vcp vhold cp 0
vcn vhold cn 0
vhold vhold 0 dc {vdd - 1.7} ac 1

.control
save i(vcp) i(vcn)
op
ac lin 1 26g 26g
let omega = 2 * pi * 26e9
let cp_ff = 1e15 * imag(i(vcp)) / omega
let cn_ff = 1e15 * imag(i(vcn)) / omega
let collector_imbalance_ff = 1e15 * abs(i(vcp) - i(vcn)) / omega
print cp_ff cn_ff collector_imbalance_ff
.endc
