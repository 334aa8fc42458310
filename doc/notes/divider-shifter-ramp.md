# Shifter steering drain above VCC at power-up

## Failure

The stress check of the divider bench at the fast_hot_low crossing (the deck of `signoff sim runs/crossings.toml divider --corner fast_hot_low`, run by hand with every node saved, schematic) found 3.08 V from drain to bulk on the steering transistor xnsteerp of the program shifter xshift0, at 2.0 ns, over the 1.3 V allowed for sg13_lv devices. Its drain is the emitter of the idle cascode, which rose from 1.20 V at the operating point to 3.08 V while VDD ramped from 0 V to 1.14 V, above the 2.375 V of VCC, and came back below 1.3 V only after about 10 ns. Every shifter showed it on its idle side. The same check found the tail device of every shifter forward biased at its collector by up to 0.73 V, during the inverter delay after in falls in which both steering gates are low.

## Cause

The idle cascode emitter is held only by its bleeder, whose gate was on VDD. During the ramp the bleeder is still off, nothing else conducts at that node, and it was pulled up together with the bleeder gate. The exact path was not traced.

The tail collector has a few femtofarads, so the 20 uA of the tail discharges it within the gap between the two steering gates, and the tail device saturates.

## Fix

| Device | Change |
|---|---|
| xnbleedp, xnbleedn | gate on vbn in place of VDD, length 14 um to 8 um, about 1.8 uA at typ as before |
| xctail | new, 37 fF of MIM from the tail to VSS |

vbn is steady from the operating point, because the bias sits on VCC. The bleeder current at the kit's corners, from an operating point of one device at 1 V of drain, is below.

| Corner | Bleeder on vbn, 0.15/8 um | Bleeder on VDD, 0.15/14 um |
|---|---|---|
| tt, 27 °C | 1.83 uA | 1.66 uA |
| ss, -20 °C | 1.80 uA | 1.48 uA |
| ss, 105 °C | 1.17 uA | 0.98 uA |
| ff, -20 °C | 2.73 uA | 2.49 uA |
| ff, 105 °C | 1.66 uA | 1.34 uA |

## Runs

Both checks are hand runs of the deck that `signoff sim runs/crossings.toml divider --corner fast_hot_low` writes, with every node saved, on the schematic.

| Figure at fast_hot_low | Before | After |
|---|---|---|
| largest voltage across a shifter MOS pair | 3.08 V (xshift0.xnsteerp, drain to bulk, 2.0 ns) | 1.24 V (xshiftmod.xnsteern, drain to bulk) |
| largest voltage across any divider MOS pair | 3.08 V | 1.30 V (xcell4.xpm4a, divider-cmos-stack-node.md) |
| largest base-collector voltage of a shifter tail after 4 ns | 0.73 V | 0.49 V |
| largest VCE of a shifter cascode | 1.59 V (xshift1.xqcascn, during the ramp) | 1.49 V (the same device, 1.4 ns) |
| ratio_errors, top_ratio_errors | 0, 0 | 0, 0 |

The tail still sits 0.36 V into saturation between transitions at this crossing, and more at -20 °C (0.64 V at slow_cold with a stand-in drive), because the steering sources sit one VGS below VDD and the tail base is on vbn. That is listed in divider-latch-saturation.md.
