# DCO fine DAC layout

import os
import sys

KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path[:0] = [KLAYOUT + "/python", KLAYOUT + "/python/pycell4klayout-api/source/python"]
import pya
import sg13g2_pycell_lib

GATPOLY = (5, 0)
CONT = (6, 0)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)
METALS = [None, (8, 0), (10, 0), (30, 0), (50, 0), (67, 0)]
VIAS = [None, (19, 0), (29, 0), (49, 0), (66, 0)]
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TEXTS = {1: (8, 25), 2: (10, 25), 3: (30, 25)}

ROW_PITCH = 2.2
STRIP_X = 5.5
FINGER_PITCH = 2.44
MSB_LINES = 63
MSB_UNITS = 16
DIODE_ROWS = 16
ROWS_PER_TAP = 8

# Spine edges along the array in um
CODE_EDGE = -5.8
INVERTER_VDD_SPINE = (-5.0, -4.7)
INVERTER_VSS_SPINE = (-2.73, -2.43)
INVERTER_WELL = (-5.5, -3.88)
THICK_COLUMN = (0.73, 4.33)
TAIL_SPINE = (0.95, 1.35)
VBN_SPINE = (2.785, 3.085)
VDD_SPINE = (3.7, 4.1)
DRAIN_SPINE = (4.5, 4.9)
MID_Y = 0.15
VSS_FINGERS = (0, 8, 16)
GATE_FINGERS = (0, 15)

layout = pya.Layout()
layout.dbu = 0.001


def um(value):
    return int(round(value * 1000))


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(pya.Box(um(x1), um(y1), um(x2), um(y2)))


def via(cell, x, y, bottom, top, pad=0.4):
    for level in range(bottom, top):
        box(cell, VIAS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for level in range(bottom, top + 1):
        box(cell, METALS[level], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def place(parent, child, x, y):
    parent.insert(pya.CellInstArray(child.cell_index(), pya.Trans(um(x), um(y))))


def device(name, **parameters):
    return layout.create_cell(name, "SG13_dev", parameters)


# Copy a device without its labels
# The kit's ntap carries the label "well", which would join every tap so labelled into one
# net, here the VDD well of the inverters and the VCC well of the mirror.
def unlabelled(name, **parameters):
    source = device(name, **parameters)
    cell = layout.create_cell(f"{name}_unlabelled")
    for index in layout.layer_indexes():
        for shape in source.each_shape(index):
            if not shape.is_text():
                cell.shapes(index).insert(shape)
    return cell


# Draw a source strip, one finger for each source unit
def make_strip(fingers, drain_top):
    cell = layout.create_cell(f"fine_source{fingers}_{um(drain_top)}")
    place(cell, device("nmos", w=f"{fingers * 0.25:g}u", l="2u", ng=fingers), 0, 0)
    last = FINGER_PITCH * fingers

    # Tie even diffusions down to VSS and run odd ones up to drain_top
    for k in range(fingers + 1):
        x = 0.07 + FINGER_PITCH * k
        if k % 2 == 0:
            box(cell, METALS[1], x, -0.6, x + 0.16, 0.28)
        else:
            box(cell, METALS[1], x, 0.02, x + 0.16, drain_top)
    box(cell, METALS[1], 0, -0.6, last + 0.3, -0.3)
    for k in VSS_FINGERS:
        if k <= fingers:
            box(cell, VIAS[1], 0.055 + FINGER_PITCH * k, -0.545, 0.245 + FINGER_PITCH * k, -0.355)

    # Join the gates above the strip
    box(cell, GATPOLY, 0.37, 0.455, 0.37 + FINGER_PITCH * (fingers - 1) + 2.0, 0.8)
    for j in GATE_FINGERS:
        if j < fingers:
            x = 1.37 + FINGER_PITCH * j
            box(cell, CONT, x - 0.08, 0.55, x + 0.08, 0.71)
            box(cell, METALS[1], x - 0.15, 0.48, x + 0.15, 0.78)
            box(cell, VIAS[1], x - 0.095, 0.535, x + 0.095, 0.725)
    return cell


# Draw the steering pair and its inverter at the code edge
def make_switch():
    cell = layout.create_cell("fine_switch")

    # Abut the thick-oxide pair on their shared mid diffusion
    switch = device("nmosHV", w="0.3u", l="1u", ng=1)
    place(cell, switch, 1.0, 0)
    place(cell, switch, 2.38, 0)

    # Place the inverter left of the pair
    place(cell, device("pmos", w="0.3u", l="0.13u", ng=1), -5.0, 0)
    place(cell, device("nmos", w="0.15u", l="0.13u", ng=1), -3.3, 0)
    box(cell, GATPOLY, -2.93, 0.3, -2.8, 0.5)
    box(cell, GATPOLY, -4.66, 0.45, -2.8, 0.8)
    box(cell, CONT, -3.73, 0.57, -3.57, 0.73)

    # Run the code from the edge to the inverter and the tail switch gate
    box(cell, GATPOLY, 1.69, 0.45, 1.99, 0.8)
    box(cell, CONT, 1.76, 0.57, 1.92, 0.73)
    box(cell, METALS[1], CODE_EDGE, 0.5, 1.99, 0.8)

    # Couple the code into mid as much as the inverse code's riser does, so that their
    # opposite edges cancel there
    box(cell, VIAS[1], 1.745, 0.555, 1.935, 0.745)
    box(cell, METALS[2], 1.64, 0.45, 2.04, 0.82)
    box(cell, VIAS[2], 1.745, 0.555, 1.935, 0.745)
    box(cell, METALS[3], 1.69, 0.51, 2.55, 0.78)

    # Tie the inverter to its supply spines
    box(cell, METALS[1], -5.0, -0.6, -4.7, 0.3)
    box(cell, VIAS[1], -4.945, -0.545, -4.755, -0.355)
    box(cell, METALS[1], -2.73, -0.6, -2.43, 0.28)
    box(cell, VIAS[1], -2.675, -0.545, -2.485, -0.355)

    # Take the inverse code over Metal3 to the dump switch gate
    # Keep its track 0.75 um clear of the mid strap, because its edge couples into mid and
    # the tail switch that restores mid after a rising code draws that charge from tail.
    box(cell, METALS[1], -4.42, 0.02, -3.07, 0.28)
    box(cell, VIAS[1], -3.745, 0.055, -3.555, 0.245)
    box(cell, METALS[2], -3.8, 0.0, -3.5, 1.3)
    box(cell, VIAS[2], -3.745, 1.055, -3.555, 1.245)
    box(cell, METALS[3], -3.8, 1.0, 3.37, 1.3)
    box(cell, GATPOLY, 3.07, 0.45, 3.37, 0.8)
    box(cell, CONT, 3.14, 0.57, 3.3, 0.73)
    box(cell, METALS[1], 3.07, 0.5, 3.37, 0.8)
    box(cell, VIAS[1], 3.125, 0.555, 3.315, 0.745)
    box(cell, METALS[2], 3.07, 0.5, 3.37, 1.3)
    box(cell, VIAS[2], 3.125, 1.055, 3.315, 1.245)

    # Take the drains to the tail and VDD spines
    box(cell, METALS[1], 1.0, -0.6, 1.3, 0.3)
    box(cell, VIAS[1], 1.055, -0.545, 1.245, -0.355)
    box(cell, METALS[1], 3.76, -0.6, 4.06, 0.3)
    box(cell, VIAS[1], 3.815, -0.545, 4.005, -0.355)
    return cell


# Combine the pair and a strip into a source cell
def make_source_cell(fingers, switch, name=None):
    cell = layout.create_cell(name or f"fine_cell{fingers}")
    place(cell, switch, 0, 0)
    place(cell, make_strip(fingers, 0.28), STRIP_X, 0)

    # Collect the mid node on a minimum Metal3 strap over the strip
    # Keep it off Metal1, away from the next row's VSS bus and clear of the gate lines, because
    # any charge that mid takes from tail at a code edge kicks the ring's phase. Metal4 and
    # Metal5 straps extract higher, as they couple more to the straps of the neighbouring rows.
    drains = [STRIP_X + 0.15 + FINGER_PITCH * k for k in range(1, fingers + 1, 2)]
    for x in [2.53] + drains:
        via(cell, x, MID_Y, 1, 3, pad=0.3)
        box(cell, METALS[2], x - 0.25, MID_Y - 0.15, x + 0.25, MID_Y + 0.15)
    box(cell, METALS[3], 2.53, MID_Y - 0.1, drains[-1], MID_Y + 0.1)
    return cell


# Draw the diode's tail switch, held on, at the drain spine
def make_diode_switch():
    cell = layout.create_cell("fine_diode_switch")
    place(cell, device("nmosHV", w="0.3u", l="1u", ng=1), 2.38, 0)

    # Tie the gate to the VDD spine
    box(cell, GATPOLY, 3.07, 0.45, 3.37, 0.8)
    box(cell, CONT, 3.14, 0.57, 3.3, 0.73)
    box(cell, METALS[1], 3.07, 0.5, 4.06, 0.8)
    box(cell, VIAS[1], 3.815, 0.555, 4.005, 0.745)

    # Take the drain to the drain spine
    box(cell, METALS[1], 3.76, -0.6, 4.06, 0.3)
    box(cell, METALS[1], 3.76, -0.6, 4.9, -0.3)
    box(cell, VIAS[1], 4.605, -0.545, 4.795, -0.355)
    return cell


# Draw a tap row
# The substrate tap is split around the thick-oxide column, and the inverter well gets
# its own tie, so that every inverter device is within 20 um of a tap.
def make_tap_row():
    cell = layout.create_cell("fine_tap_row")
    place(cell, device("ptap1", w="3.6u", l="0.5u"), -3.3, 0)
    place(cell, device("ptap1", w="40.1u", l="0.5u"), 4.7, 0)
    box(cell, METALS[1], -3.3, 0.05, 44.8, 0.45)
    for k in VSS_FINGERS:
        x = STRIP_X + 0.15 + FINGER_PITCH * k
        box(cell, METALS[1], x - 0.2, 0.05, x + 0.2, 0.45)
        box(cell, VIAS[1], x - 0.095, 0.155, x + 0.095, 0.345)
    box(cell, VIAS[1], -2.675, 0.155, -2.485, 0.345)
    place(cell, unlabelled("ntap1", w="1u", l="1u"), -5.2, 0)
    box(cell, VIAS[1], -4.945, 0.405, -4.755, 0.595)
    return cell


# Draw the unit cells
print("drawing the unit cells")
switch = make_switch()
msb_cell = make_source_cell(MSB_UNITS, switch)
diode_cell = make_source_cell(MSB_UNITS, make_diode_switch(), "fine_diode_cell")
tap_row = make_tap_row()

body = layout.create_cell("fine_body")
labels = []

# Spread the diode rows among the MSB rows and end with the LSB rows
sources = []
msb = 0
for position in range(MSB_LINES + DIODE_ROWS):
    if position % 5 == 2:
        sources.append(("diode", None))
    else:
        sources.append(("msb", msb))
        msb += 1
for bit in range(4):
    sources.append(("lsb", bit))

rows = ["tap"]
for index, source in enumerate(sources):
    rows.append(source)
    if (index + 1) % ROWS_PER_TAP == 0 or index == len(sources) - 1:
        rows.append("tap")

print(f"placing {len(rows)} rows")
for index, row in enumerate(rows):
    y = ROW_PITCH * index
    if row == "tap":
        place(body, tap_row, 0, y)
    elif row[0] == "diode":
        place(body, diode_cell, 0, y)
    elif row[0] == "msb":
        place(body, msb_cell, 0, y)
        labels.append((f"msb{row[1]}", 1, CODE_EDGE + 0.1, y + 0.65))
    else:
        fingers = 2 ** row[1]
        place(body, make_source_cell(fingers, switch), 0, y)
        labels.append((f"lsb{row[1]}", 1, CODE_EDGE + 0.1, y + 0.65))
array_top = ROW_PITCH * (len(rows) - 1) + 1.3

# Draw the spines
spines = [TAIL_SPINE, VDD_SPINE, DRAIN_SPINE]
for k in VSS_FINGERS:
    spines.append((STRIP_X + FINGER_PITCH * k, STRIP_X + FINGER_PITCH * k + 0.3))
for j in GATE_FINGERS:
    spines.append((STRIP_X + 1.22 + FINGER_PITCH * j, STRIP_X + 1.52 + FINGER_PITCH * j))
for left, right in spines + [INVERTER_VSS_SPINE]:
    box(body, METALS[2], left, 0, right, array_top)
box(body, METALS[2], INVERTER_VDD_SPINE[0], -1.15, INVERTER_VDD_SPINE[1], array_top)
box(body, METALS[2], VBN_SPINE[0], -8.9, VBN_SPINE[1], -6.0)

# Cover the switch pairs and hold the inverter pmos in one well
box(body, THICK_OXIDE, THICK_COLUMN[0], 0, THICK_COLUMN[1], array_top)
box(body, NWELL, INVERTER_WELL[0], -0.5, INVERTER_WELL[1], array_top)

# Extend the spines to the reference tracks
vss_right = spines[5]
gate_left = spines[6]
box(body, METALS[2], VDD_SPINE[0], -1.15, VDD_SPINE[1], 0)
box(body, METALS[2], DRAIN_SPINE[0], -1.75, DRAIN_SPINE[1], 0)
box(body, METALS[2], gate_left[0], -2.35, gate_left[1], 0)
box(body, METALS[2], vss_right[0], -38.35, vss_right[1], 0)

# Take tail up to the core edge over the middle tap row, clear of the mid straps
tap_rows = [ROW_PITCH * index for index, row in enumerate(rows) if row == "tap"]
tail_y = min(tap_rows, key=lambda y: abs(y - array_top / 2)) + MID_Y
box(body, METALS[3], TAIL_SPINE[0], tail_y - 0.25, 49.0, tail_y + 0.25)
box(body, VIAS[2], 1.055, tail_y - 0.095, 1.245, tail_y + 0.095)
labels.append(("tail", 3, 48.7, tail_y))

# Place the npn row
print("drawing the reference")
npn = device("npn13G2", Nx=1)
npn_y = -7.5
npn_x = {"xqref": 10.0, "xqrefdrop": 19.0, "xqdrop": 28.0, "xqgate": 37.0}
for x in npn_x.values():
    place(body, npn, x, npn_y)
base_y = (npn_y - 1.26, npn_y - 1.02)
collector_y = (npn_y + 1.01, npn_y + 1.25)

# Close the two npn diodes beside their emitters
for name in ("xqrefdrop", "xqdrop"):
    x = npn_x[name]
    box(body, METALS[1], x + 0.9, base_y[0], x + 1.5, base_y[1])
    box(body, METALS[1], x + 0.9, collector_y[0], x + 1.5, collector_y[1])
    box(body, METALS[1], x + 1.2, -13.2, x + 1.5, collector_y[1])

# Tie the reference base to vbn
x = npn_x["xqref"]
box(body, METALS[1], VBN_SPINE[0], base_y[0], x, base_y[1])
box(body, VIAS[1], 2.84, npn_y - 1.235, 3.03, npn_y - 1.045)

# Join the reference collector to the diode emitter
box(body, METALS[1], x + 0.9, collector_y[0], x + 2.5, collector_y[1])
box(body, METALS[1], x + 2.2, npn_y - 0.1, x + 2.5, collector_y[1])
via(body, x + 2.35, npn_y + 0.05, 1, 2, pad=0.3)
box(body, METALS[2], x + 2.2, npn_y - 0.1, npn_x["xqrefdrop"], npn_y + 0.2)

# Run the reference emitter to the resistor
box(body, METALS[3], x - 0.15, npn_y - 0.15, x + 0.15, -2.65)
box(body, VIAS[2], x - 0.095, npn_y - 0.095, x + 0.095, npn_y + 0.095)
box(body, METALS[3], x - 0.15, -2.95, 46.9, -2.65)

# Keep the reference resistor straight beside the array, because a bent one extracts longer
place(body, device("rppd", w="0.5u", l="73u"), 46.5, 2.0)
box(body, METALS[3], 46.6, -2.95, 46.9, 1.87)
via(body, 46.75, 1.72, 1, 3, pad=0.3)
box(body, METALS[2], 46.6, 1.57, 46.9, 2.07)

# Place the reference switch at the far end of the resistor
place(body, device("nmos", w="1u", l="0.13u", ng=1), 46.2, 76.5)
box(body, METALS[1], 46.27, 75.13, 46.98, 75.43)
box(body, METALS[1], 46.27, 75.13, 46.43, 76.5)
box(body, METALS[1], 46.78, 76.1, 47.4, 77.5)
via(body, 47.2, 76.25, 1, 2, pad=0.3)
box(body, METALS[2], vss_right[0], 76.1, 47.4, 76.4)
box(body, GATPOLY, 46.455, 77.68, 46.755, 77.98)
box(body, GATPOLY, 46.54, 77.5, 46.67, 77.7)
box(body, CONT, 46.525, 77.75, 46.685, 77.91)
box(body, METALS[1], 46.455, 77.68, 46.755, 77.98)
via(body, 46.605, 77.83, 1, 2, pad=0.3)

# Run its VDD track over the next tap row, clear of the mid straps
gate_y = min(y for y in tap_rows if y > 78.0) + MID_Y
box(body, METALS[2], 46.455, 77.68, 46.755, gate_y + 0.15)
box(body, VIAS[2], 46.51, gate_y - 0.095, 46.7, gate_y + 0.095)
box(body, METALS[3], VDD_SPINE[0], gate_y - 0.15, 46.755, gate_y + 0.15)
box(body, VIAS[2], 3.805, gate_y - 0.095, 3.995, gate_y + 0.095)

# Run VDD, diode_drain and fine_gate tracks from the spines
box(body, METALS[3], INVERTER_VDD_SPINE[0], -1.15, 36.5, -0.85)
box(body, VIAS[2], 3.805, -1.095, 3.995, -0.905)
box(body, VIAS[2], -4.945, -1.095, -4.755, -0.905)
box(body, METALS[3], DRAIN_SPINE[0], -1.75, 38.85, -1.45)
box(body, VIAS[2], 4.605, -1.695, 4.795, -1.505)
box(body, METALS[3], gate_left[0], -2.35, 37.85, -2.05)
box(body, VIAS[2], gate_left[0] + 0.055, -2.295, gate_left[0] + 0.245, -2.105)

# Tie the follower collector to VDD
x = npn_x["xqgate"]
box(body, METALS[2], 36.2, collector_y[0], 36.5, -0.85)
box(body, VIAS[1], 36.255, npn_y + 1.035, 36.445, npn_y + 1.225)
box(body, VIAS[2], 36.255, -1.095, 36.445, -0.905)

# Run the follower emitter to the track and the gate resistor
box(body, METALS[2], 37.55, -23.37, 37.85, -2.05)
box(body, VIAS[2], 37.605, -2.295, 37.795, -2.105)

# Tie the follower base and the level shift emitter to diode_drain
box(body, METALS[1], x + 0.9, base_y[0], 39.0, base_y[1])
box(body, VIAS[1], 38.605, npn_y - 1.235, 38.795, npn_y - 1.045)
box(body, METALS[2], 38.55, base_y[0], 38.85, -1.45)
box(body, VIAS[2], 38.605, -1.695, 38.795, -1.505)
x = npn_x["xqdrop"]
box(body, METALS[2], x + 0.6, npn_y, x + 0.9, -1.45)
box(body, VIAS[2], 28.655, -1.695, 28.845, -1.505)

# Place the mirror pmos in one well
mirror_y = -16.0
place(body, device("pmos", w="8u", l="2u", ng=4), 12.0, mirror_y)
place(body, device("pmos", w="6u", l="2u", ng=3), 27.3, mirror_y)

# Tie the well at both ends, so that every pmos finger is within 20 um of a tie
well_tie = device("ntap1", w="1u", l="1u")
place(body, well_tie, 10.2, mirror_y - 0.9)
place(body, well_tie, 40.2, mirror_y - 0.9)
box(body, NWELL, 9.7, -17.5, 41.7, -12.5)

# Tie sources to VCC and drains up to their buses
for origin, fingers in ((12.0, 4), (27.3, 3)):
    for k in range(fingers + 1):
        x = origin + 0.07 + 2.38 * k
        if k % 2 == 0:
            box(body, METALS[1], x, mirror_y - 0.9, x + 0.16, mirror_y)
        else:
            box(body, METALS[1], x, mirror_y + 2.0, x + 0.16, mirror_y + 3.1)
box(body, METALS[1], 10.2, mirror_y - 0.9, 41.2, mirror_y - 0.6)
labels.append(("VCC", 1, 10.7, mirror_y - 0.75))

# Join the mirror gates to ref_col
box(body, GATPOLY, 12.34, mirror_y + 2.18, 27.64 + 2.38 * 2 + 2.0, mirror_y + 2.5)
box(body, CONT, 13.26, mirror_y + 2.26, 13.42, mirror_y + 2.42)
box(body, METALS[1], 13.19, mirror_y + 2.19, 13.49, mirror_y + 3.1)
box(body, METALS[1], 13.19, mirror_y + 2.8, 20.5, mirror_y + 3.1)
box(body, METALS[1], 29.2, mirror_y + 2.8, 34.67, mirror_y + 3.1)

# Place the gate resistor
place(body, device("rppd", w="0.5u", l="6.5u"), 34.0, -30.0)
box(body, METALS[1], 34.02, -23.37, 37.85, -23.07)
box(body, VIAS[1], 37.605, -23.315, 37.795, -23.125)
box(body, METALS[2], 34.05, -30.43, vss_right[1], -30.13)
box(body, VIAS[1], 34.155, -30.375, 34.345, -30.185)

# Place the compensation capacitor and take its top plate to diode_drain
place(body, device("cmim", w="18u", l="18u"), 12.0, -38.6)
box(body, TOPMETAL1, 28.0, -30.5, 33.5, -28.5)
box(body, METALS[5], 31.5, -30.5, 33.5, -28.5)
box(body, TOPVIA1, 32.29, -29.71, 32.71, -29.29)
via(body, 32.5, -29.5, 2, 5)
box(body, METALS[2], 32.35, -29.5, 32.65, -1.45)
box(body, VIAS[2], 32.405, -1.695, 32.595, -1.505)

# Tie the bottom plate to VSS
box(body, METALS[5], 30.0, -39.2, 33.5, -37.2)
via(body, 32.5, -38.2, 2, 5)
box(body, METALS[2], 32.3, -38.35, vss_right[1], -38.05)

# Label the remaining ports
labels.append(("vbn", 2, 2.935, -8.0))
labels.append(("VDD", 2, 3.9, -0.5))
labels.append(("VSS", 2, vss_right[0] + 0.15, -20.0))

# Turn the body so that the codes face the logic and tail faces the core
top = layout.create_cell("dco_fine")
bounds = body.bbox()
turn = pya.Trans(1, False, bounds.top, -bounds.left)
top.insert(pya.CellInstArray(body.cell_index(), turn))
for text, level, x, y in labels:
    point = turn * pya.Point(um(x), um(y))
    top.shapes(layout.layer(*TEXTS[level])).insert(pya.Text(text, pya.Trans(point)))

# Write the GDS
output = sys.argv[1]
os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
layout.write(output)
size = top.bbox()
print(f"wrote {output}: {size.width() / 1000:.2f} x {size.height() / 1000:.2f} um, {len(labels)} labels")
