gadmix model blocks: tails, triplet DC transfer and IF input
* Bias, range control and tails are the real cells, so each tail carries what it carries
* in the mixer. The collectors are held where the quad holds them, the IF rests on the IF
* bias through the termination, and zero-volt sources read every tail. The command sets
* the DC offsets at which the differential IF input admittance is taken in each range.
* Away from zero the pins draw a common-mode current too, which the floating source
* does not carry, so the admittance is that of the pins' difference current.
.param range_v={vdd}

vcc vcc 0 {vdd}
vrange range 0 {range_v}
xbias vcc rc ioa iob ro vbn ifb lob 0 bias
xrange vcc range vbn vls ioa iob ro rob ea_tail eb_tail 0 range_ctl
xtails ec_tail ea_tail eb_tail rc ro rob 0 tails
xtriplet cp cn ifp ifn ec ea eb 0 triplet
xifterm ifp ifn ifb 0 if_term
vec ec ec_tail 0
vea ea ea_tail 0
veb eb eb_tail 0

* the LO bias feeds only the follower base currents in the mixer
rlob lob 0 100k

* differential input around the IF bias level
vin vin 0 0 ac 1
bp ifp_drive 0 v={v(ifb) + v(vin)/2}
bn ifn_drive 0 v={v(ifb) - v(vin)/2}
vmp ifp_drive ifp 0
vmn ifn_drive ifn 0

vcp vcp cp 0
vcn vcn cn 0
vhold vcp 0 {vdd-1.75}
vholdn vcn 0 {vdd-1.75}

* KLU loses the DC sweep's operating point on this netlist, while the default
* solver holds it; these runs are short, so its speed does not matter here.
.option sparse

.control
set filetype=binary
save i(vcp) i(vcn) i(vec) i(vea) i(veb) i(vmp) i(vmn) v(ifp) v(ifn)
op
print i(vec) i(vea) i(veb) i(vcp) i(vcn) > tails_linear.txt
foreach offset $offsets
  alter vin dc = $offset
  ac lin 1 1.05g 1.05g
  let input_admittance = (i(vmp) - i(vmn))/(2*(v(ifp) - v(ifn)))
  wrdata admittance_linear_{$offset}.txt real(input_admittance) imag(input_admittance)
end
alter vin dc = 0
dc vin -0.4 0.4 2m
write transfer_linear.raw

alterparam range_v = 0
reset
save i(vcp) i(vcn) i(vec) i(vea) i(veb) i(vmp) i(vmn) v(ifp) v(ifn)
op
print i(vec) i(vea) i(veb) i(vcp) i(vcn) > tails_lowpower.txt
foreach offset $offsets
  alter vin dc = $offset
  ac lin 1 1.05g 1.05g
  let input_admittance = (i(vmp) - i(vmn))/(2*(v(ifp) - v(ifn)))
  wrdata admittance_lowpower_{$offset}.txt real(input_admittance) imag(input_admittance)
end
alter vin dc = 0
dc vin -0.4 0.4 2m
write transfer_lowpower.raw
.endc
