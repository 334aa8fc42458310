.nodeset v(band0)=1.2 v(band1)=1.2 v(band2)=1.2 v(band3)=1.2 v(band4)=1.2
.nodeset v(band5)=1.2 v(band6)=1.2 v(band7)=1.2 v(band8)=1.2 v(band9)=1.2
.nodeset v(band10)=1.2 v(band11)=1.2 v(band12)=1.2 v(band13)=1.2 v(band14)=1.2
.nodeset v(band15)=1.2 v(band16)=6.4291e-11 v(band17)=6.4291e-11 v(band18)=6.4291e-11 v(band19)=6.4291e-11
.nodeset v(band20)=6.4291e-11 v(band21)=6.4291e-11 v(band22)=6.4291e-11 v(band23)=6.4291e-11 v(band24)=6.4291e-11
.nodeset v(band25)=6.4291e-11 v(band26)=6.4291e-11 v(band27)=6.4291e-11 v(band28)=6.4291e-11 v(band29)=6.4291e-11
.nodeset v(band30)=6.4291e-11 v(lsb0)=7.3215e-11 v(lsb1)=7.226e-11 v(lsb2)=7.1367e-11 v(lsb3)=7.0521e-11
.nodeset v(msb0)=1.2 v(msb1)=1.2 v(msb2)=1.2 v(msb3)=1.2 v(msb4)=1.2
.nodeset v(msb5)=1.2 v(msb6)=1.2 v(msb7)=1.2 v(msb8)=1.2 v(msb9)=1.2
.nodeset v(msb10)=1.2 v(msb11)=1.2 v(msb12)=1.2 v(msb13)=1.2 v(msb14)=1.2
.nodeset v(msb15)=1.2 v(msb16)=1.2 v(msb17)=1.2 v(msb18)=1.2 v(msb19)=1.2
.nodeset v(msb20)=1.2 v(msb21)=1.2 v(msb22)=1.2 v(msb23)=1.2 v(msb24)=1.2
.nodeset v(msb25)=1.2 v(msb26)=1.2 v(msb27)=1.2 v(msb28)=1.2 v(msb29)=1.2
.nodeset v(msb30)=1.2 v(msb31)=1.2 v(msb32)=6.9703e-11 v(msb33)=6.9703e-11 v(msb34)=6.9703e-11
.nodeset v(msb35)=6.9703e-11 v(msb36)=6.9703e-11 v(msb37)=6.9703e-11 v(msb38)=6.9703e-11 v(msb39)=6.9703e-11
.nodeset v(msb40)=6.9703e-11 v(msb41)=6.9703e-11 v(msb42)=6.9703e-11 v(msb43)=6.9703e-11 v(msb44)=6.9703e-11
.nodeset v(msb45)=6.9703e-11 v(msb46)=6.9703e-11 v(msb47)=6.9703e-11 v(msb48)=6.9703e-11 v(msb49)=6.9703e-11
.nodeset v(msb50)=6.9703e-11 v(msb51)=6.9703e-11 v(msb52)=6.9703e-11 v(msb53)=6.9703e-11 v(msb54)=6.9703e-11
.nodeset v(msb55)=6.9703e-11 v(msb56)=6.9703e-11 v(msb57)=6.9703e-11 v(msb58)=6.9703e-11 v(msb59)=6.9703e-11
.nodeset v(msb60)=6.9703e-11 v(msb61)=6.9703e-11 v(msb62)=6.9703e-11 v(trim0)=2.4741e-10 v(trim1)=1.2
.nodeset v(trim2)=9.8907e-10 v(vbn)=0.97635 v(xbias.amp1_e)=0.6839 v(xbias.amp1_out)=1.8507 v(xbias.amp1_ref)=1.8227
.nodeset v(xbias.amp2_e)=1.1317 v(xbias.amp2_tail)=0.24938 v(xbias.common_e)=0.18678 v(xbias.drive)=1.7486 v(xbias.drive_ref)=2.238
.nodeset v(xbias.follow_ref)=1.5277 v(xbias.follower_c)=1.7278 v(xbias.pullref_e)=0.26613 v(xbias.replica_c)=1.4079 v(xbias.top)=1.7064
.nodeset v(xbias.wide_c)=1.409 v(xbias.wide_e)=0.2989 v(xbias.xcmiller.1)=0.97635 v(xbias.xcmref.1)=1.5277 v(xbias.xcvbn.1)=0.97635
.nodeset v(xbias.xq1n.s1)=7.297e-10 v(xbias.xq1n.t)=0.12297 v(xbias.xq1p.s1)=7.4089e-10 v(xbias.xq1p.t)=0.1207 v(xbias.xq2n.s1)=8.9594e-10
.nodeset v(xbias.xq2n.t)=0.03312 v(xbias.xq2p.s1)=7.0009e-10 v(xbias.xq2p.t)=0.052675 v(xbias.xq2tail.s1)=4.5328e-10 v(xbias.xq2tail.t)=0.10186
.nodeset v(xbias.xqfdiode.s1)=9.9974e-10 v(xbias.xqfdiode.t)=0.46807 v(xbias.xqfollow.s1)=6.9086e-10 v(xbias.xqfollow.t)=0.45609 v(xbias.xqfref.s1)=1.0007e-09
.nodeset v(xbias.xqfref.t)=0.059987 v(xbias.xqpullref.s1)=6.1179e-10 v(xbias.xqpullref.t)=0.077917 v(xbias.xqreplica.s1)=5.6203e-10 v(xbias.xqreplica.t)=1.3809
.nodeset v(xbias.xqtop.s1)=9.9858e-10 v(xbias.xqtop.t)=1.0109 v(xbias.xqwide1.s1)=5.6438e-10 v(xbias.xqwide1.t)=0.019931 v(xbias.xqwide2.s1)=5.6438e-10
.nodeset v(xbias.xqwide2.t)=0.019931 v(xbias.xqwide3.s1)=5.6438e-10 v(xbias.xqwide3.t)=0.019931 v(xbias.xqwide4.s1)=5.6438e-10 v(xbias.xqwide4.t)=0.019931
.nodeset v(xbias.xqwide5.s1)=5.6438e-10 v(xbias.xqwide5.t)=0.019931 v(xbias.xqwide6.s1)=5.6438e-10 v(xbias.xqwide6.t)=0.019931 v(xbias.xqwide7.s1)=5.6438e-10
.nodeset v(xbias.xqwide7.t)=0.019931 v(xbias.xqwide8.s1)=5.6438e-10 v(xbias.xqwide8.t)=0.019931 v(xbias.xr1load.dt)=0 v(xbias.xr1ref.dt)=0
.nodeset v(xbias.xr1tail.dt)=0 v(xbias.xr2load.dt)=0 v(xbias.xr2ref.dt)=0 v(xbias.xr2tail.dt)=0 v(xbias.xrcommon.dt)=0
.nodeset v(xbias.xrdelta.dt)=0 v(xbias.xrpull.dt)=0 v(xbias.xrpullref.dt)=0 v(xbias.xrreplica.dt)=0 v(xbias.xrwide.dt)=0
.nodeset v(xbias.xrzero.dt)=0 v(xbias.xrzref.dt)=0 v(xbias.zero)=1.8507 v(xbias.zero_ref)=1.8227 v(xbuf.drive_n)=1.9546
.nodeset v(xbuf.drive_p)=1.9546 v(xbuf.rail)=2.1483 v(xbuf.sink_n)=0.18678 v(xbuf.sink_p)=0.18678 v(xbuf.tail)=0.82416
.nodeset v(xbuf.tail_e)=0.18648 v(xbuf.xcrail.1)=2.1483 v(xbuf.xqfollown1.s1)=8.5626e-10 v(xbuf.xqfollown1.t)=2.2568 v(xbuf.xqfollown2.s1)=8.5626e-10
.nodeset v(xbuf.xqfollown2.t)=2.2568 v(xbuf.xqfollowp1.s1)=8.5626e-10 v(xbuf.xqfollowp1.t)=2.2568 v(xbuf.xqfollowp2.s1)=8.5626e-10 v(xbuf.xqfollowp2.t)=2.2568
.nodeset v(xbuf.xqpairn1.s1)=7.7884e-10 v(xbuf.xqpairn1.t)=2.532 v(xbuf.xqpairn2.s1)=7.7884e-10 v(xbuf.xqpairn2.t)=2.532 v(xbuf.xqpairp1.s1)=7.7884e-10
.nodeset v(xbuf.xqpairp1.t)=2.532 v(xbuf.xqpairp2.s1)=7.7884e-10 v(xbuf.xqpairp2.t)=2.532 v(xbuf.xqsinkn.s1)=8.0275e-10 v(xbuf.xqsinkn.t)=1.2366
.nodeset v(xbuf.xqsinkp.s1)=8.0275e-10 v(xbuf.xqsinkp.t)=1.2366 v(xbuf.xqtail.s1)=9.171e-10 v(xbuf.xqtail.t)=0.88088 v(xbuf.xrloadn.dt)=0
.nodeset v(xbuf.xrloadp.dt)=0 v(xbuf.xrrail.dt)=0 v(xbuf.xrsinkn.dt)=0 v(xbuf.xrsinkp.dt)=0 v(xbuf.xrtail.dt)=0
.nodeset v(xcell1.fn_e)=0.18769 v(xcell1.fp_e)=0.18769 v(xcell1.l1_e)=0.18762 v(xcell1.l1_hold)=1.6165 v(xcell1.l1_n)=2.3648
.nodeset v(xcell1.l1_p)=2.3657 v(xcell1.l1_tail)=0.86634 v(xcell1.l1_track)=1.6155 v(xcell1.mo_e)=0.18762 v(xcell1.mo_hold)=1.7306
.nodeset v(xcell1.mo_tail)=0.86636 v(xcell1.mo_track)=1.7321 v(xcell1.q_e)=0.18762 v(xcell1.q_hold)=1.6162 v(xcell1.q_n)=2.3656
.nodeset v(xcell1.q_p)=2.3643 v(xcell1.q_tail)=0.86634 v(xcell1.q_track)=1.6165 v(xcell1.s_e)=0.18762 v(xcell1.s_hold)=1.7312
.nodeset v(xcell1.s_n)=2.4994 v(xcell1.s_p)=2.2313 v(xcell1.s_tail)=0.86636 v(xcell1.s_track)=1.7508 v(xcell1.vref)=2.364
.nodeset v(xcell1.xcref.1)=2.5 v(xcell1.xq1ch.s1)=6.4667e-10 v(xcell1.xq1ch.t)=0 v(xcell1.xq1ct.s1)=6.4625e-10 v(xcell1.xq1ct.t)=0
.nodeset v(xcell1.xq1hn.s1)=9.4685e-10 v(xcell1.xq1hn.t)=0 v(xcell1.xq1hp.s1)=9.465e-10 v(xcell1.xq1hp.t)=0 v(xcell1.xq1q.s1)=9.4684e-10
.nodeset v(xcell1.xq1q.t)=0 v(xcell1.xq1r.s1)=9.4651e-10 v(xcell1.xq1r.t)=0 v(xcell1.xq1s.s1)=9.4736e-10 v(xcell1.xq1s.t)=0
.nodeset v(xcell1.xq1t.s1)=3.4554e-10 v(xcell1.xq1t.t)=0 v(xcell1.xq2ch.s1)=6.4655e-10 v(xcell1.xq2ch.t)=0 v(xcell1.xq2ct.s1)=6.4667e-10
.nodeset v(xcell1.xq2ct.t)=0 v(xcell1.xq2dn.s1)=9.4629e-10 v(xcell1.xq2dn.t)=0 v(xcell1.xq2dp.s1)=9.4682e-10 v(xcell1.xq2dp.t)=0
.nodeset v(xcell1.xq2hn.s1)=9.4627e-10 v(xcell1.xq2hn.t)=0 v(xcell1.xq2hp.s1)=9.4684e-10 v(xcell1.xq2hp.t)=0 v(xcell1.xq2t.s1)=3.4554e-10
.nodeset v(xcell1.xq2t.t)=0 v(xcell1.xq3ch.s1)=6.923e-10 v(xcell1.xq3ch.t)=0 v(xcell1.xq3ct.s1)=6.9289e-10 v(xcell1.xq3ct.t)=0
.nodeset v(xcell1.xq3hn.s1)=8.9287e-10 v(xcell1.xq3hn.t)=0 v(xcell1.xq3hp.s1)=1.0006e-09 v(xcell1.xq3hp.t)=0 v(xcell1.xq3m.s1)=8.9289e-10
.nodeset v(xcell1.xq3m.t)=0 v(xcell1.xq3q.s1)=8.9378e-10 v(xcell1.xq3q.t)=0 v(xcell1.xq3r.s1)=1.0006e-09 v(xcell1.xq3r.t)=0
.nodeset v(xcell1.xq3t.s1)=3.4555e-10 v(xcell1.xq3t.t)=0 v(xcell1.xq4ch.s1)=6.9251e-10 v(xcell1.xq4ch.t)=0 v(xcell1.xq4ct.s1)=7.0035e-10
.nodeset v(xcell1.xq4ct.t)=0 v(xcell1.xq4hn.s1)=8.927e-10 v(xcell1.xq4hn.t)=0 v(xcell1.xq4hp.s1)=1.0008e-09 v(xcell1.xq4hp.t)=0
.nodeset v(xcell1.xq4m.s1)=8.9322e-10 v(xcell1.xq4m.t)=0 v(xcell1.xq4p.s1)=8.9321e-10 v(xcell1.xq4p.t)=0 v(xcell1.xq4r.s1)=1.0008e-09
.nodeset v(xcell1.xq4r.t)=0 v(xcell1.xq4t.s1)=3.4555e-10 v(xcell1.xq4t.t)=0 v(xcell1.xqfn.s1)=9.446e-10 v(xcell1.xqfn.t)=0
.nodeset v(xcell1.xqfnt.s1)=6.2978e-10 v(xcell1.xqfnt.t)=0 v(xcell1.xqfp.s1)=9.446e-10 v(xcell1.xqfp.t)=0 v(xcell1.xqfpt.s1)=6.2923e-10
.nodeset v(xcell1.xqfpt.t)=0 v(xcell1.xr1e.dt)=0 v(xcell1.xr1n.dt)=0 v(xcell1.xr1p.dt)=0 v(xcell1.xr2e.dt)=0
.nodeset v(xcell1.xr2n.dt)=0 v(xcell1.xr2p.dt)=0 v(xcell1.xr3e.dt)=0 v(xcell1.xr3n.dt)=0 v(xcell1.xr3p.dt)=0
.nodeset v(xcell1.xr4e.dt)=0 v(xcell1.xr4n.dt)=0 v(xcell1.xr4p.dt)=0 v(xcell1.xrfn.dt)=0 v(xcell1.xrfp.dt)=0
.nodeset v(xcell1.xrref.dt)=0 v(xdco.tail)=1.0113 v(xdco.xcoarse.emitter)=0.26037 v(xdco.xcoarse.emitter_)=0.26037 v(xdco.xcoarse.emitter__)=0.5992
.nodeset v(xdco.xcoarse.emitter___)=0.5992 v(xdco.xcoarse.net_7_825_n77_34)=0 v(xdco.xcoarse.net_7_825_n77_77)=0.5992 v(xdco.xcoarse.net_27_875_n77_34)=0 v(xdco.xcoarse.net_27_875_n77_77)=0.0044659
.nodeset v(xdco.xcoarse.net_45_225_n77_34)=0 v(xdco.xcoarse.net_55_85_n77_34)=0 v(xdco.xcoarse.net_62_95_n77_34)=0 v(xdco.xcoarse.net_70_05_n77_34)=0 v(xdco.xcoarse.net_77_15_n77_34)=0
.nodeset v(xdco.xcoarse.net_84_25_n77_34)=0 v(xdco.xcoarse.net_91_35_n77_34)=0 v(xdco.xcoarse.net_98_45_n77_34)=0 v(xdco.xcoarse.net_105_55_n77_34)=0 v(xdco.xcoarse.net_112_65_n77_34)=0
.nodeset v(xdco.xcoarse.net_119_75_n77_34)=0 v(xdco.xcoarse.net_126_85_n77_34)=0 v(xdco.xcoarse.net_133_95_n77_34)=0 v(xdco.xcoarse.net_141_05_n77_34)=0 v(xdco.xcoarse.net_148_15_n77_34)=0
.nodeset v(xdco.xcoarse.net_155_25_n77_34)=0 v(xdco.xcoarse.net_162_35_n77_34)=0 v(xdco.xcoarse.net_169_45_n77_34)=0 v(xdco.xcoarse.net_176_55_n77_34)=0 v(xdco.xcoarse.net_183_65_n77_34)=0
.nodeset v(xdco.xcoarse.net_190_75_n77_34)=0 v(xdco.xcoarse.net_197_85_n77_34)=0 v(xdco.xcoarse.net_204_95_n77_34)=0 v(xdco.xcoarse.net_212_05_n77_34)=0 v(xdco.xcoarse.net_219_15_n77_34)=0
.nodeset v(xdco.xcoarse.net_226_25_n77_34)=0 v(xdco.xcoarse.net_233_35_n77_34)=0 v(xdco.xcoarse.net_240_45_n77_34)=0 v(xdco.xcoarse.net_247_55_n77_34)=0 v(xdco.xcoarse.net_254_65_n77_34)=0
.nodeset v(xdco.xcoarse.net_261_75_n77_34)=0 v(xdco.xcoarse.net_268_85_n77_34)=0 v(xdco.xcoarse.net_280_675_n77_34)=0 v(xdco.xcoarse.net_300_725_n77_34)=0 v(xdco.xcoarse.net_300_725_n77_77)=0.0044659
.nodeset v(xdco.xcoarse.net_320_775_n77_34)=0 v(xdco.xcoarse.net_320_775_n77_77)=0.5992 v(xdco.xcoarse.x0.dt)=0 v(xdco.xcoarse.x2.dt)=0 v(xdco.xcoarse.x4.dt)=0
.nodeset v(xdco.xcoarse.x9.dt)=0 v(xdco.xcoarse.x10.dt)=0 v(xdco.xcoarse.x11.dt)=0 v(xdco.xcoarse.x12.dt)=0 v(xdco.xcoarse.x17.dt)=0
.nodeset v(xdco.xcoarse.x18.dt)=0 v(xdco.xcoarse.x19.dt)=0 v(xdco.xcoarse.x23.dt)=0 v(xdco.xcoarse.x27.dt)=0 v(xdco.xcoarse.x28.dt)=0
.nodeset v(xdco.xcoarse.x29.dt)=0 v(xdco.xcoarse.x30.dt)=0 v(xdco.xcoarse.x34.dt)=0 v(xdco.xcoarse.x38.dt)=0 v(xdco.xcoarse.x39.dt)=0
.nodeset v(xdco.xcoarse.x45.dt)=0 v(xdco.xcoarse.x47.dt)=0 v(xdco.xcoarse.x48.dt)=0 v(xdco.xcoarse.x55.dt)=0 v(xdco.xcoarse.x56.dt)=0
.nodeset v(xdco.xcoarse.x57.dt)=0 v(xdco.xcoarse.x59.dt)=0 v(xdco.xcoarse.x60.dt)=0 v(xdco.xcoarse.x63.dt)=0 v(xdco.xcoarse.x64.dt)=0
.nodeset v(xdco.xcoarse.x67.dt)=0 v(xdco.xcoarse.x69.dt)=0 v(xdco.xcoarse.x75.dt)=0 v(xdco.xcoarse.x76.dt)=0 v(xdco.xcoarse.x78.dt)=0
.nodeset v(xdco.xcoarse.x79.dt)=0 v(xdco.xcoarse.x80.dt)=0 v(xdco.xcoarse.x86.dt)=0 v(xdco.xcoarse.x87.dt)=0 v(xdco.xcoarse.x91.s1)=1.1268e-09
.nodeset v(xdco.xcoarse.x91.t)=0.0707 v(xdco.xcoarse.x92.s1)=1.127e-09 v(xdco.xcoarse.x92.t)=1.1276e-07 v(xdco.xcoarse.x105.s1)=1.1268e-09 v(xdco.xcoarse.x105.t)=0.0707
.nodeset v(xdco.xcoarse.x117.s1)=1.127e-09 v(xdco.xcoarse.x117.t)=1.1276e-07 v(xdco.xcoarse.xband0_drain)=0.0048123 v(xdco.xcoarse.xband0_emitter)=0.25989 v(xdco.xcoarse.xband0_xq.s1)=4.052e-10
.nodeset v(xdco.xcoarse.xband0_xq.t)=0.058472 v(xdco.xcoarse.xband1_drain)=0.0048123 v(xdco.xcoarse.xband1_emitter)=0.25989 v(xdco.xcoarse.xband1_xq.s1)=4.052e-10 v(xdco.xcoarse.xband1_xq.t)=0.058472
.nodeset v(xdco.xcoarse.xband2_drain)=0.0048123 v(xdco.xcoarse.xband2_emitter)=0.25989 v(xdco.xcoarse.xband2_xq.s1)=4.052e-10 v(xdco.xcoarse.xband2_xq.t)=0.058472 v(xdco.xcoarse.xband3_drain)=0.0048123
.nodeset v(xdco.xcoarse.xband3_emitter)=0.25989 v(xdco.xcoarse.xband3_xq.s1)=4.052e-10 v(xdco.xcoarse.xband3_xq.t)=0.058472 v(xdco.xcoarse.xband4_drain)=0.0048123 v(xdco.xcoarse.xband4_emitter)=0.25989
.nodeset v(xdco.xcoarse.xband4_xq.s1)=4.052e-10 v(xdco.xcoarse.xband4_xq.t)=0.058472 v(xdco.xcoarse.xband5_drain)=0.0048123 v(xdco.xcoarse.xband5_emitter)=0.25989 v(xdco.xcoarse.xband5_xq.s1)=4.052e-10
.nodeset v(xdco.xcoarse.xband5_xq.t)=0.058472 v(xdco.xcoarse.xband6_drain)=0.0048123 v(xdco.xcoarse.xband6_emitter)=0.25989 v(xdco.xcoarse.xband6_xq.s1)=4.052e-10 v(xdco.xcoarse.xband6_xq.t)=0.058472
.nodeset v(xdco.xcoarse.xband7_drain)=0.0048123 v(xdco.xcoarse.xband7_emitter)=0.25989 v(xdco.xcoarse.xband7_xq.s1)=4.052e-10 v(xdco.xcoarse.xband7_xq.t)=0.058472 v(xdco.xcoarse.xband8_drain)=0.0048123
.nodeset v(xdco.xcoarse.xband8_emitter)=0.25989 v(xdco.xcoarse.xband8_xq.s1)=4.052e-10 v(xdco.xcoarse.xband8_xq.t)=0.058472 v(xdco.xcoarse.xband9_drain)=0.0048123 v(xdco.xcoarse.xband9_emitter)=0.25989
.nodeset v(xdco.xcoarse.xband9_xq.s1)=4.052e-10 v(xdco.xcoarse.xband9_xq.t)=0.058472 v(xdco.xcoarse.xband10_drain)=0.0048123 v(xdco.xcoarse.xband10_emitter)=0.25989 v(xdco.xcoarse.xband10_xq.s1)=4.052e-10
.nodeset v(xdco.xcoarse.xband10_xq.t)=0.058472 v(xdco.xcoarse.xband11_drain)=0.0048123 v(xdco.xcoarse.xband11_emitter)=0.25989 v(xdco.xcoarse.xband11_xq.s1)=4.052e-10 v(xdco.xcoarse.xband11_xq.t)=0.058472
.nodeset v(xdco.xcoarse.xband12_drain)=0.0048123 v(xdco.xcoarse.xband12_emitter)=0.25989 v(xdco.xcoarse.xband12_xq.s1)=4.052e-10 v(xdco.xcoarse.xband12_xq.t)=0.058472 v(xdco.xcoarse.xband13_drain)=0.0048123
.nodeset v(xdco.xcoarse.xband13_emitter)=0.25989 v(xdco.xcoarse.xband13_xq.s1)=4.052e-10 v(xdco.xcoarse.xband13_xq.t)=0.058472 v(xdco.xcoarse.xband14_drain)=0.0048123 v(xdco.xcoarse.xband14_emitter)=0.25989
.nodeset v(xdco.xcoarse.xband14_xq.s1)=4.052e-10 v(xdco.xcoarse.xband14_xq.t)=0.058472 v(xdco.xcoarse.xband15_drain)=0.0048123 v(xdco.xcoarse.xband15_emitter)=0.25989 v(xdco.xcoarse.xband15_xq.s1)=4.052e-10
.nodeset v(xdco.xcoarse.xband15_xq.t)=0.058472 v(xdco.xcoarse.xband16_drain)=0.60508 v(xdco.xcoarse.xband16_emitter)=0.60508 v(xdco.xcoarse.xband16_xq.s1)=4.0534e-10 v(xdco.xcoarse.xband16_xq.t)=9.7429e-08
.nodeset v(xdco.xcoarse.xband17_drain)=0.60508 v(xdco.xcoarse.xband17_emitter)=0.60508 v(xdco.xcoarse.xband17_xq.s1)=4.0534e-10 v(xdco.xcoarse.xband17_xq.t)=9.7429e-08 v(xdco.xcoarse.xband18_drain)=0.60508
.nodeset v(xdco.xcoarse.xband18_emitter)=0.60508 v(xdco.xcoarse.xband18_xq.s1)=4.0534e-10 v(xdco.xcoarse.xband18_xq.t)=9.7429e-08 v(xdco.xcoarse.xband19_drain)=0.60508 v(xdco.xcoarse.xband19_emitter)=0.60508
.nodeset v(xdco.xcoarse.xband19_xq.s1)=4.0534e-10 v(xdco.xcoarse.xband19_xq.t)=9.7429e-08 v(xdco.xcoarse.xband20_drain)=0.60508 v(xdco.xcoarse.xband20_emitter)=0.60508 v(xdco.xcoarse.xband20_xq.s1)=4.0534e-10
.nodeset v(xdco.xcoarse.xband20_xq.t)=9.7429e-08 v(xdco.xcoarse.xband21_drain)=0.60508 v(xdco.xcoarse.xband21_emitter)=0.60508 v(xdco.xcoarse.xband21_xq.s1)=4.0534e-10 v(xdco.xcoarse.xband21_xq.t)=9.7429e-08
.nodeset v(xdco.xcoarse.xband22_drain)=0.60508 v(xdco.xcoarse.xband22_emitter)=0.60508 v(xdco.xcoarse.xband22_xq.s1)=4.0534e-10 v(xdco.xcoarse.xband22_xq.t)=9.7429e-08 v(xdco.xcoarse.xband23_drain)=0.60508
.nodeset v(xdco.xcoarse.xband23_emitter)=0.60508 v(xdco.xcoarse.xband23_xq.s1)=4.0534e-10 v(xdco.xcoarse.xband23_xq.t)=9.7429e-08 v(xdco.xcoarse.xband24_drain)=0.60508 v(xdco.xcoarse.xband24_emitter)=0.60508
.nodeset v(xdco.xcoarse.xband24_xq.s1)=4.0534e-10 v(xdco.xcoarse.xband24_xq.t)=9.7429e-08 v(xdco.xcoarse.xband25_drain)=0.60508 v(xdco.xcoarse.xband25_emitter)=0.60508 v(xdco.xcoarse.xband25_xq.s1)=4.0534e-10
.nodeset v(xdco.xcoarse.xband25_xq.t)=9.7429e-08 v(xdco.xcoarse.xband26_drain)=0.60508 v(xdco.xcoarse.xband26_emitter)=0.60508 v(xdco.xcoarse.xband26_xq.s1)=4.0534e-10 v(xdco.xcoarse.xband26_xq.t)=9.7429e-08
.nodeset v(xdco.xcoarse.xband27_drain)=0.60508 v(xdco.xcoarse.xband27_emitter)=0.60508 v(xdco.xcoarse.xband27_xq.s1)=4.0534e-10 v(xdco.xcoarse.xband27_xq.t)=9.7429e-08 v(xdco.xcoarse.xband28_drain)=0.60508
.nodeset v(xdco.xcoarse.xband28_emitter)=0.60508 v(xdco.xcoarse.xband28_xq.s1)=4.0534e-10 v(xdco.xcoarse.xband28_xq.t)=9.7429e-08 v(xdco.xcoarse.xband29_drain)=0.60508 v(xdco.xcoarse.xband29_emitter)=0.60508
.nodeset v(xdco.xcoarse.xband29_xq.s1)=4.0534e-10 v(xdco.xcoarse.xband29_xq.t)=9.7429e-08 v(xdco.xcoarse.xband30_drain)=0.60508 v(xdco.xcoarse.xband30_emitter)=0.60508 v(xdco.xcoarse.xband30_xq.s1)=4.0534e-10
.nodeset v(xdco.xcoarse.xband30_xq.t)=9.7429e-08 v(xdco.xcoarse.xtrim0_drain)=0.59931 v(xdco.xcoarse.xtrim0_emitter)=0.59931 v(xdco.xcoarse.xtrim0_xq.s1)=7.1283e-10 v(xdco.xcoarse.xtrim0_xq.t)=1.0884e-07
.nodeset v(xdco.xcoarse.xtrim1_drain)=0.0044659 v(xdco.xcoarse.xtrim1_emitter)=0.26037 v(xdco.xcoarse.xtrim1_xq.s1)=1.1268e-09 v(xdco.xcoarse.xtrim1_xq.t)=0.0707 v(xdco.xcore.amp_load)=1.7797
.nodeset v(xdco.xcore.amp_tail)=0.62303 v(xdco.xcore.col1_n)=2.392 v(xdco.xcore.col1_p)=2.392 v(xdco.xcore.col2_n)=2.392 v(xdco.xcore.col2_p)=2.392
.nodeset v(xdco.xcore.col3_n)=2.3918 v(xdco.xcore.col3_p)=2.3918 v(xdco.xcore.helper_base)=1.7434 v(xdco.xcore.helper_col)=2.308 v(xdco.xcore.load_gate)=1.6929
.nodeset v(xdco.xcore.mirror_gate)=1.8117 v(xdco.xcore.net_1_15_72_84)=0 v(xdco.xcore.net_3_15_72_84)=0 v(xdco.xcore.net_3_15_87_84)=2.404 v(xdco.xcore.net_5_15_72_84)=0
.nodeset v(xdco.xcore.net_5_85_0_93)=0 v(xdco.xcore.net_6_65_72_84)=0 v(xdco.xcore.net_6_65_97_84)=0.88483 v(xdco.xcore.net_8_65_72_41)=0.75843 v(xdco.xcore.net_8_65_72_84)=0
.nodeset v(xdco.xcore.net_10_65_72_84)=0 v(xdco.xcore.net_10_65_97_84)=0.63202 v(xdco.xcore.net_12_65_72_41)=0.50562 v(xdco.xcore.net_12_65_72_84)=0 v(xdco.xcore.net_13_9_0_93)=0
.nodeset v(xdco.xcore.net_14_65_72_84)=0 v(xdco.xcore.net_14_65_97_84)=0.37921 v(xdco.xcore.net_16_65_72_41)=0.25281 v(xdco.xcore.net_16_65_72_84)=0 v(xdco.xcore.net_18_65_72_84)=0
.nodeset v(xdco.xcore.net_18_65_97_84)=0.1264 v(xdco.xcore.net_20_65_72_84)=0 v(xdco.xcore.net_22_05_0_93)=0 v(xdco.xcore.net_22_15_72_84)=0 v(xdco.xcore.net_23_95_0_93)=0
.nodeset v(xdco.xcore.net_24_15_72_84)=0 v(xdco.xcore.net_24_15_95_34)=0.20998 v(xdco.xcore.net_25_95_0_93)=0 v(xdco.xcore.net_26_15_72_41)=0.13999 v(xdco.xcore.net_26_15_72_84)=0
.nodeset v(xdco.xcore.net_28_15_72_84)=0 v(xdco.xcore.net_28_15_95_34)=0.069993 v(xdco.xcore.net_30_15_72_84)=0 v(xdco.xcore.net_32_05_72_84)=0 v(xdco.xcore.net_32_05_93_84)=0.31152
.nodeset v(xdco.xcore.net_34_05_72_84)=0 v(xdco.xcore.net_36_15_72_84)=0 v(xdco.xcore.net_36_15_91_59)=2.2982 v(xdco.xcore.net_38_15_72_41)=2.0965 v(xdco.xcore.net_38_15_72_84)=0
.nodeset v(xdco.xcore.net_40_15_72_84)=0 v(xdco.xcore.net_40_15_91_59)=1.8947 v(xdco.xcore.net_42_15_72_84)=0 v(xdco.xcore.net_44_15_72_84)=0 v(xdco.xcore.net_44_15_95_34)=0.20998
.nodeset v(xdco.xcore.net_46_05_0_93)=0 v(xdco.xcore.net_46_15_72_41)=0.13999 v(xdco.xcore.net_46_15_72_84)=0 v(xdco.xcore.net_47_95_0_93)=0 v(xdco.xcore.net_48_15_72_84)=0
.nodeset v(xdco.xcore.net_48_15_95_34)=0.069994 v(xdco.xcore.net_49_95_0_93)=0 v(xdco.xcore.net_50_15_72_84)=0 v(xdco.xcore.net_52_15_72_84)=0 v(xdco.xcore.net_52_15_91_34)=2.4001
.nodeset v(xdco.xcore.net_54_15_72_41)=2.3003 v(xdco.xcore.net_54_15_72_84)=0 v(xdco.xcore.net_56_15_72_84)=0 v(xdco.xcore.net_56_15_91_34)=2.2004 v(xdco.xcore.net_58_15_72_84)=0
.nodeset v(xdco.xcore.net_59_65_72_84)=0 v(xdco.xcore.net_59_65_88_09)=2.0181 v(xdco.xcore.net_61_65_72_41)=1.9357 v(xdco.xcore.net_61_65_72_84)=0 v(xdco.xcore.net_63_65_72_84)=0
.nodeset v(xdco.xcore.net_63_65_88_09)=1.8532 v(xdco.xcore.net_65_65_72_84)=0 v(xdco.xcore.net_67_15_72_84)=0 v(xdco.xcore.net_67_15_92_84)=1.5494 v(xdco.xcore.net_69_15_72_41)=1.3281
.nodeset v(xdco.xcore.net_69_15_72_84)=0 v(xdco.xcore.net_70_05_0_93)=0 v(xdco.xcore.net_71_15_72_84)=0 v(xdco.xcore.net_71_15_92_84)=1.1067 v(xdco.xcore.net_71_95_0_93)=0
.nodeset v(xdco.xcore.net_73_15_72_41)=0.8854 v(xdco.xcore.net_73_15_72_84)=0 v(xdco.xcore.net_73_95_0_93)=0 v(xdco.xcore.net_75_15_72_84)=0 v(xdco.xcore.net_75_15_92_84)=0.66405
.nodeset v(xdco.xcore.net_77_15_72_41)=0.4427 v(xdco.xcore.net_77_15_72_84)=0 v(xdco.xcore.net_79_15_72_84)=0 v(xdco.xcore.net_79_15_92_84)=0.22135 v(xdco.xcore.net_81_15_72_84)=0
.nodeset v(xdco.xcore.out1_n)=1.6535 v(xdco.xcore.out1_p)=1.6535 v(xdco.xcore.out2_n)=1.6535 v(xdco.xcore.out2_p)=1.6535 v(xdco.xcore.out3_n)=1.6533
.nodeset v(xdco.xcore.out3_p)=1.6533 v(xdco.xcore.ref_diode)=1.7708 v(xdco.xcore.ref_shift)=1.3693 v(xdco.xcore.replica)=2.0745 v(xdco.xcore.replica_deg)=0.22295
.nodeset v(xdco.xcore.replica_emit)=0.97518 v(xdco.xcore.replica_shift)=1.3433 v(xdco.xcore.shift_deg_r)=0.27997 v(xdco.xcore.shift_deg_t)=0.27998 v(xdco.xcore.sinko_n)=0.22387
.nodeset v(xdco.xcore.sinko_p)=0.22387 v(xdco.xcore.swing_ref)=2.1006 v(xdco.xcore.tail_bias)=1.0112 v(xdco.xcore.unit_deg)=0.22374 v(xdco.xcore.x5.dt)=0
.nodeset v(xdco.xcore.x6.dt)=0 v(xdco.xcore.x7.dt)=0 v(xdco.xcore.x13.dt)=0 v(xdco.xcore.x15.dt)=0 v(xdco.xcore.x18.dt)=0
.nodeset v(xdco.xcore.x19.dt)=0 v(xdco.xcore.x20.dt)=0 v(xdco.xcore.x21.1)=1.6929 v(xdco.xcore.x22.dt)=0 v(xdco.xcore.x23.dt)=0
.nodeset v(xdco.xcore.x24.dt)=0 v(xdco.xcore.x25.dt)=0 v(xdco.xcore.x26.dt)=0 v(xdco.xcore.x27.dt)=0 v(xdco.xcore.x30.dt)=0
.nodeset v(xdco.xcore.x31.dt)=0 v(xdco.xcore.x33.dt)=0 v(xdco.xcore.x42.dt)=0 v(xdco.xcore.x43.dt)=0 v(xdco.xcore.x45.dt)=0
.nodeset v(xdco.xcore.x46.dt)=0 v(xdco.xcore.x47.dt)=0 v(xdco.xcore.x48.dt)=0 v(xdco.xcore.x50.dt)=0 v(xdco.xcore.x51.dt)=0
.nodeset v(xdco.xcore.x52.1)=2.1006 v(xdco.xcore.x55.dt)=0 v(xdco.xcore.x56.dt)=0 v(xdco.xcore.x57.dt)=0 v(xdco.xcore.x59.dt)=0
.nodeset v(xdco.xcore.x61.dt)=0 v(xdco.xcore.x62.dt)=0 v(xdco.xcore.x63.dt)=0 v(xdco.xcore.x64.dt)=0 v(xdco.xcore.x66.dt)=0
.nodeset v(xdco.xcore.x67.dt)=0 v(xdco.xcore.x68.dt)=0 v(xdco.xcore.x71.dt)=0 v(xdco.xcore.x75.dt)=0 v(xdco.xcore.x78.dt)=0
.nodeset v(xdco.xcore.x79.dt)=0 v(xdco.xcore.x80.dt)=0 v(xdco.xcore.x81.1)=1.0112 v(xdco.xcore.x82.dt)=0 v(xdco.xcore.x83.dt)=0
.nodeset v(xdco.xcore.x84.dt)=0 v(xdco.xcore.x85.dt)=0 v(xdco.xcore.x87.dt)=0 v(xdco.xcore.x88.dt)=0 v(xdco.xcore.x90.dt)=0
.nodeset v(xdco.xcore.x91.dt)=0 v(xdco.xcore.x93.dt)=0 v(xdco.xcore.x94.dt)=0 v(xdco.xcore.x95.dt)=0 v(xdco.xcore.x96.dt)=0
.nodeset v(xdco.xcore.xqamp1.s1)=7.1253e-10 v(xdco.xcore.xqamp1.t)=0.10399 v(xdco.xcore.xqamp2.s1)=6.7757e-10 v(xdco.xcore.xqamp2.t)=0.25386 v(xdco.xcore.xqampdiode.s1)=1.0006e-09
.nodeset v(xdco.xcore.xqampdiode.t)=0.064704 v(xdco.xcore.xqdiode.s1)=1.0006e-09 v(xdco.xcore.xqdiode.t)=0.091393 v(xdco.xcore.xqhelp.s1)=9.2378e-10 v(xdco.xcore.xqhelp.t)=0.18226
.nodeset v(xdco.xcore.xqlr.s1)=1.0006e-09 v(xdco.xcore.xqlr.t)=0.15695 v(xdco.xcore.xqlsr.s1)=5.3788e-10 v(xdco.xcore.xqlsr.t)=0.14434 v(xdco.xcore.xqlst.s1)=5.4829e-10
.nodeset v(xdco.xcore.xqlst.t)=0.14788 v(xdco.xcore.xqlt.s1)=1.0006e-09 v(xdco.xcore.xqlt.t)=0.15363 v(xdco.xcore.xqon.s1)=2.2581e-09 v(xdco.xcore.xqon.t)=0.36705
.nodeset v(xdco.xcore.xqop.s1)=2.2581e-09 v(xdco.xcore.xqop.t)=0.36705 v(xdco.xcore.xqrep.s1)=1.038e-09 v(xdco.xcore.xqrep.t)=0.62485 v(xdco.xcore.xqshift.s1)=9.0438e-10
.nodeset v(xdco.xcore.xqshift.t)=1.3679 v(xdco.xcore.xqson.s1)=8.1712e-10 v(xdco.xcore.xqson.t)=1.6029 v(xdco.xcore.xqsop.s1)=8.1712e-10 v(xdco.xcore.xqsop.t)=1.6029
.nodeset v(xdco.xcore.xqtrep.s1)=3.8901e-10 v(xdco.xcore.xqtrep.t)=0.79921 v(xdco.xcore.xqunit.s1)=6.9637e-10 v(xdco.xcore.xqunit.t)=1.6196 v(xdco.xcore.xstage1_emit)=0.91047
.nodeset v(xdco.xcore.xstage1_sink_n)=0.22365 v(xdco.xcore.xstage1_sink_p)=0.22365 v(xdco.xcore.xstage1_tail_deg)=0.2232 v(xdco.xcore.xstage1_xqfn.s1)=2.2586e-09 v(xdco.xcore.xstage1_xqfn.t)=0.17992
.nodeset v(xdco.xcore.xstage1_xqfp.s1)=2.2586e-09 v(xdco.xcore.xstage1_xqfp.t)=0.17992 v(xdco.xcore.xstage1_xqn.s1)=3.1305e-09 v(xdco.xcore.xstage1_xqn.t)=0.39269 v(xdco.xcore.xstage1_xqp.s1)=3.1305e-09
.nodeset v(xdco.xcore.xstage1_xqp.t)=0.39269 v(xdco.xcore.xstage1_xqsn.s1)=6.604e-10 v(xdco.xcore.xstage1_xqsn.t)=1.5231 v(xdco.xcore.xstage1_xqsp.s1)=6.604e-10 v(xdco.xcore.xstage1_xqsp.t)=1.5231
.nodeset v(xdco.xcore.xstage1_xqt.s1)=6.3936e-10 v(xdco.xcore.xstage1_xqt.t)=0.83257 v(xdco.xcore.xstage2_emit)=0.91065 v(xdco.xcore.xstage2_sink_n)=0.22365 v(xdco.xcore.xstage2_sink_p)=0.22365
.nodeset v(xdco.xcore.xstage2_tail_deg)=0.2232 v(xdco.xcore.xstage2_xqfn.s1)=2.2586e-09 v(xdco.xcore.xstage2_xqfn.t)=0.17992 v(xdco.xcore.xstage2_xqfp.s1)=2.2586e-09 v(xdco.xcore.xstage2_xqfp.t)=0.17992
.nodeset v(xdco.xcore.xstage2_xqn.s1)=3.1305e-09 v(xdco.xcore.xstage2_xqn.t)=0.39264 v(xdco.xcore.xstage2_xqp.s1)=3.1305e-09 v(xdco.xcore.xstage2_xqp.t)=0.39264 v(xdco.xcore.xstage2_xqsn.s1)=6.604e-10
.nodeset v(xdco.xcore.xstage2_xqsn.t)=1.5231 v(xdco.xcore.xstage2_xqsp.s1)=6.604e-10 v(xdco.xcore.xstage2_xqsp.t)=1.5231 v(xdco.xcore.xstage2_xqt.s1)=6.3949e-10 v(xdco.xcore.xstage2_xqt.t)=0.8328
.nodeset v(xdco.xcore.xstage3_emit)=0.91065 v(xdco.xcore.xstage3_sink_n)=0.22365 v(xdco.xcore.xstage3_sink_p)=0.22365 v(xdco.xcore.xstage3_tail_deg)=0.2232 v(xdco.xcore.xstage3_xqfn.s1)=2.2586e-09
.nodeset v(xdco.xcore.xstage3_xqfn.t)=0.17996 v(xdco.xcore.xstage3_xqfp.s1)=2.2586e-09 v(xdco.xcore.xstage3_xqfp.t)=0.17996 v(xdco.xcore.xstage3_xqn.s1)=3.1303e-09 v(xdco.xcore.xstage3_xqn.t)=0.39259
.nodeset v(xdco.xcore.xstage3_xqp.s1)=3.1303e-09 v(xdco.xcore.xstage3_xqp.t)=0.39259 v(xdco.xcore.xstage3_xqsn.s1)=6.6033e-10 v(xdco.xcore.xstage3_xqsn.t)=1.5229 v(xdco.xcore.xstage3_xqsp.s1)=6.6033e-10
.nodeset v(xdco.xcore.xstage3_xqsp.t)=1.5229 v(xdco.xcore.xstage3_xqt.s1)=6.3949e-10 v(xdco.xcore.xstage3_xqt.t)=0.8328 v(xdco.xfine.copy_top)=1.712 v(xdco.xfine.diode_drain)=1.0001
.nodeset v(xdco.xfine.fine_gate)=0.18684 v(xdco.xfine.lsb0_mid)=0.57916 v(xdco.xfine.lsb1_mid)=0.5584 v(xdco.xfine.lsb2_mid)=0.53714 v(xdco.xfine.lsb3_mid)=0.51499
.nodeset v(xdco.xfine.msb0_mid)=0.67743 v(xdco.xfine.msb1_mid)=0.67743 v(xdco.xfine.msb2_mid)=0.67743 v(xdco.xfine.msb3_mid)=0.67743 v(xdco.xfine.msb4_mid)=0.67743
.nodeset v(xdco.xfine.msb5_mid)=0.67743 v(xdco.xfine.msb6_mid)=0.67743 v(xdco.xfine.msb7_mid)=0.67743 v(xdco.xfine.msb8_mid)=0.67743 v(xdco.xfine.msb9_mid)=0.67743
.nodeset v(xdco.xfine.msb10_mid)=0.67743 v(xdco.xfine.msb11_mid)=0.67743 v(xdco.xfine.msb12_mid)=0.67743 v(xdco.xfine.msb13_mid)=0.67743 v(xdco.xfine.msb14_mid)=0.67743
.nodeset v(xdco.xfine.msb15_mid)=0.67743 v(xdco.xfine.msb16_mid)=0.67743 v(xdco.xfine.msb17_mid)=0.67743 v(xdco.xfine.msb18_mid)=0.67743 v(xdco.xfine.msb19_mid)=0.67743
.nodeset v(xdco.xfine.msb20_mid)=0.67743 v(xdco.xfine.msb21_mid)=0.67743 v(xdco.xfine.msb22_mid)=0.67743 v(xdco.xfine.msb23_mid)=0.67743 v(xdco.xfine.msb24_mid)=0.67743
.nodeset v(xdco.xfine.msb25_mid)=0.67743 v(xdco.xfine.msb26_mid)=0.67743 v(xdco.xfine.msb27_mid)=0.67743 v(xdco.xfine.msb28_mid)=0.67743 v(xdco.xfine.msb29_mid)=0.67743
.nodeset v(xdco.xfine.msb30_mid)=0.67743 v(xdco.xfine.msb31_mid)=0.67743 v(xdco.xfine.msb32_mid)=0.49127 v(xdco.xfine.msb33_mid)=0.49127 v(xdco.xfine.msb34_mid)=0.49127
.nodeset v(xdco.xfine.msb35_mid)=0.49127 v(xdco.xfine.msb36_mid)=0.49127 v(xdco.xfine.msb37_mid)=0.49127 v(xdco.xfine.msb38_mid)=0.49127 v(xdco.xfine.msb39_mid)=0.49127
.nodeset v(xdco.xfine.msb40_mid)=0.49127 v(xdco.xfine.msb41_mid)=0.49127 v(xdco.xfine.msb42_mid)=0.49127 v(xdco.xfine.msb43_mid)=0.49127 v(xdco.xfine.msb44_mid)=0.49127
.nodeset v(xdco.xfine.msb45_mid)=0.49127 v(xdco.xfine.msb46_mid)=0.49127 v(xdco.xfine.msb47_mid)=0.49127 v(xdco.xfine.msb48_mid)=0.49127 v(xdco.xfine.msb49_mid)=0.49127
.nodeset v(xdco.xfine.msb50_mid)=0.49127 v(xdco.xfine.msb51_mid)=0.49127 v(xdco.xfine.msb52_mid)=0.49127 v(xdco.xfine.msb53_mid)=0.49127 v(xdco.xfine.msb54_mid)=0.49127
.nodeset v(xdco.xfine.msb55_mid)=0.49127 v(xdco.xfine.msb56_mid)=0.49127 v(xdco.xfine.msb57_mid)=0.49127 v(xdco.xfine.msb58_mid)=0.49127 v(xdco.xfine.msb59_mid)=0.49127
.nodeset v(xdco.xfine.msb60_mid)=0.49127 v(xdco.xfine.msb61_mid)=0.49127 v(xdco.xfine.msb62_mid)=0.49127 v(xdco.xfine.net_133_1_46_5)=0 v(xdco.xfine.net_231_6_34)=0
.nodeset v(xdco.xfine.ref_col)=2.0041 v(xdco.xfine.ref_deg)=0.25994 v(xdco.xfine.ref_low)=1.2877 v(xdco.xfine.ref_sw)=0.0048133 v(xdco.xfine.x9.1)=1.0001
.nodeset v(xdco.xfine.x93.dt)=0 v(xdco.xfine.x466.dt)=0 v(xdco.xfine.xqdrop.s1)=6.8548e-10 v(xdco.xfine.xqdrop.t)=0.046691 v(xdco.xfine.xqgate.s1)=4.7664e-10
.nodeset v(xdco.xfine.xqgate.t)=2.4554 v(xdco.xfine.xqref.s1)=5.1575e-10 v(xdco.xfine.xqref.t)=0.079962 v(xdco.xfine.xqrefdrop.s1)=8.0232e-10 v(xdco.xfine.xqrefdrop.t)=0.055689
