* Block with a thin-oxide and a thick-oxide switch

.subckt block in inb vcc VSS
xmthin inb in mid VSS sg13_lv_nmos w=1u l=0.13u
xmthick mid in VSS VSS sg13_hv_nmos w=0.3u l=1u
.ends block
