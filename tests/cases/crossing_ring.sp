Small ring of the crossing bench's raw file reader
vsupply vcc 0 2.5
vp ckv_p 0 sin(1.6 0.3 1g)
vn ckv_n 0 sin(1.6 -0.3 1g)
r1 vcc mid 1k
r2 mid 0 1k
.control
set filetype=binary
save v(ckv_p) v(ckv_n) v(mid)
tran 10p 2n 0 10p
write crossing_ring.raw
.endc
.end
