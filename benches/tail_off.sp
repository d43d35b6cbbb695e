gadmix outer tail currents in both ranges

* Two copies of bias, range control, tails and triplet, one in each range, with the IF
* at rest and the triplet collectors held where the quad holds them.
vcc vcc 0 {vdd}
vlinear linear 0 {vdd}

xbias1 vcc rc1 ioa1 iob1 ro1 vbn1 ifb1 lob1 0 bias
xrange1 vcc linear vbn1 vls1 ioa1 iob1 ro1 rob1 ea_tail1 eb_tail1 0 range_ctl
xtails1 ec1 ea_tail1 eb_tail1 rc1 ro1 rob1 0 tails
xtriplet1 cp cn ifp1 ifn1 ec1 ea1 eb1 0 triplet
xifterm1 ifp1 ifn1 ifb1 0 if_term
rlob1 lob1 0 100k
vea1 ea1 ea_tail1 0
veb1 eb1 eb_tail1 0

xbias2 vcc rc2 ioa2 iob2 ro2 vbn2 ifb2 lob2 0 bias
xrange2 vcc 0 vbn2 vls2 ioa2 iob2 ro2 rob2 ea_tail2 eb_tail2 0 range_ctl
xtails2 ec2 ea_tail2 eb_tail2 rc2 ro2 rob2 0 tails
xtriplet2 cp cn ifp2 ifn2 ec2 ea2 eb2 0 triplet
xifterm2 ifp2 ifn2 ifb2 0 if_term
rlob2 lob2 0 100k
vea2 ea2 ea_tail2 0
veb2 eb2 eb_tail2 0

vcp cp 0 {vdd-1.75}
vcn cn 0 {vdd-1.75}

.control
op
let outer_a_linear_ua = i(vea1)*1e6
let outer_b_linear_ua = i(veb1)*1e6
let outer_a_lowpower_ua = i(vea2)*1e6
let outer_b_lowpower_ua = i(veb2)*1e6
* larger of the two off currents over the smaller of the two on currents
let off_a = abs(outer_a_lowpower_ua)
let off_b = abs(outer_b_lowpower_ua)
let worst_off = (off_a + off_b + abs(off_a - off_b))/2
let weakest_on = (outer_a_linear_ua + outer_b_linear_ua - abs(outer_a_linear_ua - outer_b_linear_ua))/2
let outer_lowpower_pct = 100*worst_off/weakest_on
print outer_a_linear_ua outer_b_linear_ua outer_a_lowpower_ua outer_b_lowpower_ua
print outer_lowpower_pct
.endc
