gadmix two-tone, low-power range, 1.10 GHz tone turned by +240 degrees
.include cells/gadmix.sp
.param range_v=0
.param pin_dbm=-40
.control
set pin_high = -30
.endc
.include benches/twotone.inc

* A delay of (1 - phase/360) periods turns the tone by +phase and leaves it at zero until
* then, so every run starts from the same operating point.
.param if2_delay={(1-240/360)/1.1e9}
