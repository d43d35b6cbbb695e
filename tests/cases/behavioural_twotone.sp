behavioural mixer of known intercept for the two-tone measurement
* Test fixture only: a cubic B-source multiplied by the normalised LO stands in for the mixer.
.param g1=0.03 vk=0.47 vlo=0.4472135955

* IF: two tones in series, floating, 100 ohm source into a 100 ohm input
vif1 srca srcb dc 0 sin(0 0.01 1.00g)
vif2 srcb srcc dc 0 sin(0 0.01 1.10g)
rsp srca ifp 50
rsn srcc ifn 50
rtp ifp 0 50
rtn 0 ifn 50

* LO: 0 dBm available at 13 GHz through 100 ohm into 100 ohm
vlo loa loc dc 0 sin(0 0.894427191 13g)
rlp loa lop 50
rln loc lon 50
rltp lop 0 50
rltn 0 lon 50

* mixer
bmix outp outn i = {g1}*(v(ifp,ifn) - v(ifp,ifn)*v(ifp,ifn)*v(ifp,ifn)/({vk}*{vk}))*v(lop,lon)/{vlo}

* load: 100 ohm differential, 50 fF a side, 1 Meg a side for the DC common mode
rload outp outn 100
cop outp 0 50f
con outn 0 50f
rcp outp 0 1meg
rcn outn 0 1meg

.options reltol=1e-5 vntol=1e-9
* The outputs sit at 0 V, so the default 1 uV vntol, not reltol, bounds Newton's error there. At a
* 1 ps step that left the IM3 bins at the -35 dBm level 3 dB high; the mixer's benches converge
* far inside it (a 1 nV vntol changes their iteration count by about 1 %).
.control
set num_threads=1
set filetype=binary
let pin_low = -35
let pin_high = -25

* available power P of each tone needs an EMF of sqrt(8 * 100 ohm * P)
let amp = sqrt(800e-3 * 10^(pin_low / 10))
alter @vif1[sin] = [ 0 $&amp 1.00g ]
alter @vif2[sin] = [ 0 $&amp 1.10g ]
tran 1p 12n 0 1p
write twotone_lo.raw v(outp) v(outn)

let amp = sqrt(800e-3 * 10^(pin_high / 10))
alter @vif1[sin] = [ 0 $&amp 1.00g ]
alter @vif2[sin] = [ 0 $&amp 1.10g ]
tran 1p 12n 0 1p
write twotone_hi.raw v(outp) v(outn)
.endc
.end
