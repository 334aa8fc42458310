* Area estimate test netlist

.subckt pair a b VDD VSS size=1u
xn a b VSS VSS sg13_lv_nmos w={2*size} l=0.13u ng=2 as=0.1p ad=0.1p
xq VDD a b VSS npn13G2 Nx=2 selft=0
.ends pair

.subckt top a b VDD VSS
xleft a b VDD VSS pair
xright a b VDD VSS pair size = 0.5u m=2
* resistor split over two lines
xr a VSS VSS rppd w=0.5u
+ l=10u
xc a VSS cap_cmim w=5u l=5u ; decoupling
xm a b VSS VSS sg13_lv_pmos w=1u l=0.13u m=3
cwire a VSS 5f
.ends top
