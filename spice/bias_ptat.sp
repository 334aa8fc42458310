* PTAT bias

.subckt bias_ptat vbn VCC VSS

* core supply
* one VBE of drop keeps every core VCE under 1.6 V at 2.625 V and -20 C
xqtop VCC VCC top VSS npn13G2 Nx=1

* replica branch
* 3 kohm drops 0.3 V at 100 uA, and 4u width makes it exactly one eighth of xrwide
xrreplica top replica_c VSS rppd w=4u l=46u
* same device, emitter resistance and density as a unit source, so its base voltage is vbn
xqreplica replica_c vbn common_e VSS npn13G2 Nx=1

* wide branch
* eight times xrreplica, so the wide branch runs at 12.5 uA
xrwide top wide_c VSS rppd w=0.5u l=46u
* area ratio 8 as eight separate devices to average their area mismatch
xqwide1 wide_c vbn wide_e VSS npn13G2 Nx=1
xqwide2 wide_c vbn wide_e VSS npn13G2 Nx=1
xqwide3 wide_c vbn wide_e VSS npn13G2 Nx=1
xqwide4 wide_c vbn wide_e VSS npn13G2 Nx=1
xqwide5 wide_c vbn wide_e VSS npn13G2 Nx=1
xqwide6 wide_c vbn wide_e VSS npn13G2 Nx=1
xqwide7 wide_c vbn wide_e VSS npn13G2 Nx=1
xqwide8 wide_c vbn wide_e VSS npn13G2 Nx=1
* 8.6 kohm carries VT*ln(64) at 12.5 uA, trimmed for 100 uA in a unit at the typical corner
xrdelta wide_e common_e VSS rppd w=1u l=34.2u
* 8/9 of a unit resistor, because it carries 100 uA plus 12.5 uA
xrcommon common_e VSS VSS rppd w=1.125u l=7u

* first amplifier stage
* smallest devices, 6 to 13 uA each, to keep the core collectors lightly loaded
xq1p amp1_out replica_c amp1_e VSS npn13G2 Nx=1
xq1n amp1_ref wide_c amp1_e VSS npn13G2 Nx=1 ; matches xq1p
* On a supply ramp at -20 C the stage carries no current until VCC passes about 2.1 V, so its
* collectors follow VCC and xq1p and xq1n see up to 1.72 V for a few microseconds. Cascodes fixed
* that, but stopped other benches at their first time point (doc/notes/bias-npn-vce.md).
* 72 kohm drops 0.45 to 0.9 V at 6 to 13 uA
* Both sides carry equal resistor loads, so VCC and temperature move them alike and the core stays balanced.
xr1load VCC amp1_out VSS rppd w=0.5u l=140u
xr1ref VCC amp1_ref VSS rppd w=0.5u l=140u ; matches xr1load
* 37 kohm gives a 13 to 27 uA tail
* A resistor tail is used because an npn tail from vbn would sit at 0.4 V VCE, and in some mismatch samples it nears saturation.
xr1tail amp1_e VSS VSS rppd w=0.5u l=72u

* second amplifier stage
* smallest devices, 8 to 14 uA between them
xq2p drive amp1_out amp2_e VSS npn13G2 Nx=1
xq2n drive_ref amp1_ref amp2_e VSS npn13G2 Nx=1 ; matches xq2p
* 100 kohm drops 0.75 V at 7.5 uA
xr2load VCC drive VSS rppd w=0.5u l=195u
xr2ref VCC drive_ref VSS rppd w=0.5u l=195u ; matches xr2load
* The second-stage tail hangs from vbn, so with vbn at zero the stage is off, drive sits at VCC and the follower lifts vbn. This is the start-up path, and no zero-current state exists.
* one device, 10 uA set by xr2tail
xq2tail amp2_e vbn amp2_tail VSS npn13G2 Nx=1
* 25 kohm gives a 10 uA tail
xr2tail amp2_tail VSS VSS rppd w=0.5u l=48u

* output follower
* one VBE of drop keeps the follower VCE under 1.6 V at 2.625 V
xqfdiode VCC VCC follower_c VSS npn13G2 Nx=1
* one device carries the 45 to 105 uA of pull-down and unit base current
xqfollow follower_c drive vbn VSS npn13G2 Nx=1
* 20 kohm sinks 50 uA, so the follower stays on with about 20 uA of unit base current on top
xrpull vbn VSS VSS rppd w=0.5u l=38u
* 5 pF holds vbn above the loop bandwidth
xcvbn vbn VSS cap_cmim w=58u l=58u

* reference follower
* one device at 5 uA, because it only drives the reference Miller capacitor
xqfref VCC drive_ref follow_ref VSS npn13G2 Nx=1
* 40 kohm drops 0.15 to 0.3 V, which keeps xqpullref under 1.6 V of VCE with drive_ref near VCC at the fast corner. A diode drop like xqfdiode would saturate it where the second stage is near balance, because its VCE is then about one VBE.
xrpulldrop follow_ref pullref_c VSS rppd w=0.5u l=77u
xqpullref pullref_c vbn pullref_e VSS npn13G2 Nx=1 ; 5 uA set by xrpullref
* 50 kohm gives a 5 uA pull-down
xrpullref pullref_e VSS VSS rppd w=0.5u l=96u

* Miller compensation
* The capacitors return from the follower outputs, not from the second-stage collectors. A collector return lets amp1_out drive the follower directly when the second stage is starved at low VCC, and the loop then relaxes during a slow supply ramp.
* Both halves are compensated, because an uncompensated amp1_ref would carry the full first-stage gain past the dominant pole.
* 2 pF puts the loop crossover at 3 to 8 MHz with 111 to 122 degrees of margin
xcmiller vbn zero cap_cmim w=36u l=36u
* 5 kohm adds a zero that flattens the output impedance peak
xrzero zero amp1_out VSS rppd w=0.5u l=10u
xcmref follow_ref zero_ref cap_cmim w=36u l=36u ; matches xcmiller
xrzref zero_ref amp1_ref VSS rppd w=0.5u l=10u ; matches xrzero

.ends bias_ptat
