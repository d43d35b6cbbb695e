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

* wire loads from the floorplan sketch
* Estimates for the runs between blocks (doc/floorplan.md), to be removed once a top level is
* drawn. QBP and QBN have none here, because the LO buffer's own 20 fF exceeds their runs.
xcw_cp CP GND cparasitic c=1.6f
xcw_cn CN GND cparasitic c=1.3f
xcw_outp OUTP GND cparasitic c=1.1f
xcw_outn OUTN GND cparasitic c=1.4f
xcw_ifp IFP GND cparasitic c=15.6f
xcw_ifn IFN GND cparasitic c=0.8f
xcw_ec EC GND cparasitic c=1.3f
xcw_ea EA GND cparasitic c=8.6f
xcw_eb EB GND cparasitic c=8.9f
xcw_rc RC GND cparasitic c=5.2f
xcw_ro RO GND cparasitic c=5.0f
xcw_rob ROB GND cparasitic c=1.6f
xcw_vbn VBN GND cparasitic c=3.5f
xcw_ioa IOA GND cparasitic c=3.5f
xcw_iob IOB GND cparasitic c=3.5f
xcw_ifb IFB GND cparasitic c=32.8f
xcw_lob LOB GND cparasitic c=32.9f
xcw_vls VLS GND cparasitic c=20.3f

.ends gadmix
