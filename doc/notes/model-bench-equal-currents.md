# Model bench stopped on two codes at the same current

## Failure

On the redrawn DCO the model bench at typ stopped after its calibration transients with "DCO frequency does not rise with its supply current" (`make plant`, which runs `signoff sim signoff/arubang.toml model --corner typ`, extracted DCO). No params.json was written, so neither the plant file nor any model row could be made.

## Cause

The bench reads the frequency of every code from its supply current through a map of transient points, and the map refuses points whose frequency does not rise with the current. Two of the points near the targets were search codes one apart with fine codes 341 LSB apart. With the fine DAC's full scale now at three coarse units, those two codes draw the same current: 3.0756004 and 3.0756010 mA. Their frequencies, each read over five periods, were 3.016105 and 3.016102 GHz, 2.6 kHz apart in the wrong order, which is the read's own error and not a property of the ring.

## Fix

`frequency_map` in `benches/blocks/blocks.py` now takes points whose currents agree within 1e-6 of the current (3 nA at 3 mA, under the 20 nA of one fine LSB) as one point with their mean current and frequency, and still refuses a map that falls anywhere else. `tests/test_blocks.py` holds the case in both orders, and a falling pair and a single merged point still fail.
