# Second-stage split of the bias amplifier

## Failure

The second amplifier stage of bias_ptat runs far from balance. At the fast corner, -20 C and 2.625 V, xq2p carries 98.1% of the tail, the loop gain falls to 5.4 against 43 to 62 elsewhere, and the unit current moves by 2.9% per volt of VCC. The bias bench prints the split at the corner's own VCC (`stage2_split_pct`, the share of xq2p) and the change of the unit current from 2.375 to 2.625 V over its mean, per volt (`unit_supply_pct_per_v`). The supply figure comes from a dc sweep, so a crossing shows the same value as its corner at the same temperature. The slow corner is its own crossing.

| Corner | VCC (V) | Temperature (C) | Split (%) | Supply sensitivity (%/V) | vbn (V) | Unit current (uA) |
|---|---|---|---|---|---|---|
| typ | 2.5 | -20 | 81.5 | 2.43 | 0.987 | 84.4 |
| typ | 2.5 | 105 | 64.3 | 0.61 | 0.956 | 125.3 |
| slow | 2.375 | -20 | 64.1 | 2.17 | 0.992 | 77.0 |
| slow | 2.375 | 105 | 50.7 | 0.94 | 0.964 | 114.1 |
| fast | 2.625 | -20 | 98.1 | 2.93 | 0.984 | 93.7 |
| fast | 2.625 | 105 | 76.5 | 0.39 | 0.950 | 138.6 |
| typ crossing | 2.375 | -20 | 66.5 | 2.43 | 0.987 | 84.3 |
| typ crossing | 2.375 | 105 | 54.5 | 0.61 | 0.956 | 125.2 |
| fast crossing | 2.375 | -20 | 68.1 | 2.93 | 0.983 | 93.1 |
| fast crossing | 2.375 | 105 | 56.8 | 0.39 | 0.951 | 138.5 |

## Cause

The resistor load on drive carries VCC minus drive, and drive sits one VBE above vbn. That headroom runs from 0.55 V (slow, -20 C, 2.375 V) to 0.98 V (fast, 105 C, 2.625 V), while the tail current follows vbn. The split is set by the ratio of the two, so no single load value centres it. Larger loads alone move the split to 33 to 66%, but the reference side then saturates xq2n at 105 C and 2.375 V (VCE 0.02 V with 150 kohm loads).

## Fix

The fix is still open, and the second stage of spice/bias_ptat.sp is unchanged. The most complete design tried meets every bias figure but stops the operating point of the buffer bench, so it is not in the cell. It has these parts:

- a 3.3 V pmos source on drive at half the tail current, from a 2:1 mirror fed by a copy of the tail transistor and a 1 Mohm start resistor,
- xq2n driven from the midpoint of amp1_out and amp1_ref through two 0.25 Mohm resistors, with 1.35 pF from amp1_ref to VCC, so the loop closes through amp1_out and its one Miller capacitor, and the reference follower and xr2ref are gone,
- xq2n returned to follower_c, and cascodes on xq1p and xq1n like those now in the cell (bias-npn-vce.md).

On the schematic it gives a split of 45.5 to 52.6%, a supply sensitivity of -0.65 to 0.16%/V, a loop gain of 211 to 339, a crossover of 20 to 50 MHz with 88 to 95 degrees of margin, npn VCE of at most 1.48 V, start within 0.126 us after the 0.1 us ramp, and vbn within 2 mV of the present values, at every corner and crossing. Inside the buffer bench at typ, gmin stepping, source stepping and the transient operating point all fail, with the kit's model reporting trouble in xbias.xqtop. The present cell passes the same deck. The copy of the tail, the mirror and the follower form a loop that rises with vbn, and a resistor in place of the copy lets the operating point converge. A resistor-fed source would follow VCC and not the PTAT tail, so its split would drift by about as much as the present resistor load.

Four other arrangements failed earlier:

- A pmos mirror load balances the split, but the reference half then has no Miller loop. Its signal reaches vbn unintegrated, and the phase margin falls to 3 to 22 degrees.
- A 1 us low-pass filter on amp1_ref ahead of xq2n restores the margin, but start-up takes 1.5 to 1.8 us.
- A half-tail source with the reference side kept on its resistor and its own Miller loop gives two Miller loops of different time constants. The unit current settles 0.37 us after the 0.1 us ramp at slow and -20 C.
- An lv pmos source on drive sees up to 2 V when drive falls at the end of the 0.1 us ramp.

## Runs

The table comes from `signoff sim signoff/arubang.toml bias --corner C --out local_runs/done_C` with C = typ, slow and fast, and from the same command with `--at vcc=2.375` for the typ and fast crossings, all on the schematic and with the cascodes of bias-npn-vce.md in place. The bias rows pass in every run. The candidate's figures come from the same commands run with the candidate cell (local_runs/candidate_bias_ptat.sp) in place (local_runs/fin_*), and its buffer failure from `signoff sim signoff/arubang.toml buffer --corner typ` (20 samples, local_runs/buf_typ) and hand runs of one sample of that deck. Loop gains and margins come from hand-run ac decks with the loop broken at the core bases by a 1 MH inductor from vbn and a 1 F injection capacitor.
