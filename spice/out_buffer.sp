* Output buffer

.subckt out_buffer in_p in_n out_p out_n vbn VCC VSS

* supply drop
* 220 ohm drops 0.35 V at 1.6 mA, which keeps every VCE under 1.6 V at 2.625 V
xrrail VCC rail VSS rppd w=10u l=8.3u
* 1 pF holds rail against the follower charging current
xcrail rail VSS cap_cmim w=26u l=26u

* switching pair
* 480 ohm gives 0.4 V per side at 0.8 mA, and the 4u width keeps the load mismatch low
xrloadp rail drive_p VSS rppd w=4u l=7.3u
xrloadn rail drive_n VSS rppd w=4u l=7.3u ; matches xrloadp
* Two devices per side average their area mismatch, because the pair offset turns into duty error on the slow ckv edges.
* single-emitter devices, 0.4 mA each on the conducting side
xqpairp1 drive_n in_p tail VSS npn13G2 Nx=1
xqpairp2 drive_n in_p tail VSS npn13G2 Nx=1
xqpairn1 drive_p in_n tail VSS npn13G2 Nx=1
xqpairn2 drive_p in_n tail VSS npn13G2 Nx=1
* eight units, 0.8 mA
xqtail tail vbn tail_e VSS npn13G2 Nx=8
xrtail tail_e VSS VSS rppd w=8u l=7u ; eight unit widths

* emitter followers
* Two devices per side average their area mismatch, which otherwise sets most of the duty error.
* 0.2 mA each
xqfollowp1 rail drive_p out_p VSS npn13G2 Nx=1
xqfollowp2 rail drive_p out_p VSS npn13G2 Nx=1
xqfollown1 rail drive_n out_n VSS npn13G2 Nx=1
xqfollown2 rail drive_n out_n VSS npn13G2 Nx=1
* four units each, 0.4 mA, enough to discharge 100 fF at 4 V/ns
xqsinkp out_p vbn sink_p VSS npn13G2 Nx=4
xrsinkp sink_p VSS VSS rppd w=4u l=7u ; four unit widths
xqsinkn out_n vbn sink_n VSS npn13G2 Nx=4 ; matches xqsinkp
xrsinkn sink_n VSS VSS rppd w=4u l=7u ; matches xrsinkp

* wire loads, 20 um from the pair to the followers at 0.17 fF/um
cwire_drive_p drive_p VSS 3.4f
cwire_drive_n drive_n VSS 3.4f

.ends out_buffer
