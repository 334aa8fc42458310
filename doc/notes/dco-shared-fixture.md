# DCO test setup kept twice

## Failure

The DCO's test setup was written twice and had drifted apart. The dco deck drove the code lines through 200 ohm, kicked the ring with 300 uA and carried nodesets, while the loop script's DCO decks drove them through 1 kohm, kicked with 100 uA, named the loads differently and sized their transients from a frequency guess of their own. The range rows and the tables of the settling run and the model therefore came from two different setups.

## Cause

The loop script copied the deck's loads when it was written, and each copy was then changed on its own (the driver resistance to match the logic's outputs in the loop, the kick to suit shorter transients).

## Fix

The supplies, bias, code drivers, DCO, loads, start kick, frequency guess and nodesets now live in one fixture, `benches/dco_fixture.inc`, which `benches/gen/dco_deck.py --fixture` writes. The dco deck and every DCO deck of `model/loop.py` and `model/blocks.py` include it. The code lines are driven through 1 kohm, the output resistance of the logic in the closed loop, and the kick is 300 uA for 11 ps (3.3 fC). The output buffer instance is now `xbuf` in every deck, as in `pll_analog`, and the nodesets were renamed to match.

The dco bench at the typical corner on the schematic (`signoff sim signoff/arubang.toml dco --corner typ`) gave these figures before and after the change.

| Figure | Before | After |
|---|---|---|
| f_low_ghz | 1.9684 | 1.9662 |
| f_high_ghz | 4.1117 | 4.1117 |
| overlap_pct | 65.07 | 65.03 |
| band_step_mhz | 63.755 | 63.825 |
| fine_lsb_khz | 175.72 | 175.72 |
| dco_vcc_ma | 2.6218 | 2.6218 |
| start_ns | 1.9195 | 1.9689 |

When you change the drivers, loads or kick, edit the generator and rewrite the fixture:

```
python3 benches/gen/dco_deck.py --fixture > benches/dco_fixture.inc
```

`tests/test_blocks_fixture.py` fails when the fixture differs from the generator's output. The dco bench itself is now `benches/dco_table.py` (dco-bench-current-map.md).
