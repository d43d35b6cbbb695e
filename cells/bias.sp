* gadmix PTAT bias cell
.subckt bias VCC ICEN IOA IOB IOK VBN IFB LOB GND

* delta-VBE core
* The kit draws each instance's emitter area apart (10 % sigma, whatever its Nx), so only
* more instances average the VBE mismatch: 4 against 32 halve the sigma of one against eight.
xq1_1 base base GND GND npn13G2 Nx=1 ; four units, 6.25 uA each
xq1_2 base base GND GND npn13G2 Nx=1
xq1_3 base base GND GND npn13G2 Nx=1
xq1_4 base base GND GND npn13G2 Nx=1
xq2_1 collector base emitter GND npn13G2 Nx=1 ; 32 units keep the ratio of 8, VT ln(8) across rcore
xq2_2 collector base emitter GND npn13G2 Nx=1
xq2_3 collector base emitter GND npn13G2 Nx=1
xq2_4 collector base emitter GND npn13G2 Nx=1
xq2_5 collector base emitter GND npn13G2 Nx=1
xq2_6 collector base emitter GND npn13G2 Nx=1
xq2_7 collector base emitter GND npn13G2 Nx=1
xq2_8 collector base emitter GND npn13G2 Nx=1
xq2_9 collector base emitter GND npn13G2 Nx=1
xq2_10 collector base emitter GND npn13G2 Nx=1
xq2_11 collector base emitter GND npn13G2 Nx=1
xq2_12 collector base emitter GND npn13G2 Nx=1
xq2_13 collector base emitter GND npn13G2 Nx=1
xq2_14 collector base emitter GND npn13G2 Nx=1
xq2_15 collector base emitter GND npn13G2 Nx=1
xq2_16 collector base emitter GND npn13G2 Nx=1
xq2_17 collector base emitter GND npn13G2 Nx=1
xq2_18 collector base emitter GND npn13G2 Nx=1
xq2_19 collector base emitter GND npn13G2 Nx=1
xq2_20 collector base emitter GND npn13G2 Nx=1
xq2_21 collector base emitter GND npn13G2 Nx=1
xq2_22 collector base emitter GND npn13G2 Nx=1
xq2_23 collector base emitter GND npn13G2 Nx=1
xq2_24 collector base emitter GND npn13G2 Nx=1
xq2_25 collector base emitter GND npn13G2 Nx=1
xq2_26 collector base emitter GND npn13G2 Nx=1
xq2_27 collector base emitter GND npn13G2 Nx=1
xq2_28 collector base emitter GND npn13G2 Nx=1
xq2_29 collector base emitter GND npn13G2 Nx=1
xq2_30 collector base emitter GND npn13G2 Nx=1
xq2_31 collector base emitter GND npn13G2 Nx=1
xq2_32 collector base emitter GND npn13G2 Nx=1
xrcore emitter GND GND rppd w=2u l=16.75u ; 2.2 kohm, 25 uA a branch and 400 uA at ICEN
xmn1 ncascode ncascode base GND sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; same as xmn2, so q2 collector sits at q1 VBE
xmn2 pgate ncascode collector GND sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; keeps q2 VCE near 0.7 V

* pmos mirror
xmp_ref ref_mid pgate VCC VCC sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 25 uA unit, VSG 1.25 V, long for matching
xmc_ref pgate pcascode ref_mid VCC sg13_hv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; cascode at half the main width
xmp_core core_mid pgate VCC VCC sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; one unit
xmc_core ncascode pcascode core_mid VCC sg13_hv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; matches xmc_ref
xmp_vbn vbn_mid pgate VCC VCC sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; two units, 50 uA
xmc_vbn VBN pcascode vbn_mid VCC sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; two units

* cascode bias
xmp_bias pcascode pcascode VCC VCC sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; VSG 0.9 V above the mains, which keep 0.6 V VSD
xmn_bias pcascode VBN GND GND sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; about 15 uA

* vbn reference
xmn_vbn VBN VBN GND GND sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; the 50 uA unit that every VBN sink copies

* outputs
xmp_cen cen_mid pgate VCC VCC sg13_hv_pmos w=160u l=2u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u ; 16 units, 0.40 mA
xmc_cen ICEN pcascode cen_mid VCC sg13_hv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u ; 16 units
xmp_ioa ioa_mid pgate VCC VCC sg13_hv_pmos w=200u l=2u ng=20 as=41.8p ad=38.0p ps=233.4u pd=207.6u ; 20 units, 0.50 mA
xmc_ioa IOA pcascode ioa_mid VCC sg13_hv_pmos w=100u l=1u ng=10 as=22.8p ad=19.0p ps=129.5u pd=103.8u ; 20 units
xmp_iob iob_mid pgate VCC VCC sg13_hv_pmos w=200u l=2u ng=20 as=41.8p ad=38.0p ps=233.4u pd=207.6u ; 20 units, 0.50 mA
xmc_iob IOB pcascode iob_mid VCC sg13_hv_pmos w=100u l=1u ng=10 as=22.8p ad=19.0p ps=129.5u pd=103.8u ; 20 units
* The trickle holds the outer reference at a VBE in the low-power range, so its
* collector never sits at 0 V; the tails themselves are off then.
xmp_iok iok_mid pgate VCC VCC sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 0.8 unit, 20 uA
xmc_iok IOK pcascode iok_mid VCC sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* lo bias level
xrlob VCC LOB GND rppd w=2u l=15.1u ; 2 kohm, a PTAT 0.2 V that lowers the limiter emitters most when hot, where their VBE is smallest
xmc_lob LOB ncascode lob_mid GND sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; holds the sink VDS near VBN
xmn_lob lob_mid VBN GND GND sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; two units, 100 uA

* if bias level
* Two VBE above ground, from a diode stack on 16 units of PTAT current, so the tail
* collectors sit one VBE up at any supply and an off outer tail's collector, held just under
* IFB, stays below 1.5 V.
xmp_ifb ifb_mid pgate VCC VCC sg13_hv_pmos w=160u l=2u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u ; 16 units, 0.40 mA
xmc_ifb IFB pcascode ifb_mid VCC sg13_hv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u ; 16 units
xqifb2 IFB IFB ifb_diode GND npn13G2 Nx=4 ; 100 uA a unit lifts the tail collectors 20 mV above the triplet density
xqifb1 ifb_diode ifb_diode GND GND npn13G2 Nx=4
xcifb IFB GND cap_cmim w=30u l=30u ; keeps the IF common mode quiet at 2 GHz

* start-up
* With no current, start sits at VCC and pulls both pgate and pcascode down. The PMOS
* cascodes need pcascode too, so a kick on pgate alone leaves the cell dead.
xmp_pullup start GND VCC VCC sg13_hv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; about 2 uA, the only current once started
xmn_sense start VBN GND GND sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sinks far more than the pull-up once VBN is up
xmn_kick pgate start base GND sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum size, off by 0.7 V once started
xmn_kick_cascode pcascode start GND GND sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum size

* wire loads
xcw_pgate pgate GND cparasitic c=20f
xcw_pcascode pcascode GND cparasitic c=20f
xcw_vbn VBN GND cparasitic c=20f
xcw_icen ICEN GND cparasitic c=20f
xcw_ioa IOA GND cparasitic c=20f
xcw_iob IOB GND cparasitic c=20f
xcw_iok IOK GND cparasitic c=20f
xcw_ifb IFB GND cparasitic c=20f
xcw_lob LOB GND cparasitic c=20f

.ends bias
