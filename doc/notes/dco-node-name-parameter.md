# DCO supply ports lost in a long instance line

## Failure

In the first runs of the dco bench the DCO drew 0.56 mA instead of about 1.5 mA at band 0, and its frequency read 0.71 GHz. The base-current switches of the coarse array and the reference switch of the fine DAC had 0.15 mV on their gates although their gates were tied to VDD.

## Cause

The dco instance has 107 nodes, and its VCC and VDD ports are the 105th and 106th. From the 100th node of an instance line on, ngspice 45 takes a node name that matches a `.param` name as a reference to that parameter, so the node `VDD` became the floating node `{vdd}` inside the DCO. The sign-off tool supplies `.param vdd` and `.param vcc` to every deck, so any such net is hit. It also happens one level down: a parent that passes its own port `VDD` to a child in the 100th place or later loses it in the same way, whatever the net is called at the top. In a test line, `VDD` as the 99th node kept its net and as the 100th it did not.

## Fix

The dco bench feeds the DCO from nets called `vcc_dco` and `vdd_dco`. Any deck or parent that instantiates `dco` (107 nodes) or another cell with 100 nodes or more must give its supply nets at those positions names that match no parameter. The check is the operating point of the dco bench: the base switches of the coarse array must read under 10 mV across them at band 0.
