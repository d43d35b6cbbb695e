gadmix two-tone, low-power range
.include cells/gadmix.sp
.param range_v=0
.param pin_dbm=-40
.control
set pin_high = -30
.endc
.include benches/twotone.inc
.include benches/npn_nodes.inc
