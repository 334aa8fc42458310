* Block with a high-voltage npn, whose limits the checks do not know

.subckt block a b VCC VSS
xq a b e VSS npn13G2v Nx=1
xr e VSS VSS rppd w=1u l=9u
.ends block
