# Signed lag of the fine step

## Failure

The model bench measured a negative lag for the fine step up (-1.013 ns at typ, -1.811 ns at fast) and a positive one for the step down (1.141 ns at typ, 1.227 ns at fast), see dco-fine-step-asymmetry.md. The model settled every code change on a first-order curve with a time constant of zero or more, and its parameter check refused both parameter files, so no model figure existed for a measured corner.

## Cause

A first-order settling can only lose phase against an instant step. After a rising code the ring overshoots to about three times its final change, so it gains phase instead.

## Fix

Each code change is now the step to the new frequency plus an excess phase of -Δf · lag, with the lag of the step's direction and its sign. The excess phase is owed at the change and paid out exponentially with a time constant of |lag|. A positive lag therefore loses exactly what a first-order settling with that time constant loses, and a negative lag gains the same amount. A new change adds its own excess phase to whatever is still owed. The parameter check accepts lags from -4 to +4 ns, and refuses a lag of half a reference period or more, because that step would move no phase by the next decision.

The asymmetry of the proportional step keeps its formula, ρe = (down - up) / (T - up - down), which is the difference over the sum of the phase that an up step and a down step have moved by the next decision, half a period after the code changes. With signed lags the negative up lag adds to the asymmetry, so the measured corners give far more folding than the test parameters (ρe 0.004):

| Corner (model bench, schematic) | Lag up | Lag down | ρe | Folded term, analytic (estimate) |
|---|---|---|---|---|
| typ | -1.013 ns | 1.141 ns | 0.274 | -77.4 dBc/Hz |
| fast | -1.811 ns | 1.227 ns | 0.354 | -75.2 dBc/Hz |

With the low gear at 37/64, the noiseless runs from 100 kHz to 1 MHz stay under the analytic level, at -82.3 dBc/Hz at typ with the measured lags and -78.4 dBc/Hz with both lags set to their mean (-84.3 dBc/Hz both ways at fast). They do not fall when the lags are made equal, so the folding is not what sets the in-band level of the noiseless loop. The modulator's pattern and the loop's limit cycle do (model-fractional-spur.md). The unit tests check the excess phase of a single step up and down with both signs of lag, the sum of two steps, and ρe with a negative lag.

The logic bench's plant already applies the excess phase as a jump at the code change with the signed lag, so it needs no change.
