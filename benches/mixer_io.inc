* source and load network around the mixer
* Parameters from the deck: vs1, vs2 (IF tone peaks, open circuit), lo_amp, lo_dc (static LO).
* if2_delay holds back the 1.10 GHz tone. ngspice keeps the last .param of a name, so a deck
* that sets it must do so after this include.
.param if2_delay=0

vcc vcc 0 {vdd}

* IF tones 1.00 and 1.10 GHz from a floating 100 ohm source
vif1 if_a ifn dc 0 sin(0 {vs1} 1.0g)
vif2 if_b if_a dc 0 sin(0 {vs2} 1.1g {if2_delay})
rif if_b ifp 100

* LO 13 GHz through 100 ohm; 0.894 V open circuit is 0 dBm available
* A static LO ramps up over the first nanosecond from a zero operating point. With the
* quad steered hard at time zero, KLU found no operating point at fast_hot.
vlo lo_a lo_b dc 0 sin(0 {lo_amp} 13g)
vlo_static lo_b lon dc 0 pwl(0 0 1n {lo_dc})
rlo lo_a lop 100

xdut vcc 0 ifp ifn lop lon outp outn range gadmix

* output load
rload outp outn 100
cloadp outp 0 50f
cloadn outn 0 50f
