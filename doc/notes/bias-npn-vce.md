# Bias npn over the collector-emitter limit

## Failure

The bias bench reports the largest VCE of every npn of bias_ptat over its dc sweep and both supply ramps (`npn_vce_max_v`). It exceeded the 1.6 V of npn13G2 at -20 C at every corner. Two devices set it:

- xq1p and xq1n reached 1.70 V during the 10 us ramp at typ and -20 C, while VCC passed 1.85 to 2.15 V.
- xqpullref reached 1.61 V in steady state at the fast corner, 2.625 V and -20 C.

## Cause

While VCC is below about 2.1 V, the core collectors sit too low for the first stage to conduct. Its loads then carry no current, so the collectors of xq1p and xq1n sat at VCC while their emitters were near ground. xqpullref sees drive_ref minus vbn, and drive_ref is close to VCC at the fast corner, because xq2n carries only 2% of the tail there (bias-second-stage-split.md).

## Fix

xq1p and xq1n now carry cascodes (xq1pc, xq1nc). Their bases sit 0.61 to 0.69 V below VCC on an lv pmos diode (xm1casc) fed by 1 Mohm, which holds xq1p and xq1n at 0.41 to 0.47 V and the cascodes at 0.43 to 0.94 V in steady state. xqpullref takes its collector through 40 kohm (xrpulldrop), which drops 0.15 to 0.3 V. A diode drop like xqfdiode would saturate it wherever the second stage is near balance, because its VCE is then about one VBE. The largest VCE is now 1.556 V, in xqfref during the 10 us ramp at slow and 105 C. `mos_v_max_v` is the largest difference across any pair of terminals of xm1casc, the one lv MOS device.

| Corner | npn_vce_max_v before, -20 / 105 C (V) | npn_vce_max_v after, -20 / 105 C (V) | mos_v_max_v after, -20 / 105 C (V) |
|---|---|---|---|
| typ | 1.703 / 1.541 | 1.520 / 1.532 | 0.671 / 0.715 |
| slow | 1.696 / 1.565 | 1.546 / 1.556 | 0.693 / 0.728 |
| fast | 1.711 / 1.526 | 1.532 / 1.517 | 0.659 / 0.719 |
| typ crossing (2.375 V) | 1.708 / 1.540 | 1.516 / 1.531 | 0.664 / 0.704 |
| fast crossing (2.375 V) | 1.719 / 1.525 | 1.491 / 1.516 | 0.642 / 0.693 |

vbn, the unit current, the split and the start times change by less than 0.1 mV, 0.02%, 0.01 points and 0.004 us, and the supply sensitivity by at most 0.05%/V. The loop keeps its 111 to 122 degrees of phase margin. Its gain where the phase reaches -180 degrees rose from at most 0.19 to at most 0.21.

## Runs

Before: `signoff sim signoff/arubang.toml bias --corner C --out local_runs/end_C` with C = typ, slow and fast, and the same with `--at vcc=2.375` for the typ and fast crossings. After: the same commands into local_runs/done_C and local_runs/done_C_x. Every run is on the schematic, and the bias rows pass in all of them. The device names come from the same decks rerun by hand with the per-device vectors printed, and the loop figures from hand-run ac decks with the loop broken at the core bases. `signoff sim signoff/arubang.toml buffer --corner typ` (20 samples, schematic) passes with the new cell, at a duty cycle of 47.6 to 52.6%. The earlier cell gave 48.1 to 51.7%, and the earlier cell with the five new devices added unconnected gives 47.6 to 52.6% as well, so the change comes from the mismatch draws that the added devices shift and not from the circuit.

## First-stage cascodes taken out again

With the cascodes in the cell, the redrawn DCO's benches stopped at their first time point in a few cases, always with "trouble with xbias.xqtop": the divider bench at the slow corner and 2 of the 20 mismatch samples of the buffer bench at typ (`signoff sim signoff/arubang.toml divider --corner slow` and `buffer --corner typ`, integrated tree). The earlier first stage runs in both, so the cascodes, their pmos diode and its 1 Mohm rhigh feed were taken out, and xrpulldrop stays. The bias bench now gives npn_vce_max_v 1.712 V at fast and -20 C again (xq1p and xq1n during the 10 us ramp, while VCC passes about 2.1 V) and 1.517 V at 105 C (`signoff sim signoff/arubang.toml bias --corner fast`), so the ramp stress stands as a listed miss (bias_ramp_vce in signoff/pending). Why the cascoded cell stops other decks at their start was not found. The cascoded cell and its bench are described above for the record.
