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
* Eight units a side. When the LO starts, each side's dissipation falls by about 0.6 mW,
* because the loads take the I^2 R that the balanced pair left in the devices. The units'
* 5 ns thermal settling then moves the LO phase and amplitude through the FFT window and
* leaks each output tone into its neighbouring bins. Eight units a side quarter the
* temperature step of the two-unit pair and keep the units far from high injection.
xqlp1 COLN FEP TAIL GND npn13G2 Nx=1
xqlp2 COLN FEP TAIL GND npn13G2 Nx=1
xqlp3 COLN FEP TAIL GND npn13G2 Nx=1
xqlp4 COLN FEP TAIL GND npn13G2 Nx=1
xqlp5 COLN FEP TAIL GND npn13G2 Nx=1
xqlp6 COLN FEP TAIL GND npn13G2 Nx=1
xqlp7 COLN FEP TAIL GND npn13G2 Nx=1
xqlp8 COLN FEP TAIL GND npn13G2 Nx=1
xqln1 COLP FEN TAIL GND npn13G2 Nx=1
xqln2 COLP FEN TAIL GND npn13G2 Nx=1
xqln3 COLP FEN TAIL GND npn13G2 Nx=1
xqln4 COLP FEN TAIL GND npn13G2 Nx=1
xqln5 COLP FEN TAIL GND npn13G2 Nx=1
xqln6 COLP FEN TAIL GND npn13G2 Nx=1
xqln7 COLP FEN TAIL GND npn13G2 Nx=1
xqln8 COLP FEN TAIL GND npn13G2 Nx=1

* limiter tail reference
* The tail current is a VBE over an rppd, so it does not follow VCC, and the LO swing at the
* quad bases (a tail current times an rppd load) stays near 0.34 V over supply, temperature
* and the resistor corners. The tail followed VCC before, and 3.6 V carried 30 % more swing
* and a larger thermal step than 3.0 V. The base sits on a two-diode stack of its own: taken
* from the IF bias, the reference followed the triplet's base current after the LO started
* and moved the tail by 0.01 %.
xrs VCC REFB GND rppd w=1u l=38u ; about 10 kohm, 0.17 mA in the stack
xqs2 REFB REFB refm GND npn13G2 Nx=1
xqs1 refm refm GND GND npn13G2 Nx=1
xcs REFB GND cap_cmim w=10u l=10u
xqr ref_c REFB ref_e GND npn13G2 Nx=1 ; 0.5 mA through 1.55 kohm at tt
xrr ref_e GND GND rppd w=2u l=12u
* The cascode from the 3 VBE node holds the reference below VCE 1.5 V at 3.6 V. The
* reference keeps V(BASE3) - VGS - V(ref_e), which is least hot at 3.0 V with slow MOS, so
* the cascode runs near threshold (400 um at the thick-oxide minimum length of 0.45 um)
* to leave 0.41 V there.
xmcr ref_d BASE3 ref_c GND sg13_hv_nmos w=400u l=0.45u ng=40 as=84.8p ad=83.6p ps=490.4u pd=481.8u
xmpr ref_d ref_d VCC VCC sg13_hv_pmos w=100u l=1u ng=10 as=22.8p ad=19.0p ps=129.5u pd=103.8u
xmpo TG ref_d VCC VCC sg13_hv_pmos w=400u l=1u ng=40 as=84.8p ad=83.6p ps=490.4u pd=481.8u ; four times the reference

* limiter tail
* The tail drain carries the LO at twice its frequency and pumps charge into the gate through
* the gate-drain capacitance. A 0.5 mA diode let the gate drift by 0.8 mV for a few ns after
* the LO started, which moved the LO drive and the gain by 0.02 %; at 2 mA the drift is gone
* within a nanosecond.
* Diode of 40 units against 110 in the tail: 5.4 mA at tt.
xmtg TG TG GND GND sg13_hv_nmos w=160u l=1u ng=40 as=30.3p ad=29.3p ps=191.5u pd=174.9u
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

* quad-base level
* The quad bases take the LO from the limiter through cmim, and their DC level from a
* divider between the limiter collector, VCC and a ground-referenced 3 VBE node. The
* level moves at about half the supply slope and with VBE, which splits the
* output-to-tail voltage between quad and triplet at every supply and temperature. The
* limiter's share (a quarter) lets a static LO steer the quad. The 0.56 kohm source and
* 1.3 pF give a time constant under a nanosecond.
xcsp QBP COLP cap_cmim w=28u l=28u
xcsn QBN COLN cap_cmim w=28u l=28u
xrsp COLP QBP GND rppd w=2u l=18.2u
xrsn COLN QBN GND rppd w=2u l=18.2u
xrup VCC QBP GND rppd w=2u l=13.0u
xrun VCC QBN GND rppd w=2u l=13.0u
xrdp QBP BASE3 GND rppd w=2u l=9.5u
xrdn QBN BASE3 GND rppd w=2u l=9.5u

* 3 VBE node
* Carries both dividers' current, about 0.4 mA in the linear range and 0.55 mA in the
* low-power range; the LO on the two sides cancels here.
xqd3 BASE3 BASE3 base2 GND npn13G2 Nx=8
xqd2 base2 base2 base1 GND npn13G2 Nx=8
xqd1 base1 base1 GND GND npn13G2 Nx=8
xcd BASE3 GND cap_cmim w=20u l=20u

* linear-range sinks
* Eight units of the VLS reference, 0.4 mA in the linear range, lower the quad bases by
* about 0.22 V. With six units the quad's VCE fell to 0.32 V at fast_hot and 3.0 V, where
* the -25 dBm tones' IM3 rose 5 dB and the linear pair was rejected; the triplet keeps
* 0.59 V there. Each sink is cascoded from the IF bias level, a quiet low-impedance node,
* so that the LO on the quad bases does not reach the VLS line and, through the range
* switch, VBN.
xmsp QBP_SINK VLS GND GND sg13_hv_nmos w=32u l=1u ng=8 as=7.3p ad=6.5p ps=41.5u pd=36.0u
xmsn QBN_SINK VLS GND GND sg13_hv_nmos w=32u l=1u ng=8 as=7.3p ad=6.5p ps=41.5u pd=36.0u
xmcp QBP IFB QBP_SINK GND sg13_hv_nmos w=32u l=0.5u ng=8 as=7.3p ad=6.5p ps=41.5u pd=36.0u
xmcn QBN IFB QBN_SINK GND sg13_hv_nmos w=32u l=0.5u ng=8 as=7.3p ad=6.5p ps=41.5u pd=36.0u

* wire loads
xcw_qbp QBP GND cparasitic c=20f
xcw_qbn QBN GND cparasitic c=20f

.ends lo_buffer
