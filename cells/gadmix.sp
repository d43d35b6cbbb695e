* gadmix top level
.subckt gadmix VCC GND IFP IFN LOP LON OUTP OUTN RANGE

* bias and range control
* The reference trickle goes straight to the shared outer reference, behind the range switches.
xbias VCC RC IOA IOB RO VBN IFB LOB GND bias
xrange VCC RANGE VBN VLS IOA IOB RO ROB EA EB GND range_ctl

* IF transconductor
xifterm IFP IFN IFB GND if_term
xtriplet CP CN IFP IFN EC EA EB GND triplet
xtails EC EA EB RC RO ROB GND tails

* LO path and switching quad
xlo VCC LOP LON LOB IFB VLS QBP QBN GND lo_buffer
xquad CP CN QBP QBN OUTP OUTN GND quad
xloads VCC OUTP OUTN GND loads

.ends gadmix
