* gadmix output loads
.subckt loads VCC OUTP OUTN GND
* 78 ohm drops 0.9 V at the 11.45 mA of one side in the linear range. Wide bars keep
* the current density low and the head resistance small.
xrp VCC OUTP GND rppd w=8u l=2.15u
xrn VCC OUTN GND rppd w=8u l=2.15u
.ends loads
