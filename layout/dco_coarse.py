"""DCO coarse band array layout"""

import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path[:0] = [KIT + "/python", KIT + "/python/pycell4klayout-api/source/python"]
import pya
import sg13g2_pycell_lib  # registers the SG13_dev library

METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
CONT, GATPOLY = (6, 0), (5, 0)
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# Column heights, with the npn centre at y = 0
TAIL_RAIL = (2.8, 3.8)
VBN_RAIL = (-2.7, -1.7)
RESISTOR_TOP = -3.73
SWITCH_BOTTOM = -81.13
VSS_RAIL = (SWITCH_BOTTOM - 1.8, SWITCH_BOTTOM - 0.8)
TRIM2_TRACK = (-84.2, -83.6)
VDD_TRACK = (-85.2, -84.6)
BOTTOM = -85.4

NPN_PITCH = 1.85
NPN_HALF_WIDTH = 3.35
COLUMN_GAP = 0.4
RESISTOR_LENGTH = 73.0

layout = pya.Layout()
layout.dbu = 0.001


def dbu(value):
    return int(round(value * 1000))


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(pya.Box(dbu(x1), dbu(y1), dbu(x2), dbu(y2)))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, layer, x, y, text):
    cell.shapes(layout.layer(*TEXT[layer])).insert(pya.Text(text, pya.Trans(pya.Point(dbu(x), dbu(y)))))


def place(parent, child, x, y):
    parent.insert(pya.CellInstArray(child.cell_index(), pya.Trans(pya.Point(dbu(x), dbu(y)))))


def device(name, **parameters):
    return layout.create_cell(name, "SG13_dev", parameters)


def stack(cell, x, y):
    square(cell, VIA1, x, y, 0.19)
    square(cell, METAL2, x, y, 0.6)
    square(cell, VIA2, x, y, 0.19)


def column(name, emitters, resistor_width, switch_width, fingers):
    cell = layout.create_cell(name)
    centre = (emitters - 1) * NPN_PITCH / 2

    # Draw the npn
    place(cell, device("npn13G2", Nx=emitters), 0, 0)

    # Tie every collector finger up to the tail rail
    for i in range(emitters):
        x = i * NPN_PITCH
        box(cell, METAL1, x - 0.3, 1.01, x + 0.3, 3.6)
        stack(cell, x, sum(TAIL_RAIL) / 2)

    # Tie the base strip down to the vbn rail at both ends
    for x in (0.9, 2 * centre - 0.9):
        box(cell, METAL1, x - 0.3, -2.5, x + 0.3, -1.02)
        stack(cell, x, sum(VBN_RAIL) / 2)

    # Draw the rppd straight under the npn
    # A bent rppd would need b and a shorter l in the schematic, so the 73 um body stays in one piece.
    resistor_y = RESISTOR_TOP - (RESISTOR_LENGTH + 0.61)
    place(cell, device("rppd", w=f"{resistor_width:g}u", l=f"{RESISTOR_LENGTH:g}u", b=0),
          centre - resistor_width / 2, resistor_y)
    head_top = (resistor_y + RESISTOR_LENGTH + 0.13, resistor_y + RESISTOR_LENGTH + 0.43)
    head_bottom = (resistor_y - 0.43, resistor_y - 0.13)

    # Run the emitter down to the rppd head on Metal2
    strap = max(0.6, resistor_width)
    box(cell, METAL2, centre - strap / 2, head_top[0], centre + strap / 2, 0)
    vias = int((resistor_width - 0.4) / 0.5) + 1
    for i in range(vias):
        square(cell, VIA1, centre + (i - (vias - 1) / 2) * 0.5, sum(head_top) / 2, 0.19)

    # Draw the switch with its drain strips centred under the rppd
    active_width = 0.3 + 0.51 * fingers
    if fingers == 1:
        left = centre - 0.66
    else:
        left = centre - active_width / 2
    finger_width = switch_width / fingers
    place(cell, device("nmos", w=f"{switch_width:g}u", l="0.13u", ng=fingers), left, SWITCH_BOTTOM)
    active_top = SWITCH_BOTTOM + finger_width

    # Join drain strips to the rppd and source strips to the VSS rail
    for k in range(fingers + 1):
        x = left + 0.07 + 0.51 * k
        if k % 2:
            box(cell, METAL1, x, active_top, x + 0.16, head_bottom[1])
        else:
            box(cell, METAL1, x, VSS_RAIL[1], x + 0.16, SWITCH_BOTTOM)

    # Tie the gate fingers together below the active area
    last_gate = left + 0.47 + 0.51 * (fingers - 1)
    box(cell, GATPOLY, left - 0.55, SWITCH_BOTTOM - 0.5, last_gate, SWITCH_BOTTOM - 0.18)
    gate_x, gate_y = left - 0.37, SWITCH_BOTTOM - 0.34
    square(cell, CONT, gate_x, gate_y, 0.16)
    box(cell, METAL1, gate_x - 0.2, gate_y - 0.22, gate_x + 0.2, gate_y + 0.22)
    square(cell, VIA1, gate_x, gate_y, 0.19)
    box(cell, METAL2, gate_x - 0.15, BOTTOM, gate_x + 0.15, gate_y + 0.22)

    # Tap the substrate beside the switch
    place(cell, device("ptap1", w="1u", l="1u"), left + active_width + 0.8, VSS_RAIL[0])

    return cell, gate_x, 2 * NPN_HALF_WIDTH + (emitters - 1) * NPN_PITCH


def main():
    output = sys.argv[1]
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)

    print("dco_coarse: drawing the unit and the groups")
    unit = column("dco_coarse_unit", 1, 0.5, 1, 1)
    group8 = column("dco_coarse_group8", 8, 4, 8, 4)
    group4 = column("dco_coarse_group4", 4, 2, 4, 2)

    # Order the columns
    # Bands switch on as a thermometer, so band0 takes the centre slot and the following bands
    # alternate right and left of it. Any even number of bands is then centred on the band block.
    # The base and trim groups sit outside the bands, mirrored in pairs where their sizes allow.
    centre_out = [None] * 31
    for band in range(31):
        offset = (band + 1) // 2 if band % 2 else -(band // 2)
        centre_out[15 + offset] = band
    order = ([("base2", group8), ("trim2_0", group8), ("base0", group8), ("trim0", group4)]
             + [(f"band{band}", unit) for band in centre_out]
             + [("trim1", group8), ("base1", group8), ("trim2_1", group8)])
    print("dco_coarse: order " + " ".join(name for name, _ in order))

    # Place the columns left to right
    top = layout.create_cell("dco_coarse")
    x = 0.0
    gates = {}
    for name, (cell, gate_x, width) in order:
        origin = x + NPN_HALF_WIDTH
        place(top, cell, origin, 0)
        gates[name] = origin + gate_x
        x += width + COLUMN_GAP
    right = x - COLUMN_GAP

    # Draw the rails along the array
    box(top, METAL3, 0, TAIL_RAIL[0], right, TAIL_RAIL[1])
    box(top, METAL3, 0, VBN_RAIL[0], right, VBN_RAIL[1])
    box(top, METAL1, 0, VSS_RAIL[0], right, VSS_RAIL[1])

    # Join the two trim2 gates and the three base gates on Metal3 tracks
    for track, names in ((TRIM2_TRACK, ("trim2_0", "trim2_1")), (VDD_TRACK, ("base2", "base0", "base1"))):
        xs = [gates[name] for name in names]
        box(top, METAL3, min(xs) - 0.15, track[0], max(xs) + 0.15, track[1])
        for gate in xs:
            square(top, VIA2, gate, sum(track) / 2, 0.19)

    # Label the pins
    for name in [f"band{band}" for band in range(31)] + ["trim0", "trim1", "trim2_0"]:
        label(top, METAL2, gates[name], BOTTOM + 0.15, name.split("_")[0])
    label(top, METAL2, gates["base0"], BOTTOM + 0.15, "VDD")
    label(top, METAL3, right / 2, TAIL_RAIL[1] - 0.5, "tail")
    label(top, METAL3, 0.5, sum(VBN_RAIL) / 2, "vbn")
    label(top, METAL1, 0.5, sum(VSS_RAIL) / 2, "VSS")

    # VCC has no load in this cell, so its pin is a lone pad beside the tail rail.
    box(top, METAL3, -2.0, TAIL_RAIL[0], -1.0, TAIL_RAIL[1])
    label(top, METAL3, -1.5, sum(TAIL_RAIL) / 2, "VCC")

    layout.write(output)
    bbox = top.dbbox()
    print(f"dco_coarse: wrote {output}, {bbox.width():.2f} x {bbox.height():.2f} um")


if __name__ == "__main__":
    main()
