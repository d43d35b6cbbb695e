* gadmix PTAT bias cell
.subckt bias VCC ICEN IOA IOB IOAK IOBK VBN IFB LOB GND

* delta-VBE core
xq1 base base GND GND npn13G2 Nx=1 ; one unit at 25 uA
xq2_1 collector base emitter GND npn13G2 Nx=1 ; eight units give VT ln(8) across rcore
xq2_2 collector base emitter GND npn13G2 Nx=1
xq2_3 collector base emitter GND npn13G2 Nx=1
xq2_4 collector base emitter GND npn13G2 Nx=1
xq2_5 collector base emitter GND npn13G2 Nx=1
xq2_6 collector base emitter GND npn13G2 Nx=1
xq2_7 collector base emitter GND npn13G2 Nx=1
xq2_8 collector base emitter GND npn13G2 Nx=1
xrcore emitter GND GND rppd w=2u l=16.9u ; 2.2 kohm, 25 uA a branch and 400 uA at ICEN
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
xmp_ioa ioa_mid pgate VCC VCC sg13_hv_pmos w=144u l=2u ng=16 as=30.2p ad=27.5p ps=171.7u pd=152.1u ; 14.4 units, 0.36 mA
xmc_ioa IOA pcascode ioa_mid VCC sg13_hv_pmos w=72u l=1u ng=8 as=16.4p ad=13.7p ps=94.6u pd=75.0u ; 14.4 units
xmp_iob iob_mid pgate VCC VCC sg13_hv_pmos w=144u l=2u ng=16 as=30.2p ad=27.5p ps=171.7u pd=152.1u ; 14.4 units, 0.36 mA
xmc_iob IOB pcascode iob_mid VCC sg13_hv_pmos w=72u l=1u ng=8 as=16.4p ad=13.7p ps=94.6u pd=75.0u ; 14.4 units
xmp_ioak ioak_mid pgate VCC VCC sg13_hv_pmos w=60u l=2u ng=6 as=13.6p ad=10.6p ps=75.4u pd=54.8u ; six units, 150 uA
xmc_ioak IOAK pcascode ioak_mid VCC sg13_hv_pmos w=30u l=1u ng=3 as=6.8p ad=5.3p ps=37.7u pd=27.4u ; six units
xmp_iobk iobk_mid pgate VCC VCC sg13_hv_pmos w=60u l=2u ng=6 as=13.6p ad=10.6p ps=75.4u pd=54.8u ; six units, 150 uA
xmc_iobk IOBK pcascode iobk_mid VCC sg13_hv_pmos w=30u l=1u ng=3 as=6.8p ad=5.3p ps=37.7u pd=27.4u ; six units

* lo and if bias levels
* rshift adds VBE/rshift to the PTAT current in rlevel. The drop to IFB is then 1.3 VBE plus
* a PTAT part, and their drifts cancel to a few mV over -40 to 85 C.
xrlob VCC LOB GND rppd w=2u l=3.8u ; 0.53 kohm, 48 mV at 90 uA
xrlevel LOB level GND rppd w=1u l=31.4u ; 8.15 kohm, sets IFB at VCC - 1.5 V
xrshift level IFB GND rppd w=1u l=22.9u b=3 ; 25 kohm across the follower VBE
xmc_level level ncascode level_mid GND sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; holds the sink VDS near VBN, so the drop ignores VCC
xmn_level level_mid VBN GND GND sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; one unit, 50 uA
xrfollower VCC follower GND rppd w=2u l=9u ; 1.2 kohm keeps the follower VCE within 0.8 to 1.2 V
xqf_1 follower level IFB GND npn13G2 Nx=1 ; four units, 2 mV of emitter drop at 200 uA load
xqf_2 follower level IFB GND npn13G2 Nx=1
xqf_3 follower level IFB GND npn13G2 Nx=1
xqf_4 follower level IFB GND npn13G2 Nx=1
xmc_ifb IFB ncascode ifb_mid GND sg13_hv_nmos w=56u l=1u ng=14 as=11.8p ad=10.6p ps=69.92u pd=61.32u ; same density as xmc_level
xmn_ifb ifb_mid VBN GND GND sg13_hv_nmos w=28u l=1u ng=7 as=5.92p ad=5.92p ps=34.96u pd=34.96u ; seven units, so 0 to 200 uA of load moves IFB less than 30 mV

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
xcw_ioak IOAK GND cparasitic c=20f
xcw_iobk IOBK GND cparasitic c=20f
xcw_ifb IFB GND cparasitic c=20f
xcw_lob LOB GND cparasitic c=20f

.ends bias
