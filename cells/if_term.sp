* gadmix IF termination
.subckt if_term IFP IFN IFB GND
* Two 50 ohm halves make the 100 ohm differential match; the centre tap carries the
* triplet's base current from the IF bias, so it sees only the common-mode 25 ohm.
xrp IFP IFB GND rppd w=6u l=0.895u
xrn IFN IFB GND rppd w=6u l=0.895u
.ends if_term
