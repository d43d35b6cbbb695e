* gadmix range control
.subckt range_ctl VCC RANGE VBN VLS IOA IOB RO ROB EA EB GND

* input buffer
* Two inverters: LP is high in the low-power range, LIN is high in the linear range.
* Long-channel pmos halves the crowbar current while RANGE crosses mid-rail.
xinv1p LP RANGE VCC VCC sg13_hv_pmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinv1n LP RANGE GND GND sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv2p LIN LP VCC VCC sg13_hv_pmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinv2n LIN LP GND GND sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* outer reference current
* The main outer current is steered, never left open: in the low-power range it is dumped
* to ground, so the bias cell's outputs stay in saturation and the range change settles at
* the speed of the mirrors, not of a recovering cascode. The switches drop 0.1 to 0.25 V
* at 0.5 mA, which the bias cell's cascoded outputs absorb.
xsa IOA LIN RO GND sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xda IOA LP GND GND sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xsb IOB LIN RO GND sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xdb IOB LP GND GND sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* outer tail base line
* The tails are cut on their base line, so the reference keeps its trickle and its
* collector stays a VBE above ground in both ranges. The series switch carries the base
* current of 28 tail cells, about 30 uA, for about 2 mV, the same for both tails.
xsbase RO LIN ROB GND sg13_hv_nmos w=80u l=0.45u ng=4 as=17.7p ad=15.2p ps=97.8u pd=78.2u
xdbase ROB LP GND GND sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* off-tail keepers
* About 1 uA from VBN out of each outer tail node in both ranges. With the tails off, the outer
* pairs' emitters would otherwise float on pA leakage, which after a cold start in the
* low-power range held the tail collectors above VCE 1.5 V for tens of microseconds.
* A trickle through the tails themselves, set by the reference diode at a few uA, was too
* slow a node and drifted after the LO started.
xka EA VBN GND GND sg13_hv_nmos w=0.5u l=6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xkb EB VBN GND GND sg13_hv_nmos w=0.5u l=6u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* level-shifter sink gate
* VLS follows VBN in the linear range and is held at ground in the low-power range.
xsl VBN LIN VLS GND sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdl VLS LP GND GND sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* control wiring
xcw_lin LIN GND cparasitic c=20f
xcw_lp LP GND cparasitic c=20f
xcw_rob ROB GND cparasitic c=20f
.ends range_ctl
