gadmix model two-tone, either range
* The command writes model_dut.inc (the model card and a gadmix wrapper around it) and
* sets range_v, pin_dbm and pin_high. Source, load and levels are the two-tone benches' own.
.include model_dut.inc
.include benches/twotone.inc

* The pair state nodes carry the IM3 some 70 dB under the fundamental, which the
* transistor benches' reltol of 1e-5 leaves in the noise (2 to 4 dB high at -35 dBm).
* At tt with the quad's cubic, the IM3 at -35 dBm moved by 1.0 dB from reltol 1e-7 to 1e-9,
* 0.16 dB from 1e-9 to 1e-10 and 0.04 dB from 1e-10 to 1e-11. The command sets reltol=1e-10
* for the test levels and the compression decks' 1e-7 for pairs above them.
