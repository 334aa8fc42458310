* two-finger source and a lone switch, as Magic writes them
.subckt cell a g b VSS
X0 VSS g a VSS sg13_lv_nmos ad=62.5f pd=0.74u as=0.1075p ps=1.34u w=0.25u l=2u pre_layout=0
X1 a g VSS VSS sg13_lv_nmos ad=62.5f pd=0.74u as=62.5f ps=0.74u w=0.25u l=2u pre_layout=0
X2 b g a VSS sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=0.13u pre_layout=0
Cw0 a VSS 1.5e-15
.ends cell
