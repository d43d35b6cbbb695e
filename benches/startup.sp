gadmix bias cell start-up from a dead supply

.param ramp=10n
.option method=gear reltol=1e-4

* dc sets the operating point and the ramp drives both transients
vcc vcc 0 dc {vdd} pwl(0 0 {ramp} {vdd})

xbias vcc icen ioa iob iok vbn ifb lob 0 bias

* centre tail reference
vmon icen icen_load 0
xload_icen_1 icen_load icen_load 0 0 npn13G2 Nx=1
xload_icen_2 icen_load icen_load 0 0 npn13G2 Nx=1
xload_icen_3 icen_load icen_load 0 0 npn13G2 Nx=1
xload_icen_4 icen_load icen_load 0 0 npn13G2 Nx=1
xload_icen_5 icen_load icen_load 0 0 npn13G2 Nx=1
xload_icen_6 icen_load icen_load 0 0 npn13G2 Nx=1
xload_icen_7 icen_load icen_load 0 0 npn13G2 Nx=1
xload_icen_8 icen_load icen_load 0 0 npn13G2 Nx=1

* outer tail references
vioa ioa ioa_load 0
xload_ioa_1 ioa_load ioa_load 0 0 npn13G2 Nx=1
xload_ioa_2 ioa_load ioa_load 0 0 npn13G2 Nx=1
xload_ioa_3 ioa_load ioa_load 0 0 npn13G2 Nx=1
xload_ioa_4 ioa_load ioa_load 0 0 npn13G2 Nx=1
xload_ioa_5 ioa_load ioa_load 0 0 npn13G2 Nx=1
xload_ioa_6 ioa_load ioa_load 0 0 npn13G2 Nx=1
xload_ioa_7 ioa_load ioa_load 0 0 npn13G2 Nx=1
xload_ioa_8 ioa_load ioa_load 0 0 npn13G2 Nx=1
viob iob iob_load 0
xload_iob_1 iob_load iob_load 0 0 npn13G2 Nx=1
xload_iob_2 iob_load iob_load 0 0 npn13G2 Nx=1
xload_iob_3 iob_load iob_load 0 0 npn13G2 Nx=1
xload_iob_4 iob_load iob_load 0 0 npn13G2 Nx=1
xload_iob_5 iob_load iob_load 0 0 npn13G2 Nx=1
xload_iob_6 iob_load iob_load 0 0 npn13G2 Nx=1
xload_iob_7 iob_load iob_load 0 0 npn13G2 Nx=1
xload_iob_8 iob_load iob_load 0 0 npn13G2 Nx=1
viok iok iok_load 0
xload_iok_1 iok_load iok_load 0 0 npn13G2 Nx=1

* level and gate loads
xload_vbn vbn_drain vbn 0 0 sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vvbn vbn_drain 0 1
rload_lob lob 0 330k

.control
set filetype=binary

* operating point
op
let icen_op_ua = i(vmon)*1e6
print icen_op_ua
write startup_op.raw i(vmon)

* 10 ns ramp
* uic starts from every node at 0 V, which is the dead supply itself. It also avoids an
* operating point at 0 V, which needs gmin stepping and warns on every rppd.
save i(vmon) v(vcc)
tran 2n 40u 0 20n uic
let icen_fast_ua = i(vmon)[length(i(vmon))-1]*1e6
print icen_fast_ua
write startup_fast.raw i(vmon) v(vcc)

* 100 us ramp
alterparam ramp=100u
reset
save i(vmon) v(vcc)
tran 10n 140u 0 100n uic
let icen_slow_ua = i(vmon)[length(i(vmon))-1]*1e6
print icen_slow_ua
write startup_slow.raw i(vmon) v(vcc)
.endc

.end
