# DCO core floorplan

The DCO core is a three-stage differential ECL ring on npn13G2. Each stage is a differential pair under two triode pmos loads, with emitter followers that drive the next stage. A replica half stage and a small regulator set the gate of every load, so the on-side drop stays near 0.4 V and the stage delay follows C·V/I. The coarse band array and the fine DAC sink their current from the net `tail`, and a pmos mirror and an npn mirror in the core copy it into the three stage tails, the follower sinks and the replica. The frequency therefore follows the array current.

This page is the floorplan sketch behind the estimated wire loads in `spice/dco_core.sp` and `spice/dco.sp`. The loads are schematic estimates only. Once the core is drawn, you replace them with the extracted netlist.

## Placement

The three stages sit at the corners of a triangle about 35 um on a side. The centre of the triangle holds the tail mirror, the bias unit with its helper, the replica half stage, the swing reference and the load regulator with their capacitors. Every route from one stage to the next then has the same length, so the three stage delays match.

```
                    +------------+
                    |  stage 2   |
                    +------------+
                   /      |       \
          out1    /  +----------+  \   out2
                 /   |  centre  |   \
     +------------+  |  mirror  |  +------------+   output followers
     |  stage 1   |  |  replica |  |  stage 3   |==> ckv_p, ckv_n
     +------------+  +----------+  +------------+
            ^             |              |
            +---- out3 ---|--------------+
                          | tail, Metal3
              +-------------------------+
              | coarse array | fine DAC |
              +-------------------------+
```

Each stage cell is about 25 um by 30 um. The load pmos pair sits at the top next to the VCC rail, the pair of Nx=10 transistors in the middle with the followers beside it, and the tail, the follower sinks and their rppd at the bottom next to VSS. The output followers sit beside stage 3 on the edge of the core that faces divider cell 1 and the output buffer. The coarse array and the fine DAC form their own block below the core, and only `tail` joins them to it.

## Wire loads

The capacitance per unit length comes from the kit's OpenROAD platform file `platforms/ihp-sg13g2/setRC.tcl`: 0.169 fF/um for Metal2 and 0.183 fF/um for Metal3. Those values were correlated on routed digital blocks, so they include coupling to neighbouring wires and are on the high side for an isolated analog route. The metal stack itself is in `libs.tech/parasitics/itf/sg13g2_typ.itf` of the kit.

| Net | Route | Layer | Length | Load per net |
|---|---|---|---|---|
| col1_p .. col3_n | load drain to pair collector and follower base | Metal2 | 12 um | 2.0 fF |
| out1_p .. out3_n | follower emitter to the next stage's pair bases | Metal3 | 35 um | 6.4 fF |
| emit1 .. emit3 | pair emitters to the tail collector | Metal2 | 8 um | 1.4 fF |
| ckv_p, ckv_n | output followers to the core edge | Metal3 | 10 um | 1.8 fF |
| load_gate | six loads and the replica | Metal2 | 80 um | 13.5 fF |
| tail_bias | three tails, eight sinks, the replica and the level shifts | Metal2 | 80 um | 13.5 fF |
| tail | arrays to the core, in `dco.sp` | Metal3 | 100 um | 18 fF |

The route of `ckv_p` and `ckv_n` from the core edge to the divider and the buffer belongs to the loop and is placed as a wire load at that level (17 fF per side in the analog top).

## Use when drawing

Keep the three stage-to-stage routes equal, because a longer route slows one stage alone. Keep the collector and follower nets short, since every femtofarad on them lowers the frequency at a given current. The tail and bias nets carry no signal and can be long.
