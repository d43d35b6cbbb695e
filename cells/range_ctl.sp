* gadmix range control
.subckt range_ctl VCC RANGE VBN VLS IOA IOB RO GND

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

* level-shifter sink gate
* VLS follows VBN in the linear range and is held at ground in the low-power range.
xsl VBN LIN VLS GND sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdl VLS LP GND GND sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* control wiring
xcw_lin LIN GND cparasitic c=20f
xcw_lp LP GND cparasitic c=20f
.ends range_ctl
