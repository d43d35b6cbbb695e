gadmix quad alone, 1.00 GHz emitter current up-converted by a 13 GHz base drive
* The emitter sources stand in for the triplet: 10 mA a side, 1 mA of IF, and the triplet's
* collector capacitance (0.56 pF a side on the schematic). The bases swing 0.22 V a side
* around VCC - 0.92 V through the limiter's 80 ohm loads, near what the LO buffer gives them.
.param idc=10m iif=1m lo_amp=0.22 base_level={vdd - 0.92}

vcc vcc 0 {vdd}

* emitter sources
vmcp cp cp_source 0
vmcn cn cn_source 0
iep cp_source 0 dc {idc} sin({idc} {iif} 1g)
ien cn_source 0 dc {idc} sin({idc} {-iif} 1g)
rep cp_source 0 5k
ren cn_source 0 5k
cep cp_source 0 560f
cen cn_source 0 560f

* base drive
vlop lop 0 dc {base_level} sin({base_level} {lo_amp} 13g)
vlon lon 0 dc {base_level} sin({base_level} {-lo_amp} 13g)
rlop lop qbp 80
rlon lon qbn 80

xdut cp cn qbp qbn outp outn 0 quad

* collector loads (78 ohm, as in the loads cell) and the output load
vmoutp load_p outp 0
vmoutn load_n outn 0
rlp vcc load_p 78
rln vcc load_n 78
rload load_p load_n 100
cloadp load_p 0 50f
cloadn load_n 0 50f

.control
set filetype=binary
tran 0.5p 3n 0 0.5p
write quad_conversion.raw i(vmcp) i(vmcn) i(vmoutp) i(vmoutn)
.endc
