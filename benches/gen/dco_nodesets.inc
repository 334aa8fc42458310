.nodeset v(band0)=1.2 v(band1)=1.2 v(band2)=1.2 v(band3)=1.2 v(band4)=1.2
.nodeset v(band5)=1.2 v(band6)=1.2 v(band7)=1.2 v(band8)=1.2 v(band9)=1.2
.nodeset v(band10)=1.2 v(band11)=1.2 v(band12)=1.2 v(band13)=1.2 v(band14)=1.2
.nodeset v(band15)=1.2 v(band16)=1.8521e-11 v(band17)=1.8521e-11 v(band18)=1.8521e-11 v(band19)=1.8521e-11
.nodeset v(band20)=1.8521e-11 v(band21)=1.8521e-11 v(band22)=1.8521e-11 v(band23)=1.8521e-11 v(band24)=1.8521e-11
.nodeset v(band25)=1.8521e-11 v(band26)=1.8521e-11 v(band27)=1.8521e-11 v(band28)=1.8521e-11 v(band29)=1.8521e-11
.nodeset v(band30)=1.8521e-11 v(ckv_n)=1.6345 v(ckv_p)=1.6345 v(clk_out_n)=1.1438 v(clk_out_p)=1.1438
.nodeset v(half_n)=1.5769 v(half_p)=1.5756 v(lsb0)=2.1096e-11 v(lsb1)=2.0821e-11 v(lsb2)=2.0563e-11
.nodeset v(lsb3)=2.032e-11 v(mod_n)=2.4999 v(mod_out_n)=2.4989 v(mod_out_p)=2.2317 v(mod_p)=2.2
.nodeset v(mod_src_n)=2.5 v(mod_src_p)=2.2 v(msb0)=1.2 v(msb1)=1.2 v(msb2)=1.2
.nodeset v(msb3)=1.2 v(msb4)=1.2 v(msb5)=1.2 v(msb6)=1.2 v(msb7)=1.2
.nodeset v(msb8)=1.2 v(msb9)=1.2 v(msb10)=1.2 v(msb11)=1.2 v(msb12)=1.2
.nodeset v(msb13)=1.2 v(msb14)=1.2 v(msb15)=1.2 v(msb16)=1.2 v(msb17)=1.2
.nodeset v(msb18)=1.2 v(msb19)=1.2 v(msb20)=1.2 v(msb21)=1.2 v(msb22)=1.2
.nodeset v(msb23)=1.2 v(msb24)=1.2 v(msb25)=1.2 v(msb26)=1.2 v(msb27)=1.2
.nodeset v(msb28)=1.2 v(msb29)=1.2 v(msb30)=1.2 v(msb31)=1.2 v(msb32)=2.0084e-11
.nodeset v(msb33)=2.0084e-11 v(msb34)=2.0084e-11 v(msb35)=2.0084e-11 v(msb36)=2.0084e-11 v(msb37)=2.0084e-11
.nodeset v(msb38)=2.0084e-11 v(msb39)=2.0084e-11 v(msb40)=2.0084e-11 v(msb41)=2.0084e-11 v(msb42)=2.0084e-11
.nodeset v(msb43)=2.0084e-11 v(msb44)=2.0084e-11 v(msb45)=2.0084e-11 v(msb46)=2.0084e-11 v(msb47)=2.0084e-11
.nodeset v(msb48)=2.0084e-11 v(msb49)=2.0084e-11 v(msb50)=2.0084e-11 v(msb51)=2.0084e-11 v(msb52)=2.0084e-11
.nodeset v(msb53)=2.0084e-11 v(msb54)=2.0084e-11 v(msb55)=2.0084e-11 v(msb56)=2.0084e-11 v(msb57)=2.0084e-11
.nodeset v(msb58)=2.0084e-11 v(msb59)=2.0084e-11 v(msb60)=2.0084e-11 v(msb61)=2.0084e-11 v(msb62)=2.0084e-11
.nodeset v(prog_n)=2.5 v(prog_p)=2.2 v(prog_src_n)=2.5 v(prog_src_p)=2.2 v(trim0)=7.1274e-11
.nodeset v(trim1)=1.2 v(trim2)=2.8493e-10 v(vbn)=0.97635 v(xbias.amp1_e)=0.6839 v(xbias.amp1_out)=1.8507
.nodeset v(xbias.amp1_ref)=1.8227 v(xbias.amp2_e)=1.1317 v(xbias.amp2_tail)=0.24938 v(xbias.common_e)=0.18678 v(xbias.drive)=1.7486
.nodeset v(xbias.drive_ref)=2.238 v(xbias.follow_ref)=1.5277 v(xbias.follower_c)=1.7278 v(xbias.pullref_e)=0.26613 v(xbias.replica_c)=1.4079
.nodeset v(xbias.top)=1.7064 v(xbias.wide_c)=1.409 v(xbias.wide_e)=0.2989 v(xbias.xcmiller.1)=0.97635 v(xbias.xcmref.1)=1.5277
.nodeset v(xbias.xcvbn.1)=0.97635 v(xbias.xr1load.dt)=0 v(xbias.xr1ref.dt)=0 v(xbias.xr1tail.dt)=0 v(xbias.xr2load.dt)=0
.nodeset v(xbias.xr2ref.dt)=0 v(xbias.xr2tail.dt)=0 v(xbias.xrcommon.dt)=0 v(xbias.xrdelta.dt)=0 v(xbias.xrpull.dt)=0
.nodeset v(xbias.xrpullref.dt)=0 v(xbias.xrreplica.dt)=0 v(xbias.xrwide.dt)=0 v(xbias.xrzero.dt)=0 v(xbias.xrzref.dt)=0
.nodeset v(xbias.zero)=1.8507 v(xbias.zero_ref)=1.8227 v(xbuf.drive_n)=1.9546 v(xbuf.drive_p)=1.9546 v(xbuf.rail)=2.1483
.nodeset v(xbuf.sink_n)=0.18678 v(xbuf.sink_p)=0.18678 v(xbuf.tail)=0.82408 v(xbuf.tail_e)=0.18648 v(xbuf.xcrail.1)=2.1483
.nodeset v(xbuf.xrloadn.dt)=0 v(xbuf.xrloadp.dt)=0 v(xbuf.xrrail.dt)=0 v(xbuf.xrsinkn.dt)=0 v(xbuf.xrsinkp.dt)=0
.nodeset v(xbuf.xrtail.dt)=0 v(xcell1.fn_e)=0.18769 v(xcell1.fp_e)=0.18769 v(xcell1.l1_e)=0.18762 v(xcell1.l1_hold)=1.6165
.nodeset v(xcell1.l1_n)=2.3648 v(xcell1.l1_p)=2.3657 v(xcell1.l1_tail)=0.86626 v(xcell1.l1_track)=1.6155 v(xcell1.mo_e)=0.18762
.nodeset v(xcell1.mo_hold)=1.7306 v(xcell1.mo_tail)=0.86627 v(xcell1.mo_track)=1.7321 v(xcell1.q_e)=0.18762 v(xcell1.q_hold)=1.6162
.nodeset v(xcell1.q_n)=2.3656 v(xcell1.q_p)=2.3643 v(xcell1.q_tail)=0.86626 v(xcell1.q_track)=1.6165 v(xcell1.s_e)=0.18762
.nodeset v(xcell1.s_hold)=1.7312 v(xcell1.s_n)=2.4994 v(xcell1.s_p)=2.2313 v(xcell1.s_tail)=0.86628 v(xcell1.s_track)=1.7508
.nodeset v(xcell1.vref)=2.364 v(xcell1.xcref.1)=2.5 v(xcell1.xr1e.dt)=0 v(xcell1.xr1n.dt)=0 v(xcell1.xr1p.dt)=0
.nodeset v(xcell1.xr2e.dt)=0 v(xcell1.xr2n.dt)=0 v(xcell1.xr2p.dt)=0 v(xcell1.xr3e.dt)=0 v(xcell1.xr3n.dt)=0
.nodeset v(xcell1.xr3p.dt)=0 v(xcell1.xr4e.dt)=0 v(xcell1.xr4n.dt)=0 v(xcell1.xr4p.dt)=0 v(xcell1.xrfn.dt)=0
.nodeset v(xcell1.xrfp.dt)=0 v(xcell1.xrref.dt)=0 v(xdco.tail)=1.0113 v(xdco.xcoarse.band0_deg)=0.25989 v(xdco.xcoarse.band0_sw)=0.0048123
.nodeset v(xdco.xcoarse.band1_deg)=0.25989 v(xdco.xcoarse.band1_sw)=0.0048123 v(xdco.xcoarse.band2_deg)=0.25989 v(xdco.xcoarse.band2_sw)=0.0048123 v(xdco.xcoarse.band3_deg)=0.25989
.nodeset v(xdco.xcoarse.band3_sw)=0.0048123 v(xdco.xcoarse.band4_deg)=0.25989 v(xdco.xcoarse.band4_sw)=0.0048123 v(xdco.xcoarse.band5_deg)=0.25989 v(xdco.xcoarse.band5_sw)=0.0048123
.nodeset v(xdco.xcoarse.band6_deg)=0.25989 v(xdco.xcoarse.band6_sw)=0.0048123 v(xdco.xcoarse.band7_deg)=0.25989 v(xdco.xcoarse.band7_sw)=0.0048123 v(xdco.xcoarse.band8_deg)=0.25989
.nodeset v(xdco.xcoarse.band8_sw)=0.0048123 v(xdco.xcoarse.band9_deg)=0.25989 v(xdco.xcoarse.band9_sw)=0.0048123 v(xdco.xcoarse.band10_deg)=0.25989 v(xdco.xcoarse.band10_sw)=0.0048123
.nodeset v(xdco.xcoarse.band11_deg)=0.25989 v(xdco.xcoarse.band11_sw)=0.0048123 v(xdco.xcoarse.band12_deg)=0.25989 v(xdco.xcoarse.band12_sw)=0.0048123 v(xdco.xcoarse.band13_deg)=0.25989
.nodeset v(xdco.xcoarse.band13_sw)=0.0048123 v(xdco.xcoarse.band14_deg)=0.25989 v(xdco.xcoarse.band14_sw)=0.0048123 v(xdco.xcoarse.band15_deg)=0.25989 v(xdco.xcoarse.band15_sw)=0.0048123
.nodeset v(xdco.xcoarse.band16_deg)=0.60504 v(xdco.xcoarse.band16_sw)=0.60504 v(xdco.xcoarse.band17_deg)=0.60504 v(xdco.xcoarse.band17_sw)=0.60504 v(xdco.xcoarse.band18_deg)=0.60504
.nodeset v(xdco.xcoarse.band18_sw)=0.60504 v(xdco.xcoarse.band19_deg)=0.60504 v(xdco.xcoarse.band19_sw)=0.60504 v(xdco.xcoarse.band20_deg)=0.60504 v(xdco.xcoarse.band20_sw)=0.60504
.nodeset v(xdco.xcoarse.band21_deg)=0.60504 v(xdco.xcoarse.band21_sw)=0.60504 v(xdco.xcoarse.band22_deg)=0.60504 v(xdco.xcoarse.band22_sw)=0.60504 v(xdco.xcoarse.band23_deg)=0.60504
.nodeset v(xdco.xcoarse.band23_sw)=0.60504 v(xdco.xcoarse.band24_deg)=0.60504 v(xdco.xcoarse.band24_sw)=0.60504 v(xdco.xcoarse.band25_deg)=0.60504 v(xdco.xcoarse.band25_sw)=0.60504
.nodeset v(xdco.xcoarse.band26_deg)=0.60504 v(xdco.xcoarse.band26_sw)=0.60504 v(xdco.xcoarse.band27_deg)=0.60504 v(xdco.xcoarse.band27_sw)=0.60504 v(xdco.xcoarse.band28_deg)=0.60504
.nodeset v(xdco.xcoarse.band28_sw)=0.60504 v(xdco.xcoarse.band29_deg)=0.60504 v(xdco.xcoarse.band29_sw)=0.60504 v(xdco.xcoarse.band30_deg)=0.60504 v(xdco.xcoarse.band30_sw)=0.60504
.nodeset v(xdco.xcoarse.base0_deg)=0.26037 v(xdco.xcoarse.base0_sw)=0.0044659 v(xdco.xcoarse.base1_deg)=0.26037 v(xdco.xcoarse.base1_sw)=0.0044659 v(xdco.xcoarse.trim0_deg)=0.59927
.nodeset v(xdco.xcoarse.trim0_sw)=0.59927 v(xdco.xcoarse.trim1_deg)=0.26037 v(xdco.xcoarse.trim1_sw)=0.0044659 v(xdco.xcoarse.trim2_0_deg)=0.59916 v(xdco.xcoarse.trim2_0_sw)=0.59916
.nodeset v(xdco.xcoarse.trim2_1_deg)=0.59916 v(xdco.xcoarse.trim2_1_sw)=0.59916 v(xdco.xcoarse.xrband0.dt)=0 v(xdco.xcoarse.xrband1.dt)=0 v(xdco.xcoarse.xrband2.dt)=0
.nodeset v(xdco.xcoarse.xrband3.dt)=0 v(xdco.xcoarse.xrband4.dt)=0 v(xdco.xcoarse.xrband5.dt)=0 v(xdco.xcoarse.xrband6.dt)=0 v(xdco.xcoarse.xrband7.dt)=0
.nodeset v(xdco.xcoarse.xrband8.dt)=0 v(xdco.xcoarse.xrband9.dt)=0 v(xdco.xcoarse.xrband10.dt)=0 v(xdco.xcoarse.xrband11.dt)=0 v(xdco.xcoarse.xrband12.dt)=0
.nodeset v(xdco.xcoarse.xrband13.dt)=0 v(xdco.xcoarse.xrband14.dt)=0 v(xdco.xcoarse.xrband15.dt)=0 v(xdco.xcoarse.xrband16.dt)=0 v(xdco.xcoarse.xrband17.dt)=0
.nodeset v(xdco.xcoarse.xrband18.dt)=0 v(xdco.xcoarse.xrband19.dt)=0 v(xdco.xcoarse.xrband20.dt)=0 v(xdco.xcoarse.xrband21.dt)=0 v(xdco.xcoarse.xrband22.dt)=0
.nodeset v(xdco.xcoarse.xrband23.dt)=0 v(xdco.xcoarse.xrband24.dt)=0 v(xdco.xcoarse.xrband25.dt)=0 v(xdco.xcoarse.xrband26.dt)=0 v(xdco.xcoarse.xrband27.dt)=0
.nodeset v(xdco.xcoarse.xrband28.dt)=0 v(xdco.xcoarse.xrband29.dt)=0 v(xdco.xcoarse.xrband30.dt)=0 v(xdco.xcoarse.xrbase0.dt)=0 v(xdco.xcoarse.xrbase1.dt)=0
.nodeset v(xdco.xcoarse.xrtrim0.dt)=0 v(xdco.xcoarse.xrtrim1.dt)=0 v(xdco.xcoarse.xrtrim2_0.dt)=0 v(xdco.xcoarse.xrtrim2_1.dt)=0 v(xdco.xcore.amp_load)=1.78
.nodeset v(xdco.xcore.amp_tail)=0.62194 v(xdco.xcore.col1_n)=2.3919 v(xdco.xcore.col1_p)=2.3919 v(xdco.xcore.col2_n)=2.3919 v(xdco.xcore.col2_p)=2.3919
.nodeset v(xdco.xcore.col3_n)=2.3917 v(xdco.xcore.col3_p)=2.3917 v(xdco.xcore.emit1)=0.91039 v(xdco.xcore.emit2)=0.91057 v(xdco.xcore.emit3)=0.91057
.nodeset v(xdco.xcore.helper_base)=1.7436 v(xdco.xcore.helper_col)=2.3083 v(xdco.xcore.load_gate)=1.6931 v(xdco.xcore.mirror_gate)=1.8117 v(xdco.xcore.out1_n)=1.6534
.nodeset v(xdco.xcore.out1_p)=1.6534 v(xdco.xcore.out2_n)=1.6534 v(xdco.xcore.out2_p)=1.6534 v(xdco.xcore.out3_n)=1.6532 v(xdco.xcore.out3_p)=1.6532
.nodeset v(xdco.xcore.ref_diode)=1.7705 v(xdco.xcore.ref_shift)=1.3685 v(xdco.xcore.replica)=2.0733 v(xdco.xcore.replica_deg)=0.22294 v(xdco.xcore.replica_emit)=0.97538
.nodeset v(xdco.xcore.replica_shift)=1.3419 v(xdco.xcore.shift_deg_r)=0.27975 v(xdco.xcore.shift_deg_t)=0.27975 v(xdco.xcore.sink1_n)=0.22364 v(xdco.xcore.sink1_p)=0.22364
.nodeset v(xdco.xcore.sink2_n)=0.22364 v(xdco.xcore.sink2_p)=0.22364 v(xdco.xcore.sink3_n)=0.22364 v(xdco.xcore.sink3_p)=0.22364 v(xdco.xcore.sinko_n)=0.22386
.nodeset v(xdco.xcore.sinko_p)=0.22386 v(xdco.xcore.swing_ref)=2.1 v(xdco.xcore.tail1_deg)=0.2232 v(xdco.xcore.tail2_deg)=0.2232 v(xdco.xcore.tail3_deg)=0.2232
.nodeset v(xdco.xcore.tail_bias)=1.0112 v(xdco.xcore.unit_deg)=0.22374 v(xdco.xcore.xcbias.1)=1.0112 v(xdco.xcore.xcgate.1)=1.6931 v(xdco.xcore.xcref.1)=2.1
.nodeset v(xdco.xcore.xramp.dt)=0 v(xdco.xcore.xrbleed.dt)=0 v(xdco.xcore.xrbottom.dt)=0 v(xdco.xcore.xrdiode.dt)=0 v(xdco.xcore.xrhelp.dt)=0
.nodeset v(xdco.xcore.xrload.dt)=0 v(xdco.xcore.xrlsr.dt)=0 v(xdco.xcore.xrlst.dt)=0 v(xdco.xcore.xrs1n.dt)=0 v(xdco.xcore.xrs1p.dt)=0
.nodeset v(xdco.xcore.xrs2n.dt)=0 v(xdco.xcore.xrs2p.dt)=0 v(xdco.xcore.xrs3n.dt)=0 v(xdco.xcore.xrs3p.dt)=0 v(xdco.xcore.xrson.dt)=0
.nodeset v(xdco.xcore.xrsop.dt)=0 v(xdco.xcore.xrt1.dt)=0 v(xdco.xcore.xrt2.dt)=0 v(xdco.xcore.xrt3.dt)=0 v(xdco.xcore.xrtop.dt)=0
.nodeset v(xdco.xcore.xrtrep.dt)=0 v(xdco.xcore.xrunit.dt)=0 v(xdco.xfine.copy_top)=1.712 v(xdco.xfine.diode_drain)=1.0001 v(xdco.xfine.fine_gate)=0.18684
.nodeset v(xdco.xfine.lsb0_mid)=0.57916 v(xdco.xfine.lsb1_mid)=0.5584 v(xdco.xfine.lsb2_mid)=0.53714 v(xdco.xfine.lsb3_mid)=0.51499 v(xdco.xfine.msb0_mid)=0.67743
.nodeset v(xdco.xfine.msb1_mid)=0.67743 v(xdco.xfine.msb2_mid)=0.67743 v(xdco.xfine.msb3_mid)=0.67743 v(xdco.xfine.msb4_mid)=0.67743 v(xdco.xfine.msb5_mid)=0.67743
.nodeset v(xdco.xfine.msb6_mid)=0.67743 v(xdco.xfine.msb7_mid)=0.67743 v(xdco.xfine.msb8_mid)=0.67743 v(xdco.xfine.msb9_mid)=0.67743 v(xdco.xfine.msb10_mid)=0.67743
.nodeset v(xdco.xfine.msb11_mid)=0.67743 v(xdco.xfine.msb12_mid)=0.67743 v(xdco.xfine.msb13_mid)=0.67743 v(xdco.xfine.msb14_mid)=0.67743 v(xdco.xfine.msb15_mid)=0.67743
.nodeset v(xdco.xfine.msb16_mid)=0.67743 v(xdco.xfine.msb17_mid)=0.67743 v(xdco.xfine.msb18_mid)=0.67743 v(xdco.xfine.msb19_mid)=0.67743 v(xdco.xfine.msb20_mid)=0.67743
.nodeset v(xdco.xfine.msb21_mid)=0.67743 v(xdco.xfine.msb22_mid)=0.67743 v(xdco.xfine.msb23_mid)=0.67743 v(xdco.xfine.msb24_mid)=0.67743 v(xdco.xfine.msb25_mid)=0.67743
.nodeset v(xdco.xfine.msb26_mid)=0.67743 v(xdco.xfine.msb27_mid)=0.67743 v(xdco.xfine.msb28_mid)=0.67743 v(xdco.xfine.msb29_mid)=0.67743 v(xdco.xfine.msb30_mid)=0.67743
.nodeset v(xdco.xfine.msb31_mid)=0.67743 v(xdco.xfine.msb32_mid)=0.49127 v(xdco.xfine.msb33_mid)=0.49127 v(xdco.xfine.msb34_mid)=0.49127 v(xdco.xfine.msb35_mid)=0.49127
.nodeset v(xdco.xfine.msb36_mid)=0.49127 v(xdco.xfine.msb37_mid)=0.49127 v(xdco.xfine.msb38_mid)=0.49127 v(xdco.xfine.msb39_mid)=0.49127 v(xdco.xfine.msb40_mid)=0.49127
.nodeset v(xdco.xfine.msb41_mid)=0.49127 v(xdco.xfine.msb42_mid)=0.49127 v(xdco.xfine.msb43_mid)=0.49127 v(xdco.xfine.msb44_mid)=0.49127 v(xdco.xfine.msb45_mid)=0.49127
.nodeset v(xdco.xfine.msb46_mid)=0.49127 v(xdco.xfine.msb47_mid)=0.49127 v(xdco.xfine.msb48_mid)=0.49127 v(xdco.xfine.msb49_mid)=0.49127 v(xdco.xfine.msb50_mid)=0.49127
.nodeset v(xdco.xfine.msb51_mid)=0.49127 v(xdco.xfine.msb52_mid)=0.49127 v(xdco.xfine.msb53_mid)=0.49127 v(xdco.xfine.msb54_mid)=0.49127 v(xdco.xfine.msb55_mid)=0.49127
.nodeset v(xdco.xfine.msb56_mid)=0.49127 v(xdco.xfine.msb57_mid)=0.49127 v(xdco.xfine.msb58_mid)=0.49127 v(xdco.xfine.msb59_mid)=0.49127 v(xdco.xfine.msb60_mid)=0.49127
.nodeset v(xdco.xfine.msb61_mid)=0.49127 v(xdco.xfine.msb62_mid)=0.49127 v(xdco.xfine.ref_col)=2.0041 v(xdco.xfine.ref_deg)=0.25994 v(xdco.xfine.ref_low)=1.2877
.nodeset v(xdco.xfine.ref_sw)=0.0048133 v(xdco.xfine.xccomp.1)=1.0001 v(xdco.xfine.xrgate.dt)=0 v(xdco.xfine.xrref.dt)=0
