* gadmix LO buffer
.subckt lo_buffer VCC LOP LON LOB IFB VLS QBP QBN GND

* LO termination
* 50 ohm halves make the 100 ohm match, and wide bars keep the head resistance small
xrtp LOP LOB GND rppd w=8u l=1.27u
xrtn LON LOB GND rppd w=8u l=1.27u

* emitter followers
* one unit at 1 mA, well below its high-injection knee
xqfp VCC LOP FEP GND npn13G2 Nx=1
xqfn VCC LON FEN GND npn13G2 Nx=1
* 2.4 kohm from VCC - 0.9 V sets the 1 mA, which slews the limiter bases at 13 GHz
xrfp FEP GND GND rppd w=2u l=18.25u
xrfn FEN GND GND rppd w=2u l=18.25u

* limiter pair
* Two units a side. At the current peaks they reach high injection, which limits the
* peak and keeps the on side above 0.3 V when hot.
xqlp1 COLN FEP TAIL GND npn13G2 Nx=1
xqlp2 COLN FEP TAIL GND npn13G2 Nx=1
xqln1 COLP FEN TAIL GND npn13G2 Nx=1
xqln2 COLP FEN TAIL GND npn13G2 Nx=1

* limiter tail
* The tail has a local reference instead of the shared VBN line. The tail drain carries
* the LO at twice its frequency, and through the gate-drain capacitance it used to pump
* VBN, whose weak diode then drifted for tens of ns and moved every sink on the line.
* The local diode runs at 0.5 mA, so it settles within a nanosecond.
* 4.4 kohm from VCC sets 0.5 mA through the diode at tt.
xrtg VCC TG GND rppd w=2u l=34u
* Diode of 10 units against 110 in the tail: 5.5 mA at tt.
xmtg TG TG GND GND sg13_hv_nmos w=40u l=1u ng=10 as=7.72p ad=6.52p ps=48.72u pd=40.12u
xmt TAIL TG GND GND sg13_hv_nmos w=440u l=1u ng=110 as=84.8p ad=83.6p ps=490.4u pd=481.8u
* Holds the gate still against the tail's LO ripple.
xctg TG GND cap_cmim w=20u l=20u
* The tail capacitor holds the emitters at their mean over the LO cycle, so the pair
* conducts in pulses near the LO peaks. This raises the fundamental at the collectors
* by about a third and keeps the emitters from dipping at each crossing.
xct TAIL GND cap_cmim w=20u l=20u

* limiter loads
* 80 ohm loads put the collector pole near the LO frequency
xrlp CM COLP GND rppd w=6u l=1.578u
xrln CM COLN GND rppd w=6u l=1.578u
* The 104 ohm shared load rests the off collector 0.57 V below VCC, which keeps the
* limiter below 1.5 V when cold.
xrcm VCC CM GND rppd w=8u l=2.92u
* Bypass of the shared load. Without it the common-mode ripple at twice the LO
* frequency widens the limiter VCE range by about 0.1 V.
xccm VCC CM cap_cmim w=30u l=30u

* level shifters
* With the sinks off, the 2.65 kohm shifter and the 4.7 kohm pull-up put the quad bases
* at VCC - 0.5 V, and the 200 uA sinks lower them to VCC - 0.9 V. The pull-up holds the
* quad bases above the limiter collectors, which must sit low for the cold corner, and
* still passes two thirds of the static limiter swing to the quad.
xrsp COLP QBP GND rppd w=2u l=20.18u
xrsn COLN QBN GND rppd w=2u l=20.18u
xrup VCC QBP GND rppd w=1u l=17.91u
xrun VCC QBN GND rppd w=1u l=17.91u
* 1.9 pF, large against the 150 fF or so at each quad base
xcsp QBP COLP cap_cmim w=36u l=36u
xcsn QBN COLN cap_cmim w=36u l=36u
* Four units of the VLS reference, 200 uA in the linear range. Each sink is cascoded
* from the IF bias level, a quiet low-impedance node, so that the LO on the quad bases
* does not reach the VLS line and, through the range switch, VBN.
xmsp QBP_SINK VLS GND GND sg13_hv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmsn QBN_SINK VLS GND GND sg13_hv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmcp QBP IFB QBP_SINK GND sg13_hv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmcn QBN IFB QBN_SINK GND sg13_hv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* wire loads
xcw_qbp QBP GND cparasitic c=20f
xcw_qbn QBN GND cparasitic c=20f

.ends lo_buffer
