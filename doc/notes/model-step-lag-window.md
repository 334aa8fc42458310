# Fine-step lag longer than its window on the extracted DCO

## Failure

The model bench (`signoff sim signoff/arubang.toml model --corner typ`, extracted layout) stopped at the typical corner: "step lag -4.29837e-09 s is longer than its window". With the fine DAC fault planted the lag reached -6.6 ns, and the model then rejected the parameter, which was bounded to ±4 ns.

## Cause

A fine source cell's mid node moves by about 0.2 V when the cell is switched to tail, and the charge comes from tail at once, so a code step up kicks the ring's phase forward. The extracted layout first carried about 8 fF of wiring on each mid node, and a 110-LSB step gave a lag of -5.2 ns against -0.7 ns on the schematic. The bench measured the lag over 4 ns after the step, so it could not hold it.

## Fix

The mid-node wiring was halved in the layout (doc/notes/dco_fine-layout-mid-node.md), which brought the lag up to -2.1 ns at the typical corner (down 1.5 ns). The step is now held for 10 ns, so the window after each step is 8 ns, and the model accepts lags from -8 ns to +4 ns. A positive lag of half a reference period or more is still refused, because it leaves no phase step at the next decision. The larger asymmetry raises rho_e from 0.26 to 0.43 at the typical corner.
