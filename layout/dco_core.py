#!/usr/bin/env python3
"""DCO ring core layout"""

import os
import sys

KLAYOUT_DIR = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path[:0] = [KLAYOUT_DIR + "/python", KLAYOUT_DIR + "/python/pycell4klayout-api/source/python"]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "Metal5": (67, 0), "TopMetal1": (126, 0),
    "Metal1.text": (8, 25), "Metal2.text": (10, 25), "Metal3.text": (30, 25),
}

# npn13G2 strip centres above the device origin
BASE_Y = -1.14
COLLECTOR_Y = 1.135
EMITTER_PITCH = 1.85

# Ring stage rows
STAGE_WIDTH = 24.0
ROW_PITCH = 7.6
RESISTOR_Y = 0.7
ROW_A = 11.0 + 3.33
ROW_B = ROW_A + ROW_PITCH
ROW_C = ROW_B + ROW_PITCH
ROW_D = ROW_C + ROW_PITCH + 1.1
ROW_E = ROW_D + ROW_PITCH
LOAD_Y = ROW_E + 3.78 + 1.1
VCC_RAIL = (LOAD_Y + 2.6, LOAD_Y + 3.2)
VSS_RAIL = (0.0, 0.6)
TAIL_BIAS_Y = ROW_A + BASE_Y
LOAD_GATE_Y = LOAD_Y - 0.33

# Stage taps (x inside the stage)
TAIL_BIAS_X = 2.8
SINK_P_X = 3.4
SINK_N_X = 4.0
SINK_COLLECTOR_X = 4.0
IN_P_X = 7.3
IN_N_X = 8.5
EMIT_X = 9.3
COL_P_X = 10.4
COL_N_X = 11.8
FOLLOWER_VCC_X = 13.4
OUT_P_X = 19.3
OUT_N_X = 20.5
OUT_DROP_X = 10.0
TAIL_DEG_X = 6.1

# Ring routes between rows C and D, ordered so that no route runs beside its own complement
TRACKS = [ROW_C + 2.0 + 1.0 * i for i in range(6)]

layout = pya.Layout()
layout.dbu = 0.001


def um(value):
    return int(round(value * 1000))


def layer(name):
    return layout.layer(*LAYERS[name])


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(name)).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def hline(cell, name, y, x1, x2, width=0.3):
    rect(cell, name, min(x1, x2) - 0.15, y - width / 2, max(x1, x2) + 0.15, y + width / 2)


def vline(cell, name, x, y1, y2, width=0.3):
    rect(cell, name, x - width / 2, min(y1, y2) - 0.15, x + width / 2, max(y1, y2) + 0.15)


def cut(cell, name, x, y):
    rect(cell, name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via1(cell, x, y):
    cut(cell, "Via1", x, y)
    rect(cell, "Metal1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    rect(cell, "Metal2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def via2(cell, x, y):
    cut(cell, "Via2", x, y)
    rect(cell, "Metal2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    rect(cell, "Metal3", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def tap(cell, x, y, upright=False):
    # Keep the middle pad thin, so it clears the npn emitter strip
    cut(cell, "Via1", x, y)
    cut(cell, "Via2", x, y)
    if upright:
        rect(cell, "Metal2", x - 0.125, y - 0.3, x + 0.125, y + 0.3)
    else:
        rect(cell, "Metal2", x - 0.3, y - 0.125, x + 0.3, y + 0.125)
    rect(cell, "Metal3", x - 0.15, y - 0.145, x + 0.15, y + 0.145)


def place(parent, child, x, y):
    parent.insert(pya.CellInstArray(child.cell_index(), pya.Trans(um(x), um(y))))


def label(cell, name, x, y, text):
    cell.shapes(layer(name + ".text")).insert(pya.Text(text, pya.Trans(pya.Point(um(x), um(y)))))


def pcell(name, **params):
    return layout.create_cell(name, "SG13_dev", params)


def npn_width(units):
    return 6.7 + EMITTER_PITCH * (units - 1)


# Devices
npn = {units: pcell("npn13G2", Nx=units) for units in (1, 2, 4, 6, 10)}
load_pmos = pcell("pmos", w="8u", l="0.13u", ng=4)
unit_resistor = pcell("rppd", w="1u", l="9u")
tail_resistor = pcell("rppd", w="4u", l="9u")
ptap = pcell("ptap1", w="1u", l="1u")
ntap = pcell("ntap1", w="1u", l="1u")


def gate_strap(cell, x, y, fingers, pitch, length, contacts):
    # Join the gates below the active area and contact them there
    first = x + 0.34
    last = x + 0.34 + (fingers - 1) * pitch + length
    rect(cell, "GatPoly", first, y - 0.48, last, y - 0.18)
    for contact_x in contacts:
        rect(cell, "Cont", contact_x - 0.08, y - 0.41, contact_x + 0.08, y - 0.25)
    rect(cell, "Metal1", min(contacts) - 0.13, y - 0.46, max(contacts) + 0.13, y - 0.20)


# Ring stage
print("drawing the ring stage")
stage = layout.create_cell("dco_stage")

# Place the stage devices
place(stage, npn[4], 3.35, ROW_A)
place(stage, npn[10], 3.35, ROW_B)
place(stage, npn[10], 3.35, ROW_C)
place(stage, npn[1], 3.35, ROW_D)
place(stage, npn[6], 7.2 + 3.35, ROW_D)
place(stage, npn[1], 3.35, ROW_E)
place(stage, npn[6], 7.2 + 3.35, ROW_E)
SINK_P_RESISTOR, SINK_N_RESISTOR, TAIL_RESISTOR = 2.9, 4.8, 6.8
place(stage, unit_resistor, SINK_P_RESISTOR, RESISTOR_Y)
place(stage, unit_resistor, SINK_N_RESISTOR, RESISTOR_Y)
place(stage, tail_resistor, TAIL_RESISTOR, RESISTOR_Y)
place(stage, ptap, 12.5, -0.2)
LOAD_P_X, LOAD_N_X = 8.0, 12.5
place(stage, load_pmos, LOAD_P_X, LOAD_Y)
place(stage, load_pmos, LOAD_N_X, LOAD_Y)
place(stage, ntap, 16.0, LOAD_Y + 0.5)

# Draw the rails and buses that run through every stage
rect(stage, "Metal1", 0, VSS_RAIL[0], STAGE_WIDTH, VSS_RAIL[1])
rect(stage, "Metal1", 0, VCC_RAIL[0], STAGE_WIDTH, VCC_RAIL[1])
rect(stage, "Metal2", 0, TAIL_BIAS_Y - 0.1, STAGE_WIDTH, TAIL_BIAS_Y + 0.1)
rect(stage, "Metal2", 0, LOAD_GATE_Y - 0.13, STAGE_WIDTH, LOAD_GATE_Y + 0.13)

# Connect the tail and its degeneration
RESISTOR_TOP = RESISTOR_Y + 9.28


def drop_to_resistor(x, row, resistor_x):
    """Take an emitter at x down to its resistor head on Metal3, then across on Metal2."""
    via2(stage, x, row)
    vline(stage, "Metal3", x, RESISTOR_TOP, row)
    via2(stage, x, RESISTOR_TOP)
    hline(stage, "Metal2", RESISTOR_TOP, x, resistor_x + 0.5)
    via1(stage, resistor_x + 0.5, RESISTOR_TOP)


tap(stage, EMIT_X, ROW_A + COLLECTOR_Y)
drop_to_resistor(TAIL_DEG_X, ROW_A, TAIL_RESISTOR)

# Tie every tail_bias base to the bus
via1(stage, TAIL_BIAS_X, TAIL_BIAS_Y)
via2(stage, TAIL_BIAS_X, TAIL_BIAS_Y)
vline(stage, "Metal3", TAIL_BIAS_X, TAIL_BIAS_Y, ROW_E + BASE_Y)
tap(stage, TAIL_BIAS_X, ROW_D + BASE_Y)
tap(stage, TAIL_BIAS_X, ROW_E + BASE_Y)

# Connect the follower sinks to their resistors
via2(stage, SINK_P_X, ROW_E)
vline(stage, "Metal3", SINK_P_X, RESISTOR_TOP, ROW_E)
tap(stage, SINK_P_X, RESISTOR_TOP, upright=True)
drop_to_resistor(SINK_N_X, ROW_D, SINK_N_RESISTOR)

# Join the pair emitters to the tail
via2(stage, EMIT_X, ROW_B)
via2(stage, EMIT_X, ROW_C)
vline(stage, "Metal3", EMIT_X, ROW_A + COLLECTOR_Y, ROW_C)

# Tap the pair bases for the ring inputs
tap(stage, IN_P_X, ROW_C + BASE_Y)
tap(stage, IN_N_X, ROW_B + BASE_Y)

# Join each output to its sink collector
for row, out_x in ((ROW_E, OUT_P_X), (ROW_D, OUT_N_X)):
    via1(stage, SINK_COLLECTOR_X, row + COLLECTOR_Y)
    rect(stage, "Metal2", SINK_COLLECTOR_X - 0.145, row + COLLECTOR_Y - 0.125, OUT_DROP_X + 0.15, row + COLLECTOR_Y + 0.125)
    rect(stage, "Metal2", OUT_DROP_X - 0.15, row + 0.5, OUT_DROP_X + 0.15, row + COLLECTOR_Y + 0.125)
    via2(stage, out_x, row)

# Run the collector nets from the loads to the followers and the pair
LOAD_DRAIN_Y = LOAD_Y + 1.0
vline(stage, "Metal3", COL_P_X, ROW_C + COLLECTOR_Y, LOAD_DRAIN_Y)
tap(stage, COL_P_X, ROW_C + COLLECTOR_Y)
tap(stage, COL_P_X, ROW_E + BASE_Y)
vline(stage, "Metal3", COL_N_X, ROW_B + COLLECTOR_Y, LOAD_DRAIN_Y)
tap(stage, COL_N_X, ROW_B + COLLECTOR_Y)
tap(stage, COL_N_X, ROW_D + BASE_Y)

# Feed the follower collectors from the VCC rail
RAIL_MID = (VCC_RAIL[0] + VCC_RAIL[1]) / 2
vline(stage, "Metal3", FOLLOWER_VCC_X, ROW_D + COLLECTOR_Y, RAIL_MID)
tap(stage, FOLLOWER_VCC_X, ROW_D + COLLECTOR_Y)
tap(stage, FOLLOWER_VCC_X, ROW_E + COLLECTOR_Y)
tap(stage, FOLLOWER_VCC_X, RAIL_MID)

# Wire the loads
for load_x, column_x in ((LOAD_P_X, COL_P_X), (LOAD_N_X, COL_N_X)):
    # Sources up to the VCC rail
    for finger in (0, 2, 4):
        finger_x = load_x + 0.07 + 0.51 * finger
        rect(stage, "Metal1", finger_x, LOAD_Y + 1.9, finger_x + 0.16, VCC_RAIL[0] + 0.1)

    # Drains to the collector column
    for finger in (1, 3):
        centre = load_x + 0.15 + 0.51 * finger
        rect(stage, "Metal1", centre - 0.13, LOAD_DRAIN_Y - 0.3, centre + 0.13, LOAD_DRAIN_Y + 0.3)
        cut(stage, "Via1", centre, LOAD_DRAIN_Y)
    hline(stage, "Metal2", LOAD_DRAIN_Y, min(load_x + 0.66, column_x), max(load_x + 1.68, column_x))
    via2(stage, column_x, LOAD_DRAIN_Y)

    # Gates to the load_gate bus
    contacts = [load_x + 0.6, load_x + 1.17, load_x + 1.74]
    gate_strap(stage, load_x, LOAD_Y, 4, 0.51, 0.13, contacts)
    cut(stage, "Via1", load_x + 1.17, LOAD_GATE_Y)

# Tie the well to VCC
rect(stage, "Metal1", 16.08, LOAD_Y + 1.3, 16.92, VCC_RAIL[0] + 0.1)
rect(stage, "NWell", LOAD_P_X - 0.31, LOAD_Y - 0.31, 17.24, LOAD_Y + 2.31)

# Core
print("placing the ring and the output followers")
core = layout.create_cell("dco_core")

# Place the stages right to left, so every ring route spans one and a half stages
STAGE_X = {3: 0.0, 2: STAGE_WIDTH, 1: 2 * STAGE_WIDTH}
for number, stage_x in STAGE_X.items():
    place(core, stage, stage_x, 0)

# Route each output to the next stage's inputs
NEXT = {1: 2, 2: 3, 3: 1}
for number, (track_p, track_n) in zip((1, 2, 3), ((TRACKS[0], TRACKS[3]), (TRACKS[4], TRACKS[1]), (TRACKS[2], TRACKS[5]))):
    source_x = STAGE_X[number]
    target_x = STAGE_X[NEXT[number]]
    for out_x, out_y, in_x, in_y, track in (
            (OUT_P_X, ROW_E, IN_P_X, ROW_C + BASE_Y, track_p),
            (OUT_N_X, ROW_D, IN_N_X, ROW_B + BASE_Y, track_n)):
        vline(core, "Metal3", source_x + out_x, track, out_y)
        via2(core, source_x + out_x, track)
        hline(core, "Metal2", track, source_x + out_x, target_x + in_x)
        via2(core, target_x + in_x, track)
        vline(core, "Metal3", target_x + in_x, in_y, track)

# Output followers beside stage 3
OUTPUT_LEFT = -18.25
OUTPUT_ORIGIN = -0.65 - npn_width(6) + 3.35
SINK_P_ORIGIN = OUTPUT_LEFT + 3.35
SINK_N_ORIGIN = OUTPUT_LEFT + 9.05 + 3.35
place(core, npn[6], OUTPUT_ORIGIN, ROW_C)
place(core, npn[6], OUTPUT_ORIGIN, ROW_B)
place(core, npn[2], SINK_P_ORIGIN, ROW_A)
place(core, npn[2], SINK_N_ORIGIN, ROW_A)
output_resistor = pcell("rppd", w="2u", l="9u")
CKV_P_X = SINK_P_ORIGIN + 1.3
CKV_N_X = SINK_N_ORIGIN - 0.2
OUTPUT_SINK_P_X = SINK_P_ORIGIN + 2.3
OUTPUT_SINK_N_X = SINK_N_ORIGIN + 1.3
place(core, output_resistor, OUTPUT_SINK_P_X - 0.7, RESISTOR_Y)
place(core, output_resistor, OUTPUT_SINK_N_X - 0.7, RESISTOR_Y)
place(core, ptap, OUTPUT_LEFT + 0.3 + 8.0, -0.2)

# Extend the rails and buses over the output column
rect(core, "Metal1", OUTPUT_LEFT, VSS_RAIL[0], 0, VSS_RAIL[1])
rect(core, "Metal1", OUTPUT_LEFT, VCC_RAIL[0], 0, VCC_RAIL[1])
rect(core, "Metal2", OUTPUT_LEFT, TAIL_BIAS_Y - 0.1, 0, TAIL_BIAS_Y + 0.1)
via1(core, SINK_P_ORIGIN + 1.0, TAIL_BIAS_Y)
via1(core, SINK_N_ORIGIN + 1.0, TAIL_BIAS_Y)

# Take the stage 3 collectors to the follower bases
COL3_P_Y = ROW_B + 4.2
COL3_N_Y = ROW_B + 2.0
BASE_P_X = OUTPUT_ORIGIN + 9.6
BASE_N_X = OUTPUT_ORIGIN + 9.0
vline(core, "Metal3", COL_P_X, COL3_P_Y, ROW_C + COLLECTOR_Y)
via2(core, COL_P_X, COL3_P_Y)
via2(core, COL_N_X, COL3_N_Y)
hline(core, "Metal2", COL3_P_Y, BASE_P_X, COL_P_X)
hline(core, "Metal2", COL3_N_Y, BASE_N_X, COL_N_X)
via2(core, BASE_P_X, COL3_P_Y)
via2(core, BASE_N_X, COL3_N_Y)
vline(core, "Metal3", BASE_P_X, COL3_P_Y, ROW_C + BASE_Y)
vline(core, "Metal3", BASE_N_X, COL3_N_Y, ROW_B + BASE_Y)
tap(core, BASE_P_X, ROW_C + BASE_Y)
tap(core, BASE_N_X, ROW_B + BASE_Y)

# Feed the follower collectors from the VCC rail
OUTPUT_VCC_X = OUTPUT_ORIGIN + 0.5
vline(core, "Metal3", OUTPUT_VCC_X, ROW_B + COLLECTOR_Y, RAIL_MID)
tap(core, OUTPUT_VCC_X, RAIL_MID)
tap(core, OUTPUT_VCC_X, ROW_C + COLLECTOR_Y)
tap(core, OUTPUT_VCC_X, ROW_B + COLLECTOR_Y)

# Run ckv_p and ckv_n down to the bottom edge through their sinks
for ckv_x, row in ((CKV_P_X, ROW_C), (CKV_N_X, ROW_B)):
    via2(core, ckv_x, row)
    vline(core, "Metal3", ckv_x, 0.3, row)
    tap(core, ckv_x, ROW_A + COLLECTOR_Y)
label(core, "Metal3", CKV_P_X, 0.3, "ckv_p")
label(core, "Metal3", CKV_N_X, 0.3, "ckv_n")

# Tie the sink emitters to their resistors
for sink_x in (OUTPUT_SINK_P_X, OUTPUT_SINK_N_X):
    via2(core, sink_x, ROW_A)
    vline(core, "Metal3", sink_x, RESISTOR_TOP, ROW_A)
    tap(core, sink_x, RESISTOR_TOP)


# Bias block above the ring
print("drawing the bias block")
TOP = VCC_RAIL[1]
PMOS_Y = TOP + 1.3
SHIFT_Y = TOP + 0.7 + 3.33
TRACKS_A = [PMOS_Y + 6.4 + 0.6 * i for i in range(3)]
NPN_Y = PMOS_Y + 10.4
TRACKS_B = [NPN_Y + 1.8 + 0.6 * i for i in range(8)]
RESISTOR_ROW = NPN_Y + 7.0
RESISTOR_PAD = RESISTOR_ROW - 0.28
TAIL_BIAS_DROP, VCC_DROP, LOAD_GATE_DROP, VSS_DROP, TAIL_DROP = 72.6, 70.5, 73.2, 73.8, -19.0

# Channel tracks for every bias net
TRACK = {
    "mirror_gate": TRACKS_A[0], "helper_base": TRACKS_A[1], "replica": TRACKS_A[2],
    "tail_bias": TRACKS_B[0], "VCC": TRACKS_B[1], "VSS": TRACKS_B[2],
    "unit_deg": TRACKS_B[3], "replica_emit": TRACKS_B[3], "swing_ref": TRACKS_B[3],
    "helper_col": TRACKS_B[4], "replica_deg": TRACKS_B[4], "replica_shift": TRACKS_B[4],
    "amp_load": TRACKS_B[4], "ref_shift": TRACKS_B[4],
    "shift_deg_r": TRACKS_B[5], "shift_deg_t": TRACKS_B[5],
    "amp_tail": TRACKS_B[6], "ref_diode": TRACKS_B[6],
    "load_gate": TRACKS_B[7],
}
pins = {net: [] for net in TRACK}


def pin(net, x, y, kind):
    """Drop a Metal3 line from a pin to its net's track."""
    if kind == "metal1":
        tap(core, x, y)
    elif kind == "metal2":
        via2(core, x, y)
    vline(core, "Metal3", x, y, TRACK[net])
    via2(core, x, TRACK[net])
    pins[net].append(x)


# Place the npn row: (Nx, left edge, base, emitter, collector)
NPN_ROW = [
    (1, -18.25, "tail_bias", "unit_deg", "helper_base"),  # xqunit
    (1, -11.05, "helper_base", "tail_bias", "helper_col"),  # xqhelp
    (2, -3.85, "helper_base", "replica_emit", "replica"),  # xqrep
    (1, 5.2, "tail_bias", "replica_deg", "replica_emit"),  # xqtrep
    (1, 12.4, "replica", "replica_shift", "VCC"),  # xqlr
    (1, 19.6, "tail_bias", "shift_deg_r", "replica_shift"),  # xqlsr
    (1, 26.8, "replica_shift", "amp_tail", "amp_load"),  # xqamp1
    (1, 34.0, "VCC", "amp_load", "VCC"),  # xqampdiode
    (1, 41.2, "ref_shift", "amp_tail", "load_gate"),  # xqamp2
    (1, 48.4, "tail_bias", "shift_deg_t", "ref_shift"),  # xqlst
    (1, 55.6, "swing_ref", "ref_shift", "VCC"),  # xqlt
    (1, 62.8, "VCC", "ref_diode", "VCC"),  # xqdiode
]
for units, left, base, emitter, collector in NPN_ROW:
    origin = left + 3.35
    place(core, npn[units], origin, NPN_Y)
    middle = origin + 0.9 if units == 2 else origin
    pin(base, origin - 0.6, NPN_Y + BASE_Y, "metal1")
    pin(emitter, middle, NPN_Y, "metal2")
    pin(collector, middle + 0.6 + (0.3 if units == 2 else 0), NPN_Y + COLLECTOR_Y, "metal1")

# Place the resistor row: (width, segments, segment length, left edge, first net, second net)
# The PCell's l is the length of one segment, so the segments of each resistor add up to its
# schematic length. An even count puts both ends at the bottom, next to the channel.
RESISTOR_ROW_LIST = [
    (0.5, 2, 15.0, -16.0, "VCC", "helper_col"),  # xrhelp
    (0.5, 8, 25.0, -12.5, "tail_bias", "VSS"),  # xrbleed
    (1.0, 4, 22.5, 5.0, "shift_deg_r", "VSS"),  # xrlsr
    (0.5, 2, 21.0, 12.9, "amp_tail", "VSS"),  # xramp
    (0.5, 4, 18.75, 17.0, "VCC", "load_gate"),  # xrload
    (1.0, 4, 22.5, 25.0, "shift_deg_t", "VSS"),  # xrlst
    (0.5, 4, 18.5, 33.0, "VCC", "swing_ref"),  # xrtop
    (0.5, 4, 15.25, 40.5, "swing_ref", "ref_diode"),  # xrbottom
    (0.5, 8, 20.0, 48.0, "ref_diode", "VSS"),  # xrdiode
]
for width, segments, length, left, first, second in RESISTOR_ROW_LIST:
    resistor = pcell("rppd", w=f"{width}u", l=f"{length}u", NumberOfSegments=segments)
    place(core, resistor, left, RESISTOR_ROW)
    pin(first, left + width / 2, RESISTOR_PAD, "metal1")
    pin(second, left + 2.0 * (segments - 1) + width / 2, RESISTOR_PAD, "metal1")

# Unit resistors stay straight, like the ones in the ring
for left, net in ((-18.0, "unit_deg"), (3.0, "replica_deg")):
    place(core, unit_resistor, left, RESISTOR_ROW)
    pin(net, left + 0.8, RESISTOR_PAD, "metal1")
    pin("VSS", left + 0.2, RESISTOR_ROW + 9.28, "metal1")

# Place the capacitors over the resistors: (side, left edge, plate via x, top via x, top net, plate net)
top_stack = layout.create_cell("via_stack", "SG13_dev", {"b_layer": "Metal3", "t_layer": "TopMetal1"})
plate_stack = layout.create_cell("via_stack", "SG13_dev", {"b_layer": "Metal3", "t_layer": "Metal5"})
CAPACITORS = [
    (10.0, -11.0, -12.9, -6.0, "tail_bias", "VSS"),  # xcbias
    (7.0, 17.0, 26.5, 20.5, "load_gate", "VCC"),  # xcgate
    (5.0, 34.0, 32.2, 36.5, "swing_ref", "VCC"),  # xcref
]
for side, left, plate_x, top_x, top_net, plate_net in CAPACITORS:
    bottom = RESISTOR_ROW + 8.0
    capacitor = pcell("cmim", w=f"{side}u", l=f"{side}u")
    place(core, capacitor, left, bottom)
    plate = capacitor.dbbox_per_layer(layer("TopMetal1"))

    # Reach the bottom plate beside the MIM
    if plate_x < left:
        rect(core, "Metal5", plate_x - 0.7, bottom, left - 0.6, bottom + 2.0)
    else:
        rect(core, "Metal5", left + side + 0.6, bottom, plate_x + 0.7, bottom + 2.0)
    place(core, plate_stack, plate_x, bottom + 1.0)
    vline(core, "Metal3", plate_x, bottom + 1.0, TRACK[plate_net])
    via2(core, plate_x, TRACK[plate_net])
    pins[plate_net].append(plate_x)

    # Reach the top plate above the MIM
    rect(core, "TopMetal1", left + plate.left, bottom + plate.top - 1.0, left + plate.right, bottom + side + 2.8)
    place(core, top_stack, top_x, bottom + side + 1.9)
    vline(core, "Metal3", top_x, bottom + side + 1.9, TRACK[top_net])
    via2(core, top_x, TRACK[top_net])
    pins[top_net].append(top_x)

# Sense mirror and the replica load
SENSE_X, COPY_X, REPLICA_X = -8.0, 10.8, 24.0
sense_pmos = pcell("pmos", w="60u", l="1u", ng=12)
copy_pmos = pcell("pmos", w="20u", l="1u", ng=4)
replica_pmos = pcell("pmos", w="2u", l="0.13u", ng=1)
place(core, sense_pmos, SENSE_X, PMOS_Y)
place(core, copy_pmos, COPY_X, PMOS_Y)
place(core, replica_pmos, REPLICA_X, PMOS_Y)
place(core, ntap, 9.3, PMOS_Y + 1.0)
rect(core, "NWell", SENSE_X - 0.31, PMOS_Y - 0.31, REPLICA_X + 1.2, PMOS_Y + 5.31)
rect(core, "Metal1", 9.38, TOP - 0.1, 10.22, PMOS_Y + 1.5)


def mirror_pmos(x, fingers, drain_net, drain_x, gate_x):
    # Sources down to the VCC rail
    for finger in range(0, fingers + 1, 2):
        finger_x = x + 0.07 + 1.38 * finger
        rect(core, "Metal1", finger_x, TOP - 0.1, finger_x + 0.16, PMOS_Y + 0.1)

    # Drains on a Metal2 strap
    centres = [x + 0.15 + 1.38 * finger for finger in range(1, fingers, 2)]
    for centre in centres:
        rect(core, "Metal1", centre - 0.13, PMOS_Y + 2.2, centre + 0.13, PMOS_Y + 2.8)
        cut(core, "Via1", centre, PMOS_Y + 2.5)
    hline(core, "Metal2", PMOS_Y + 2.5, centres[0], centres[-1])
    via2(core, drain_x, PMOS_Y + 2.5)

    # Gates joined above the active area
    top = PMOS_Y + 5.0
    rect(core, "GatPoly", x + 0.34, top + 0.18, x + 0.34 + 1.38 * (fingers - 1) + 1.0, top + 0.48)
    contacts = [x + 0.84 + 1.38 * finger for finger in range(fingers)]
    for contact_x in contacts:
        rect(core, "Cont", contact_x - 0.08, top + 0.25, contact_x + 0.08, top + 0.41)
    rect(core, "Metal1", contacts[0] - 0.13, top + 0.2, contacts[-1] + 0.13, top + 0.46)
    tap(core, gate_x, top + 0.33)
    pin(drain_net, drain_x, PMOS_Y + 2.5, "none")
    if gate_x != drain_x:
        pin("mirror_gate", gate_x, top + 0.33, "none")


mirror_pmos(SENSE_X, 12, "mirror_gate", -2.0, -2.0)
mirror_pmos(COPY_X, 4, "helper_base", 13.7, 12.3)

# Replica load: source to the rail, drain to replica, gate to load_gate
rect(core, "Metal1", REPLICA_X + 0.07, TOP - 0.1, REPLICA_X + 0.23, PMOS_Y + 0.1)
rect(core, "Metal1", REPLICA_X + 0.53, PMOS_Y + 0.7, REPLICA_X + 0.79, PMOS_Y + 1.3)
cut(core, "Via1", REPLICA_X + 0.66, PMOS_Y + 1.0)
hline(core, "Metal2", PMOS_Y + 1.0, REPLICA_X + 0.66, REPLICA_X + 1.0)
pin("replica", REPLICA_X + 1.0, PMOS_Y + 1.0, "metal2")
rect(core, "GatPoly", REPLICA_X + 0.2, PMOS_Y + 2.18, REPLICA_X + 0.6, PMOS_Y + 2.48)
rect(core, "Cont", REPLICA_X + 0.32, PMOS_Y + 2.25, REPLICA_X + 0.48, PMOS_Y + 2.41)
rect(core, "Metal1", REPLICA_X + 0.25, PMOS_Y + 2.2, REPLICA_X + 0.55, PMOS_Y + 2.7)
pin("load_gate", REPLICA_X + 0.4, PMOS_Y + 2.45, "metal1")

# Array current sense: diode npn under the pmos diode
SHIFT_ORIGIN = -18.25 + 3.35
place(core, npn[2], SHIFT_ORIGIN, SHIFT_Y)
pin("mirror_gate", SHIFT_ORIGIN + 0.9, SHIFT_Y + BASE_Y, "metal1")
pin("mirror_gate", SHIFT_ORIGIN + 1.5, SHIFT_Y + COLLECTOR_Y, "metal1")

# Take tail down the left edge to the bottom
rect(core, "Metal2", TAIL_DROP - 0.15, SHIFT_Y - 0.3, SHIFT_ORIGIN - 0.5, SHIFT_Y + 0.3)
via2(core, TAIL_DROP, SHIFT_Y)
vline(core, "Metal3", TAIL_DROP, 0.3, SHIFT_Y)
label(core, "Metal3", TAIL_DROP, 0.3, "tail")

# Drop the shared nets to the ring rails and buses
pins["tail_bias"].append(TAIL_BIAS_DROP)
vline(core, "Metal3", TAIL_BIAS_DROP, TAIL_BIAS_Y, TRACK["tail_bias"])
via2(core, TAIL_BIAS_DROP, TRACK["tail_bias"])
via2(core, TAIL_BIAS_DROP, TAIL_BIAS_Y)
rect(core, "Metal2", 3 * STAGE_WIDTH, TAIL_BIAS_Y - 0.1, TAIL_BIAS_DROP + 0.15, TAIL_BIAS_Y + 0.1)

pins["load_gate"].append(LOAD_GATE_DROP)
vline(core, "Metal3", LOAD_GATE_DROP, LOAD_GATE_Y, TRACK["load_gate"])
via2(core, LOAD_GATE_DROP, TRACK["load_gate"])
via2(core, LOAD_GATE_DROP, LOAD_GATE_Y)
rect(core, "Metal2", 3 * STAGE_WIDTH, LOAD_GATE_Y - 0.13, LOAD_GATE_DROP + 0.15, LOAD_GATE_Y + 0.13)

pins["VSS"].append(VSS_DROP)
vline(core, "Metal3", VSS_DROP, 0.3, TRACK["VSS"])
via2(core, VSS_DROP, TRACK["VSS"])
tap(core, VSS_DROP, 0.3)
rect(core, "Metal1", 3 * STAGE_WIDTH, VSS_RAIL[0], VSS_DROP + 0.3, VSS_RAIL[1])

pins["VCC"].append(VCC_DROP)
vline(core, "Metal3", VCC_DROP, RAIL_MID, TRACK["VCC"])
via2(core, VCC_DROP, TRACK["VCC"])
tap(core, VCC_DROP, RAIL_MID)

# Draw each net's track across its pins
for net, xs in pins.items():
    hline(core, "Metal2", TRACK[net], min(xs), max(xs))

# Label the supplies
label(core, "Metal1", -17.0, RAIL_MID, "VCC")
label(core, "Metal1", -17.0, 0.3, "VSS")

# Move the origin to the lower left corner
outline = core.dbbox()
core.transform(pya.DTrans(-outline.left, -outline.bottom))

# Write the layout
output_path = sys.argv[1]
os.makedirs(os.path.dirname(os.path.abspath(output_path)), exist_ok=True)
layout.write(output_path)
print(f"wrote {output_path}")
