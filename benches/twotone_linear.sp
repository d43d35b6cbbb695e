gadmix two-tone, linear range
.include cells/gadmix.sp
.param range_v={vdd}
.param pin_dbm=-35
.control
set pin_high = -25
.endc
.include benches/twotone.inc
.include benches/npn_nodes.inc
