resistive divider for the raw-file reader
v1 in 0 dc 1 sin(0 1 1g)
r1 in out 1k
r2 out 0 3k
.control
set num_threads=1
tran 2p 2n
set filetype=ascii
write divider_tran_ascii.raw
set filetype=binary
write divider_tran_binary.raw
dc v1 -1 1 0.25
write divider_dc.raw
op
write divider_op.raw
.endc
.end
