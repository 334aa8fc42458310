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
# Row A holds the tail and both follower sinks, rows B and C the pair, row K the cascodes,
# and rows D and E the three followers of each side.
STAGE_WIDTH = 27.2
ROW_PITCH = 7.6
RESISTOR_Y = 0.7
ROW_A = 11.0 + 3.33
ROW_B = ROW_A + ROW_PITCH
ROW_C = ROW_B + ROW_PITCH
ROW_K = ROW_C + ROW_PITCH
ROW_D = ROW_K + ROW_PITCH + 1.1
ROW_E = ROW_D + ROW_PITCH
LOAD_Y = ROW_E + 3.78 + 1.1
VCC_RAIL = (LOAD_Y + 2.6, LOAD_Y + 3.2)
VSS_RAIL = (0.0, 0.6)
TAIL_BIAS_Y = ROW_A + BASE_Y
CASC_BASE_Y = ROW_K + BASE_Y
LOAD_GATE_Y = LOAD_Y - 0.33

# Device origins inside the stage
TAIL_ORIGIN = 3.35
SINK_P_ORIGIN = 16.1
SINK_N_ORIGIN = 23.3
CASC_N_ORIGIN = 3.35
CASC_P_ORIGIN = 16.1
FOLLOWER_ORIGINS = (3.35, 12.4, 21.45)

# Stage taps (x inside the stage)
PAIR_N_X = 4.0
COL_N_X = 5.0
TAIL_DEG_X = 6.1
IN_P_X = 7.3
IN_N_X = 8.5
EMIT_X = 9.3
FOLLOWER_VCC_X = 13.0
OUT_P_X = 14.0
COL_P_X = 16.0
SINKC_P_X = 16.0
SINK_P_EMIT_X = 16.8
PAIR_P_X = 18.0
OUT_N_X = 20.8
SINKC_N_X = 22.8
SINK_N_EMIT_X = 23.6

# Stage resistors: left edges, and the centres of the folded collector resistors
TAIL_RESISTOR = 4.1
SINK_P_RESISTOR = 17.5
SINK_N_RESISTOR = 24.4
FOLD_P_X = 16.5
FOLD_N_X = 23.3
FOLD_Y = 9.7

# Ring routes between rows K and D, ordered so that no route runs beside its own complement
TRACKS = [ROW_K + 2.0 + 1.0 * i for i in range(6)]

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


# Devices
npn = {units: pcell("npn13G2", Nx=units) for units in (1, 2, 4, 10)}
load_pmos = pcell("pmos", w="8u", l="0.13u", ng=4)
unit_resistor = pcell("rppd", w="1u", l="9u")
tail_resistor = pcell("rppd", w="4u", l="9u")
output_resistor = pcell("rppd", w="2u", l="9u")
fold_resistor = pcell("rppd", w="1u", l="7.5u", NumberOfSegments=2)
output_collector_resistor = pcell("rppd", w="2u", l="15u")
ptap = pcell("ptap1", w="1u", l="1u")
ntap = pcell("ntap1", w="1u", l="1u")


def place_turned(parent, child, x, y):
    """Place a cell turned by 180 degrees, so a folded resistor has both ends on top."""
    parent.insert(pya.CellInstArray(child.cell_index(), pya.Trans(2, False, um(x), um(y))))


def gate_strap(cell, x, y, fingers, pitch, length, contacts):
    # Join the gates below the active area and contact them there
    first = x + 0.34
    last = x + 0.34 + (fingers - 1) * pitch + length
    rect(cell, "GatPoly", first, y - 0.48, last, y - 0.18)
    for contact_x in contacts:
        rect(cell, "Cont", contact_x - 0.08, y - 0.41, contact_x + 0.08, y - 0.25)
    rect(cell, "Metal1", min(contacts) - 0.13, y - 0.46, max(contacts) + 0.13, y - 0.20)


def follower_row(cell, origins, row):
    """Place Nx=2 followers in a row and join their bases, collectors and emitters."""
    for origin in origins:
        place(cell, npn[2], origin, row)
    left, right = origins[0], origins[-1] + EMITTER_PITCH
    rect(cell, "Metal1", left - 0.975, row - 1.26, right + 0.975, row - 1.02)
    rect(cell, "Metal1", left - 0.925, row + 1.02, right + 0.925, row + 1.46)
    rect(cell, "Metal2", left - 0.925, row - 0.3, right + 0.925, row + 0.3)


# Ring stage
print("drawing the ring stage")
stage = layout.create_cell("dco_stage")

# Place the stage devices
place(stage, npn[4], TAIL_ORIGIN, ROW_A)
place(stage, npn[1], SINK_P_ORIGIN, ROW_A)
place(stage, npn[1], SINK_N_ORIGIN, ROW_A)
place(stage, npn[10], 3.35, ROW_B)
place(stage, npn[10], 3.35, ROW_C)
place(stage, npn[4], CASC_N_ORIGIN, ROW_K)
place(stage, npn[4], CASC_P_ORIGIN, ROW_K)
follower_row(stage, FOLLOWER_ORIGINS, ROW_D)
follower_row(stage, FOLLOWER_ORIGINS, ROW_E)
place(stage, tail_resistor, TAIL_RESISTOR, RESISTOR_Y)
place(stage, unit_resistor, SINK_P_RESISTOR, RESISTOR_Y)
place(stage, unit_resistor, SINK_N_RESISTOR, RESISTOR_Y)
place_turned(stage, fold_resistor, FOLD_P_X, FOLD_Y)
place_turned(stage, fold_resistor, FOLD_N_X, FOLD_Y)
place(stage, ptap, 10.5, -0.2)
LOAD_N_X, LOAD_P_X = 8.0, 12.5
place(stage, load_pmos, LOAD_N_X, LOAD_Y)
place(stage, load_pmos, LOAD_P_X, LOAD_Y)
place(stage, ntap, 16.0, LOAD_Y + 0.5)

# Draw the rails and buses that run through every stage
# tail_bias and casc_base run on Metal1 along the base strips of rows A and K.
rect(stage, "Metal1", 0, VSS_RAIL[0], STAGE_WIDTH, VSS_RAIL[1])
rect(stage, "Metal1", 0, VCC_RAIL[0], STAGE_WIDTH, VCC_RAIL[1])
rect(stage, "Metal1", 0, TAIL_BIAS_Y - 0.12, STAGE_WIDTH, TAIL_BIAS_Y + 0.12)
rect(stage, "Metal2", 0, TAIL_BIAS_Y - 0.1, STAGE_WIDTH, TAIL_BIAS_Y + 0.1)
via1(stage, 1.0, TAIL_BIAS_Y)
rect(stage, "Metal1", 0, CASC_BASE_Y - 0.12, STAGE_WIDTH, CASC_BASE_Y + 0.12)
rect(stage, "Metal2", 0, LOAD_GATE_Y - 0.13, STAGE_WIDTH, LOAD_GATE_Y + 0.13)

# Connect the tail and the sinks to their degeneration
RESISTOR_TOP = RESISTOR_Y + 9.28


def drop_to_resistor(x, row, resistor_x):
    """Take an emitter at x down to its resistor head on Metal3, then across on Metal2."""
    via2(stage, x, row)
    vline(stage, "Metal3", x, RESISTOR_TOP, row)
    via2(stage, x, RESISTOR_TOP)
    hline(stage, "Metal2", RESISTOR_TOP, x, resistor_x + 0.5)
    via1(stage, resistor_x + 0.5, RESISTOR_TOP)


via2(stage, TAIL_DEG_X, ROW_A)
vline(stage, "Metal3", TAIL_DEG_X, RESISTOR_TOP, ROW_A)
tap(stage, TAIL_DEG_X, RESISTOR_TOP, upright=True)
drop_to_resistor(SINK_P_EMIT_X, ROW_A, SINK_P_RESISTOR)
drop_to_resistor(SINK_N_EMIT_X, ROW_A, SINK_N_RESISTOR)

# Join the sink collectors to their folded resistors
for sink_x in (SINKC_P_X, SINKC_N_X):
    tap(stage, sink_x, RESISTOR_TOP, upright=True)
    vline(stage, "Metal3", sink_x, RESISTOR_TOP, ROW_A + COLLECTOR_Y)
    tap(stage, sink_x, ROW_A + COLLECTOR_Y)

# Join each output to its folded resistor
for out_x, row in ((OUT_P_X, ROW_E), (OUT_N_X, ROW_D)):
    tap(stage, out_x, RESISTOR_TOP, upright=True)
    vline(stage, "Metal3", out_x, RESISTOR_TOP, row)
    via2(stage, out_x, row)

# Join the pair emitters to the tail
tap(stage, EMIT_X, ROW_A + COLLECTOR_Y)
via2(stage, EMIT_X, ROW_B)
via2(stage, EMIT_X, ROW_C)
vline(stage, "Metal3", EMIT_X, ROW_A + COLLECTOR_Y, ROW_C)

# Tap the pair bases for the ring inputs
tap(stage, IN_P_X, ROW_C + BASE_Y)
tap(stage, IN_N_X, ROW_B + BASE_Y)

# Join each pair collector to its cascode emitter
for pair_x, row in ((PAIR_N_X, ROW_B), (PAIR_P_X, ROW_C)):
    tap(stage, pair_x, row + COLLECTOR_Y)
    vline(stage, "Metal3", pair_x, row + COLLECTOR_Y, ROW_K)
    via2(stage, pair_x, ROW_K)

# Run the collector nets from the cascodes to the followers and the loads
LOAD_DRAIN_Y = LOAD_Y + 1.0
for column_x, follower_row_y in ((COL_N_X, ROW_D), (COL_P_X, ROW_E)):
    tap(stage, column_x, ROW_K + COLLECTOR_Y)
    tap(stage, column_x, follower_row_y + BASE_Y)
    vline(stage, "Metal3", column_x, ROW_K + COLLECTOR_Y, LOAD_DRAIN_Y)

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
rect(stage, "NWell", LOAD_N_X - 0.31, LOAD_Y - 0.31, 17.24, LOAD_Y + 2.31)

# Core
print("placing the ring and the output followers")
core = layout.create_cell("dco_core")
RIGHT = 3 * STAGE_WIDTH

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
# The ckv_n followers share row D and the ckv_p followers row E with stage 3's own
# followers, so the base and collector strips of those rows run on into the column.
OUTPUT_LEFT = -27.2
OUTPUT_ORIGINS = (-23.85, -14.8, -5.75)
OUTPUT_SINK_P_ORIGIN = -23.0
OUTPUT_SINK_N_ORIGIN = -13.95
for row in (ROW_D, ROW_E):
    for origin in OUTPUT_ORIGINS:
        place(core, npn[2], origin, row)
    rect(core, "Metal1", OUTPUT_ORIGINS[0] - 0.975, row - 1.26, FOLLOWER_ORIGINS[0], row - 1.02)
    rect(core, "Metal1", OUTPUT_ORIGINS[0] - 0.925, row + 1.02, FOLLOWER_ORIGINS[0], row + 1.46)
    rect(core, "Metal2", OUTPUT_ORIGINS[0] - 0.925, row - 0.3, OUTPUT_ORIGINS[-1] + EMITTER_PITCH + 0.925, row + 0.3)
place(core, npn[2], OUTPUT_SINK_P_ORIGIN, ROW_A)
place(core, npn[2], OUTPUT_SINK_N_ORIGIN, ROW_A)
place(core, ptap, -9.0, -0.2)

# Extend the rails and the tail_bias strip over the output column
rect(core, "Metal1", OUTPUT_LEFT, VSS_RAIL[0], 0, VSS_RAIL[1])
rect(core, "Metal1", OUTPUT_LEFT, VCC_RAIL[0], 0, VCC_RAIL[1])
rect(core, "Metal1", OUTPUT_SINK_P_ORIGIN - 0.975, TAIL_BIAS_Y - 0.12, 0, TAIL_BIAS_Y + 0.12)

# Sink degeneration, straight under each sink
OUTPUT_EMIT_P_X, OUTPUT_EMIT_N_X = -22.5, -13.5
for emit_x in (OUTPUT_EMIT_P_X, OUTPUT_EMIT_N_X):
    place(core, output_resistor, emit_x - 1.0, RESISTOR_Y)
    via2(core, emit_x, ROW_A)
    vline(core, "Metal3", emit_x, RESISTOR_TOP, ROW_A)
    tap(core, emit_x, RESISTOR_TOP)

# Collector resistors stand in the free rows of the column, ckv runs down over them to the
# bottom edge and taps the top head, and the bottom head feeds the sink collector.
COLLECTOR_RESISTOR_Y = ROW_B - 1.9
CKV_P_X, CKV_N_X = -20.0, -11.0
SINKC_OUTPUT_P_X, SINKC_OUTPUT_N_X = -20.7, -11.7
for ckv_x, sinkc_x, row, name in ((CKV_P_X, SINKC_OUTPUT_P_X, ROW_E, "ckv_p"), (CKV_N_X, SINKC_OUTPUT_N_X, ROW_D, "ckv_n")):
    place(core, output_collector_resistor, ckv_x - 1.0, COLLECTOR_RESISTOR_Y)
    top_head = COLLECTOR_RESISTOR_Y + 15.28
    bottom_head = COLLECTOR_RESISTOR_Y - 0.28
    via2(core, ckv_x, row)
    vline(core, "Metal3", ckv_x, 0.3, row)
    tap(core, ckv_x, top_head)
    tap(core, sinkc_x, bottom_head)
    vline(core, "Metal3", sinkc_x, ROW_A + COLLECTOR_Y, bottom_head)
    tap(core, sinkc_x, ROW_A + COLLECTOR_Y)
    label(core, "Metal3", ckv_x, 0.3, name)


# Bias block above the ring
print("drawing the bias block")
TOP = VCC_RAIL[1]
PMOS_Y = TOP + 1.3
SHIFT_Y = TOP + 0.7 + 3.33
TRACKS_A = [PMOS_Y + 6.4 + 0.6 * i for i in range(3)]
NPN_Y = PMOS_Y + 10.4
TRACKS_B = [NPN_Y + 1.8 + 0.6 * i for i in range(9)]
RESISTOR_ROW = NPN_Y + 7.6
RESISTOR_PAD = RESISTOR_ROW - 0.28
VCC_DROP, TAIL_BIAS_DROP, LOAD_GATE_DROP, VSS_DROP, CASC_BASE_DROP = (RIGHT + 2.8 + 0.6 * i for i in range(5))
TAIL_DROP = OUTPUT_LEFT - 0.8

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
    "unit_col": TRACKS_B[6], "casc_mid": TRACKS_B[6], "casc_deg": TRACKS_B[5],
    "casc_base": TRACKS_B[8],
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
    (1, -18.25, "tail_bias", "unit_deg", "unit_col"),  # xqunit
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
    (1, 70.0, "replica", "casc_mid", "casc_base"),  # xqcasc
    (1, 77.2, "tail_bias", "casc_deg", "casc_mid"),  # xqcasct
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
    (0.5, 2, 18.0, -16.0, "VCC", "helper_col"),  # xrhelp
    (0.5, 8, 25.0, -12.5, "tail_bias", "VSS"),  # xrbleed
    (1.0, 4, 22.5, 5.0, "shift_deg_r", "VSS"),  # xrlsr
    (0.5, 2, 21.0, 12.9, "amp_tail", "VSS"),  # xramp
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

# Unit resistors stay straight, like the ones in the ring: (left edge, bottom net, top net)
cascode_resistor = pcell("rppd", w="1u", l="5u")
for resistor, length, left, bottom_net, top_net in (
        (unit_resistor, 9.0, -21.0, "unit_col", "helper_base"),  # xrunitc
        (unit_resistor, 9.0, -18.0, "unit_deg", "VSS"),  # xrunit
        (unit_resistor, 9.0, 3.0, "replica_deg", "VSS"),  # xrtrep
        (cascode_resistor, 5.0, 16.8, "casc_base", "VCC"),  # xrcasc
        (unit_resistor, 9.0, RIGHT + 6.9, "casc_deg", "VSS")):  # xrcasct
    place(core, resistor, left, RESISTOR_ROW)
    pin(bottom_net, left + 0.8, RESISTOR_PAD, "metal1")
    pin(top_net, left + 0.2, RESISTOR_ROW + length + 0.28, "metal1")

# Place the capacitors over the resistors: (side, left edge, plate via x, top via x, top net, plate net)
top_stack = layout.create_cell("via_stack", "SG13_dev", {"b_layer": "Metal3", "t_layer": "TopMetal1"})
plate_stack = layout.create_cell("via_stack", "SG13_dev", {"b_layer": "Metal3", "t_layer": "Metal5"})
CAPACITORS = [
    (10.0, -11.0, -12.9, -6.0, "tail_bias", "VSS"),  # xcbias
    (7.0, 17.0, 26.5, 20.5, "load_gate", "VCC"),  # xcgate
    (5.0, 34.0, 32.2, 36.5, "swing_ref", "VCC"),  # xcref
    (10.0, 45.0, 43.2, 50.0, "casc_base", "VCC"),  # xccasc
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
copy_pmos = pcell("pmos", w="19u", l="1u", ng=4)
replica_pmos = pcell("pmos", w="2u", l="0.13u", ng=1)
place(core, sense_pmos, SENSE_X, PMOS_Y)
place(core, copy_pmos, COPY_X, PMOS_Y)
place(core, replica_pmos, REPLICA_X, PMOS_Y)
place(core, ntap, 9.3, PMOS_Y + 1.0)
DIODE_X = REPLICA_X + 2.0
diode_pmos = pcell("pmos", w="1u", l="1.2u", ng=1)
place(core, diode_pmos, DIODE_X, PMOS_Y)
rect(core, "NWell", SENSE_X - 0.31, PMOS_Y - 0.31, DIODE_X + 2.19, PMOS_Y + 5.31)
rect(core, "Metal1", 9.38, TOP - 0.1, 10.22, PMOS_Y + 1.5)


def mirror_pmos(x, fingers, finger_width, drain_net, drain_x, gate_x):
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
    top = PMOS_Y + finger_width
    rect(core, "GatPoly", x + 0.34, top + 0.18, x + 0.34 + 1.38 * (fingers - 1) + 1.0, top + 0.48)
    contacts = [x + 0.84 + 1.38 * finger for finger in range(fingers)]
    for contact_x in contacts:
        rect(core, "Cont", contact_x - 0.08, top + 0.25, contact_x + 0.08, top + 0.41)
    rect(core, "Metal1", contacts[0] - 0.13, top + 0.2, contacts[-1] + 0.13, top + 0.46)
    tap(core, gate_x, top + 0.33)
    pin(drain_net, drain_x, PMOS_Y + 2.5, "none")
    if gate_x != drain_x:
        pin("mirror_gate", gate_x, top + 0.33, "none")


mirror_pmos(SENSE_X, 12, 5.0, "mirror_gate", -2.0, -2.0)
mirror_pmos(COPY_X, 4, 4.75, "helper_base", 13.7, 12.3)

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

# Regulator diode load: source to the rail, gate contacted above the channel and tied to
# the drain, and both strapped across to the replica gate on Metal1
rect(core, "Metal1", DIODE_X + 0.07, TOP - 0.1, DIODE_X + 0.23, PMOS_Y + 0.1)
rect(core, "GatPoly", DIODE_X + 0.74, PMOS_Y + 1.1, DIODE_X + 1.14, PMOS_Y + 1.75)
rect(core, "Cont", DIODE_X + 0.86, PMOS_Y + 1.47, DIODE_X + 1.02, PMOS_Y + 1.63)
rect(core, "Metal1", DIODE_X + 0.79, PMOS_Y + 1.42, DIODE_X + 1.81, PMOS_Y + 1.68)
rect(core, "Metal1", DIODE_X + 1.65, PMOS_Y + 0.9, DIODE_X + 1.81, PMOS_Y + 1.68)
rect(core, "Metal1", DIODE_X + 0.79, PMOS_Y + 1.42, DIODE_X + 1.05, PMOS_Y + 2.5)
rect(core, "Metal1", REPLICA_X + 0.25, PMOS_Y + 2.2, DIODE_X + 1.05, PMOS_Y + 2.5)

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
rect(core, "Metal2", RIGHT, TAIL_BIAS_Y - 0.1, TAIL_BIAS_DROP + 0.15, TAIL_BIAS_Y + 0.1)

pins["load_gate"].append(LOAD_GATE_DROP)
vline(core, "Metal3", LOAD_GATE_DROP, LOAD_GATE_Y, TRACK["load_gate"])
via2(core, LOAD_GATE_DROP, TRACK["load_gate"])
via2(core, LOAD_GATE_DROP, LOAD_GATE_Y)
rect(core, "Metal2", RIGHT, LOAD_GATE_Y - 0.13, LOAD_GATE_DROP + 0.15, LOAD_GATE_Y + 0.13)

pins["VSS"].append(VSS_DROP)
vline(core, "Metal3", VSS_DROP, 0.3, TRACK["VSS"])
via2(core, VSS_DROP, TRACK["VSS"])
tap(core, VSS_DROP, 0.3)
rect(core, "Metal1", RIGHT, VSS_RAIL[0], VSS_DROP + 0.3, VSS_RAIL[1])

pins["VCC"].append(VCC_DROP)
vline(core, "Metal3", VCC_DROP, RAIL_MID, TRACK["VCC"])
via2(core, VCC_DROP, TRACK["VCC"])
tap(core, VCC_DROP, RAIL_MID)
rect(core, "Metal1", RIGHT, VCC_RAIL[0], VCC_DROP + 0.3, VCC_RAIL[1])

pins["casc_base"].append(CASC_BASE_DROP)
vline(core, "Metal3", CASC_BASE_DROP, CASC_BASE_Y, TRACK["casc_base"])
via2(core, CASC_BASE_DROP, TRACK["casc_base"])
tap(core, CASC_BASE_DROP, CASC_BASE_Y)
rect(core, "Metal1", RIGHT, CASC_BASE_Y - 0.12, CASC_BASE_DROP + 0.3, CASC_BASE_Y + 0.12)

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
