* Two-level block for the crossing bench's netlist reader

.subckt pair in_p in_n col_p col_n emit VCC VSS scale=1
xqp col_p in_p emit VSS npn13G2 Nx=2 ; pair
xqn col_n in_n emit VSS npn13G2
+ Nx=2
xml col_p gate VCC VCC sg13_lv_pmos w=1u l={0.13u * scale}
xrt emit VSS VSS rppd w=1u l=9u
cwire col_p VSS 2f
.ends pair

.subckt block a b VCC VSS
xone a b ca cb e1 VCC VSS pair scale=2
xtwo b a cc cd e2 VCC VSS pair
xmn e1 a 0 VSS sg13_lv_nmos w = 1u l = 0.13u
vtie ca cc 0
.ends block
