gadmix model blocks: triplet two-tone at 1 GHz, collectors held
* The triplet with its bias, tails and IF termination, driven by the two-tone benches'
* IF source (mixer_io.inc) at pin_dbm and then pin_high a tone. The collectors are held
* where the quad holds them, so their currents carry the triplet's own products.
* The command sets pin_dbm, pin_high and range_v, and turns off self-heating in every npn13G2.
.param vs1={sqrt(8*100*1e-3*10**(pin_dbm/10))} vs2={vs1}

vcc vcc 0 {vdd}
vrange range 0 {range_v}
xbias vcc rc ioa iob ro vbn ifb lob 0 bias
xrange vcc range vbn vls ioa iob ro rob ea eb 0 range_ctl
xtails ec ea eb rc ro rob 0 tails
xtriplet cp cn ifp ifn ec ea eb 0 triplet
xifterm ifp ifn ifb 0 if_term

* the LO bias feeds only the follower base currents in the mixer
rlob lob 0 100k

* IF tones 1.00 and 1.10 GHz from a floating 100 ohm source
vif1 if_a ifn dc 0 sin(0 {vs1} 1.0g)
vif2 if_b if_a dc 0 sin(0 {vs2} 1.1g)
rif if_b ifp 100

vcp vcp cp 0
vcn vcn cn 0
vhold vcp 0 {vdd-1.75}
vholdn vcn 0 {vdd-1.75}

.option reltol=1e-5

* Nothing here runs faster than the 1.2 GHz product, and at tt a 5 ps step limit gave the
* same tones and products within 0.01 dB as 1 ps, in a third of the time.

.control
set filetype=binary
save i(vcp) i(vcn) v(ifp) v(ifn)
tran 5p 12n 0 5p
write triplet_rf_lo.raw
alterparam pin_dbm = $pin_high
reset
save i(vcp) i(vcn) v(ifp) v(ifn)
tran 5p 12n 0 5p
write triplet_rf_hi.raw
.endc
