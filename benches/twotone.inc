* two-tone testbench body, shared by the linear and low-power decks
.param vs1={sqrt(8*100*1e-3*10**(pin_dbm/10))} vs2={vs1} lo_amp=0.894 lo_dc=0
.include mixer_io.inc

* range pin through a source impedance
vrange range_drive 0 {range_v}
rrange range_drive range 1k

.save v(outp) v(outn)
.option reltol=1e-5

.control
set filetype=binary
* A 1 ps step limit gave OIP3, gain and IM3 slopes within 0.01 dB, and the upconvert floor within
* 0.5 dB, of a 0.5 ps limit at the three corners, for 0.6 of the CPU time. At 2 ps the rejected
* steps took back most of the saving.
tran 1p 12n 0 1p
write twotone_lo.raw
alterparam pin_dbm = $pin_high
reset
tran 1p 12n 0 1p
write twotone_hi.raw
.endc
