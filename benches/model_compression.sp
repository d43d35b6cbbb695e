gadmix model compression, one 1.00 GHz tone, either range
* The command writes model_dut.inc and sets range_v and the list of levels.
.include model_dut.inc
.param pin_dbm=-40
.param vs1={sqrt(8*100*1e-3*10**(pin_dbm/10))} vs2=0 lo_amp=0.894 lo_dc=0
.include benches/mixer_io.inc

vrange range_drive 0 {range_v}
rrange range_drive range 1k

.save v(outp) v(outn)
.option reltol=1e-7 abstol=1e-15 vntol=1e-9

.control
set filetype=binary
foreach level $levels
  alterparam pin_dbm = $level
  reset
  tran 0.5p 12n 0 0.5p
  write compression_{$level}.raw
end
.endc
