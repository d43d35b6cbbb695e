gadmix triplet alone, transconductance droop over the input range
* Ideal tail sinks at the currents that the mixer's tails carry at this corner (centre_tail and
* outer_tail, from the configuration's corner) and collectors held where the quad holds them, so
* the figure belongs to the triplet alone. The IF comes from 50 ohm a side.
.param ifcm=1.5

vcc vcc 0 {vdd}

* tails
iec ec 0 {centre_tail}
iea ea 0 {outer_tail}
ieb eb 0 {outer_tail}

* differential input around the IF bias level
vin vin 0 0
bp ifp_source 0 v={ifcm + v(vin)/2}
bn ifn_source 0 v={ifcm - v(vin)/2}
rifp ifp_source ifp 50
rifn ifn_source ifn 50

xdut cp cn ifp ifn ec ea eb 0 triplet

* collectors held at the quad's emitter level
vcp vhold cp 0
vcn vhold cn 0
vhold vhold 0 {vdd - 1.7}

* 80 mV lies near the outer pairs' centres, +-(VT ln 11 + IR/2), where the small side's
* emitter resistors add IR/2 to the area ratio's offset (about 70 to 110 mV over the corners).
.control
save i(vcp) i(vcn)
dc vin -0.3 0.3 1m
let gm = deriv(i(vcp) - i(vcn))
meas dc gm_zero find gm at=0
meas dc gm_above find gm at=0.08
meas dc gm_below find gm at=-0.08
let gm_ms = abs(gm_zero) * 1000
let droop_db = 20 * log10(min(abs(gm_above), abs(gm_below)) / abs(gm_zero))
print gm_ms droop_db
.endc
