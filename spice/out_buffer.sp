* Output buffer

.subckt out_buffer in_p in_n out_p out_n vbn VCC VSS

* supply drop
* 220 ohm drops 0.35 V at 1.6 mA, which keeps every VCE under 1.6 V at 2.625 V
xrrail VCC rail VSS rppd w=10u l=8.3u
* 1 pF holds rail against the follower charging current
xcrail rail VSS cap_cmim w=26u l=26u

* switching pair
* 480 ohm gives 0.4 V per side at 0.8 mA, and 4u width keeps the pair offset low
xrloadp rail drive_p VSS rppd w=4u l=7.3u
xrloadn rail drive_n VSS rppd w=4u l=7.3u
* single-emitter devices keep the collector load small at 0.8 mA
xqpairp drive_n in_p tail VSS npn13G2 Nx=1
xqpairn drive_p in_n tail VSS npn13G2 Nx=1
* eight units, 0.8 mA
xqtail tail vbn tail_e VSS npn13G2 Nx=8
xrtail tail_e VSS VSS rppd w=8u l=7u

* emitter followers
xqfollowp rail drive_p out_p VSS npn13G2 Nx=1
xqfollown rail drive_n out_n VSS npn13G2 Nx=1
* four units each, 0.4 mA, enough to discharge 100 fF at 4 V/ns
xqsinkp out_p vbn sink_p VSS npn13G2 Nx=4
xrsinkp sink_p VSS VSS rppd w=4u l=7u
xqsinkn out_n vbn sink_n VSS npn13G2 Nx=4
xrsinkn sink_n VSS VSS rppd w=4u l=7u

* wire loads, 20 um from the pair to the followers at 0.17 fF/um
cwire_drive_p drive_p VSS 3.4f
cwire_drive_n drive_n VSS 3.4f

.ends out_buffer
