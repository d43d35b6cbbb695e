gadmix quad alone, 13 GHz LO feedthrough with equal emitter currents
* The emitter sources carry 10 mA a side and no IF, with the triplet's collector capacitance
* (0.56 pF a side on the schematic), so what reaches the output at 13 GHz is the quad's own
* imbalance. cdelta moves capacitance from CN to CP, for the triplet's budget.
* The base drive and the loads are those of quad_conversion.
.param idc=10m lo_amp=0.22 base_level={vdd - 0.92} cdelta=0

vcc vcc 0 {vdd}

* emitter sources
iep cp 0 {idc}
ien cn 0 {idc}
rep cp 0 5k
ren cn 0 5k
cep cp 0 {560f + cdelta/2}
cen cn 0 {560f - cdelta/2}

* base drive
vlop lop 0 dc {base_level} sin({base_level} {lo_amp} 13g)
vlon lon 0 dc {base_level} sin({base_level} {-lo_amp} 13g)
rlop lop qbp 80
rlon lon qbn 80

xdut cp cn qbp qbn outp outn 0 quad

* collector loads and the output load
rlp vcc outp 78
rln vcc outn 78
rload outp outn 100
cloadp outp 0 50f
cloadn outn 0 50f

* The 13 GHz phasor is taken over 1 ns (13 periods) after 2 ns of settling.
.control
save v(outp) v(outn) v(cp) v(cn)
tran 0.5p 3n 0 0.5p
let output = v(outp) - v(outn)
let in_phase = output * cos(2 * pi * 13e9 * time)
let quadrature = output * sin(2 * pi * 13e9 * time)
meas tran in_phase_area integ in_phase from=2n to=3n
meas tran quadrature_area integ quadrature from=2n to=3n
let common = v(cp) + v(cn)
let doubled_in_phase = common * cos(2 * pi * 26e9 * time)
let doubled_quadrature = common * sin(2 * pi * 26e9 * time)
meas tran doubled_in_phase_area integ doubled_in_phase from=2n to=3n
meas tran doubled_quadrature_area integ doubled_quadrature from=2n to=3n
let lo_peak = 2 * sqrt(in_phase_area^2 + quadrature_area^2) / 1n
let lo_feedthrough_dbm = 10 * log10(lo_peak^2 / (2 * 100) / 1m)
let emitter_26g_mv = 1000 * sqrt(doubled_in_phase_area^2 + doubled_quadrature_area^2) / 1n
print lo_feedthrough_dbm emitter_26g_mv
.endc
