* Block whose subcircuit is never closed

.subckt broken a b VCC VSS
xq a b e VSS npn13G2 Nx=1
xr e VSS VSS rppd w=1u l={9u * (2
