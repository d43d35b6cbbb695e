gadmix triplet DC transfer, both ranges
.param range_on=1
.param range_v={vdd*range_on}

* Bias, range control and tails are the real cells, so the tails carry what they
* carry in the mixer. The collectors are held where the quad holds them.
vcc vcc 0 {vdd}
vrange range 0 {range_v}
xbias vcc rc ioa iob ro vbn ifb lob 0 bias
xrange vcc range vbn vls ioa iob ro rob ea eb 0 range_ctl
xtails ec ea eb rc ro rob 0 tails
xtriplet cp cn ifp ifn ec ea eb 0 triplet

* the LO bias feeds only the follower base currents in the mixer
rlob lob 0 100k

* differential input around the IF bias level
vin vin 0 0
bp ifp 0 v={v(ifb) + v(vin)/2}
bn ifn 0 v={v(ifb) - v(vin)/2}

vcp vcp cp 0
vcn vcn cn 0
vhold vcp 0 {vdd-1.75}
vholdn vcn 0 {vdd-1.75}

* KLU loses the DC sweep's operating point on this netlist, while the default
* solver holds it; a DC sweep is short, so its speed does not matter here.
.option sparse

* The specified sweeps keep every unit at its own static temperature; the isothermal
* ones (self-heating off in every npn13G2) show the curve that a 1 GHz signal sees.
.control
set filetype=binary
save i(vcp) i(vcn)
dc vin -0.4 0.4 2m
write gm_linear.raw
alterparam range_on = 0
reset
dc vin -0.4 0.4 2m
write gm_lowpower.raw

alterparam npn13g2 selft = 0
reset
dc vin -0.4 0.4 2m
write gm_lowpower_isothermal.raw
alterparam range_on = 1
reset
dc vin -0.4 0.4 2m
write gm_linear_isothermal.raw
.endc
