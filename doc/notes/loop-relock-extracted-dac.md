# Relock slower on the extracted DCO

## Failure

With the drawn DCO the model's relock times miss 1.5 us at every corner (fractional 2.160, 2.328 and 1.648 us, integer 2.064, 2.056 and 1.656 us at typ, slow and fast, model bench in the CI run of commit e859610, extracted DCO). On the schematic the fractional relock met the limit at typ and fast and the integer relock at typ and fast. The logic bench on the plant generated from the extracted DCO misses one stored-code relock (relock_release_late, second relock to 24 + 5/48) for the same reason.

## Cause

Not shown. What changed with the layout is the fine step's asymmetry. A cell's mid node moves about 0.2 V when it is switched, so a step up kicks the ring's phase forward and a step down delays it. The extracted fine DAC gives lags of -1.8 ns up and +1.7 ns down at typ, rho_e 0.44, against -0.7 and +1.2 ns and rho_e 0.26 on the schematic, and relock is the phase of the loop where the proportional steps run one way for many cycles.

## Fix

None yet. The mid-node wiring was halved (doc/notes/dco_fine-layout-mid-node.md), which is already in these figures. A smaller swing of the mid node (the dump gate closer to a code high) or other gears were not tried. The rows stay on signoff/pending.
