# Operating point of the crossing decks

## Failure

The first crossing deck, with the bias, the extracted DCO, the divider, the output buffer and the detector on steady supplies, stopped on its operating point at typ under KLU (pivrel=0.1) and under the sparse solver. Dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all failed, and the HBT model's temperature limiting reported a NaN. With VDD of the divider and detector ramped from 0 V, KLU with pivrel=0.1 found the operating point at code 59 but not at code 0, where the sparse solver took 178 s of CPU for the whole deck against about 85 s under KLU.

## Cause

The divider holds bistable loops (CML hold pairs, CMOS latches and the retiming flop) that leave Newton without a first guess when every supply is up (divider-operating-point.md). With VDD at 0 V the CMOS nets float on their junctions alone. The KLU pivot threshold decides whether such a nearly singular matrix still factors. rshunt=1e12, rshunt=1e9, gmin=1e-10, gmin=1e-15 and pivrel=0.5 did not help at code 0. With pivrel=0.01 the operating point converged at code 0 (3,848 Newton iterations, true gmin stepping) and at code 59, and both decks ran through.

At slow and -20 °C with both supplies low, every solver found the operating point, but the transient stopped at 2.0 ns, the corner of a straight VDD ramp, with a time step too small in the tail of a ring stage (xdco.xcore.xstage2_xqt), whose ring had saturated.

The VDD ramp has two side effects. The idle cascodes of the CMOS-to-CML shifters drift up while VDD is low, so a steering drain sees 2.9 V at first and comes back to 1.04 V only by about 8 ns (typ). The shifter tails leave saturation as VDD comes up, which moves vbn by about 2 mV, and the bias settles with a time constant near 45 ns. A read of code 0 straight from its operating point then drifts by about 0.5% over 90 ns.

## Fix

The divider and the detector take their own VDD, which rises from 0 V over 2 ns as a raised cosine (a B source without breakpoints), while the bias, the DCO and the buffer start at full supply. With that ramp the deck of code 59 ran through at slow and -20 °C (58 s, 4,033 steps, hand run of the signoff-written deck). The divider's devices are judged only from 8 ns on, and the first segment of each deck holds a read after that. The band ends are still read from their own operating points, and the error that the vbn step leaves in those reads is given in crossings-bench.md. The bench tries KLU with pivrel=0.01 first, then pivrel=0.1, then the sparse solver.

Note that a power-up with VCC ahead of VDD puts 2.9 V on a shifter's steering drain. That is outside the read windows and is not a row of this bench.

## Runs

| Run | Command | Corner | View |
|---|---|---|---|
| deck with steady supplies | `signoff sim signoff/arubang.toml crossing --corner typ --out DIR`, first version of the bench | typ | extracted DCO, schematic rest |
| operating point variants | hand runs of the signoff-written crossing_low deck with `op` in place of `tran` | typ | extracted DCO, schematic rest |
| whole decks at pivrel=0.01 | hand runs of the signoff-written crossing_high and crossing_low decks | typ | extracted DCO, schematic rest |
| straight ramp at the cold slow crossing | `signoff sim signoff/arubang.toml crossing --corner slow --at temp=-20 --at vdd=1.14 --at vcc=2.375 --out DIR`, and `signoff sim runs/crossings.toml crossing --corner slow_cold --out DIR` | slow, -20 °C, supplies low | extracted DCO, schematic rest |
| raised-cosine ramp | hand run of the crossing_high deck of the run above with the ramp replaced | slow, -20 °C, supplies low | extracted DCO, schematic rest |
