* gadmix LO buffer
.subckt lo_buffer VCC LOP LON LOB VBN VLS QBP QBN GND

* LO termination
* 50 ohm a half, so 100 ohm across the pins; wide bars keep the head resistance small
xrtp LOP LOB GND rppd w=8u l=1.27u
xrtn LON LOB GND rppd w=8u l=1.27u

* emitter followers
* One unit runs 1 mA, well below its high-injection knee.
xqfp VCC LOP FEP GND npn13G2 Nx=1
xqfn VCC LON FEN GND npn13G2 Nx=1
* 2.4 kohm from VCC - 0.9 V gives the 1 mA, enough to slew the limiter bases at 13 GHz
xrfp FEP GND GND rppd w=2u l=18.25u
xrfn FEN GND GND rppd w=2u l=18.25u

* limiter pair
* Two units a side rather than three: at the current peaks the units reach high
* injection, which limits the peak and keeps the on side above 0.3 V when hot.
xqlp1 COLN FEP TAIL GND npn13G2 Nx=1
xqlp2 COLN FEP TAIL GND npn13G2 Nx=1
xqln1 COLP FEN TAIL GND npn13G2 Nx=1
xqln2 COLP FEN TAIL GND npn13G2 Nx=1

* limiter tail
* 110 units of the VBN reference give 5.5 mA, the least that still puts 0.4 V of LO
* on the quad bases at the slow cold corner.
xmt TAIL VBN GND GND sg13_hv_nmos w=440u l=1u ng=110 as=84.8p ad=83.6p ps=490.4u pd=481.8u
* The tail capacitor holds the emitters at their mean over the LO cycle, so the pair
* conducts in pulses near the LO peaks. This raises the fundamental at the collectors
* by about a third and keeps the emitters from dipping at each crossing.
xct TAIL GND cap_cmim w=20u l=20u

* limiter loads
* 80 ohm loads, low enough that the collector pole sits near the LO frequency
xrlp CM COLP GND rppd w=6u l=1.578u
xrln CM COLN GND rppd w=6u l=1.578u
* 104 ohm shared: the off collector rests 0.57 V below VCC, which keeps the limiter
* below 1.5 V when cold
xrcm VCC CM GND rppd w=8u l=2.92u
* Bypass of the shared load. Without it the common-mode ripple at twice the LO
* frequency adds about 0.07 V to each end of the limiter VCE range.
xccm VCC CM cap_cmim w=30u l=30u

* level shifters
* 2.65 kohm from the collector and 4.7 kohm pull-up to VCC put the quad bases at
* VCC - 0.5 V with no sink current, above the limiter collectors, and VCC - 0.9 V with
* the 200 uA sinks on. The pull-up lets the limiter collectors sit low enough for the
* cold corner while the quad stays below 1.5 V when hot, and still passes about two
* thirds of the static limiter swing, enough to steer the quad fully.
xrsp COLP QBP GND rppd w=2u l=20.18u
xrsn COLN QBN GND rppd w=2u l=20.18u
xrup VCC QBP GND rppd w=1u l=17.91u
xrun VCC QBN GND rppd w=1u l=17.91u
* 1.9 pF against about 150 fF at each quad base
xcsp QBP COLP cap_cmim w=36u l=36u
xcsn QBN COLN cap_cmim w=36u l=36u
* four units of the VLS reference, 200 uA in the linear range
xmsp QBP VLS GND GND sg13_hv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmsn QBN VLS GND GND sg13_hv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* wire loads
xcw_qbp QBP GND cparasitic c=20f
xcw_qbn QBN GND cparasitic c=20f

.ends lo_buffer
