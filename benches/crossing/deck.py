"""Crossing bench deck"""

import math
import re
from dataclasses import dataclass

from benches.crossing.netlist import Instance, NetlistError
from benches.loop import loop
from benches.loop.loop import LoopError

# Code points, one deck each for the two step sizes
# Each deck starts from the operating point of one band end, and its time step gives that
# point 50 steps a period. The high deck runs the fastest ring alone. The low deck goes on
# to the other trim end first, so that the fine code steps only once. A band end read after
# a code step came out further from its settled value than one read from its operating point
# (doc/notes/crossings-bench.md).
LOW_POINT = (0, 0, 0)
HIGH_POINT = (7, 31, 1023)
BAND_ENDS = (LOW_POINT, HIGH_POINT)
DECKS = {"crossing_high": [HIGH_POINT], "crossing_low": [LOW_POINT, (7, 0, 0), (0, 31, 1023)]}
UNITS_PER_TRIM = 4

# Frequency guess, only to size the segments
# The shared DCO fixture carries a line through the extracted DCO at the nominal trim, and a
# trim step is four band units. The floor keeps a broken line from sizing a read at zero.
GUESS_FLOOR = 0.5e9

# Segments
# Each read holds 21 periods at 0.75 of the guess (the cold slow crossing runs about 20%
# under typical), and the step gives 50 steps a period at 1.18 of the band end's guess.
# The ring starts from the operating point within about four periods. After a code step
# the frequency holds within about 0.3% after 6 ns, which is settled enough for the device
# voltages.
PERIODS = 20
SLOW_SHARE = 0.75
FAST_SHARE = 1.18
STEPS_PER_PERIOD = 50
START_PERIODS = 5
START_SETTLE = 4.5e-9
STEP_SETTLE = 6e-9
EDGE = 30e-12
DRIVER_OHMS = "1k"

# Divider ratio 19 (cells 1 and 2 swallow a cycle), so every read of 20 periods holds a
# whole division.
RATIO = 19
REFERENCE_PERIOD = 8e-9
REFERENCE_START = 3e-9

# The divider and the detector take a VDD of their own that ramps from 0 V, because their
# latches leave Newton no first guess with every supply up (doc/notes/divider-operating-point.md).
# The ramp is a raised cosine, because at the cold slow crossing the corner of a straight
# ramp stopped the transient with a time step too small in a saturated ring tail.
# The divider's devices are judged only from 8 ns on, when the shifter cascodes that drift
# up while VDD is low have come back (2.9 V on a steering drain at first, 1.04 V from 8 ns at
# typ), and the first segment holds a read after that too.
CMOS_RAMP = 2e-9
CMOS_SETTLE = 8e-9
RAMPED_BLOCKS = {"xdiv"}

# Top nets of every block port, by port name
SUPPLY_NETS = {"vcc": "vcc_rail", "vdd": "vdd_rail", "vss": "0"}
CODE_PORT = re.compile(r"(band|trim|msb|lsb)(\d+)$")


@dataclass
class Segment:
    point: tuple
    start: float
    stop: float
    settle: float
    guess: float


def guess_frequency(trim, band, fine):
    try:
        guess = loop.guess_frequency(UNITS_PER_TRIM * (trim - loop.RANGE_TRIM) + band, fine)
    except LoopError as error:
        raise NetlistError(str(error)) from None
    return max(GUESS_FLOOR, guess)


def code_index(point):
    trim, band, _ = point
    return UNITS_PER_TRIM * trim + band


def describe(point):
    trim, band, fine = point
    return f"code {code_index(point)} (trim {trim}, band {band}, fine {fine})"


def schedule(points):
    """Segments of one transient, each a code point with its settling and its read."""
    segments = []
    start = 0.0
    for number, point in enumerate(points):
        guess = guess_frequency(*point)
        settle = START_PERIODS / (SLOW_SHARE * guess) + START_SETTLE if number == 0 else STEP_SETTLE
        stop = start + settle + (PERIODS + 1) / (SLOW_SHARE * guess)
        if number == 0:
            stop = max(stop, CMOS_SETTLE + (PERIODS + 1) / (SLOW_SHARE * guess))
        stop = math.ceil(stop * 1e12) / 1e12
        segments.append(Segment(point, start, stop, settle, guess))
        start = stop
    return segments


def time_step(segments):
    """Step for 50 steps a period of the deck's first point, a band end, at the fastest corner."""
    if segments[0].point not in BAND_ENDS or any(segment.point in BAND_ENDS for segment in segments[1:]):
        raise NetlistError("a deck must start from its one band end")
    return float(f"{1 / (STEPS_PER_PERIOD * FAST_SHARE * segments[0].guess):.3g}")


def code_levels(ports, point):
    """Logic level of every code port of the DCO at one code point."""
    trim, band, fine = point
    found = {}
    for port in ports:
        match = CODE_PORT.match(port)
        if match:
            found.setdefault(match.group(1), []).append(int(match.group(2)))
    for group in ("band", "trim", "msb", "lsb"):
        if sorted(found.get(group, [])) != list(range(len(found.get(group, [])))) or group not in found:
            raise NetlistError(f"the dco's {group} ports are not numbered from 0 without gaps")
    if band > len(found["band"]) or trim >= 2 ** len(found["trim"]):
        raise NetlistError(f"{describe(point)} is beyond the dco's code ports")
    lsb_count = len(found["lsb"])
    if fine // 2 ** lsb_count > len(found["msb"]) or fine >= (len(found["msb"]) + 1) * 2 ** lsb_count:
        raise NetlistError(f"fine code {fine} is beyond the dco's code ports")
    levels = {}
    for index in found["band"]:
        levels[f"band{index}"] = int(index < band)
    for index in found["trim"]:
        levels[f"trim{index}"] = (trim >> index) & 1
    for index in found["msb"]:
        levels[f"msb{index}"] = int(index < fine >> lsb_count)
    for index in found["lsb"]:
        levels[f"lsb{index}"] = ((fine % 2 ** lsb_count) >> index) & 1
    return levels


def connect(subckt, instance, nets):
    """Top instance of a block, each port tied to the net named for it."""
    nodes = []
    for port in subckt.ports:
        net = nets.get(port, SUPPLY_NETS.get(port))
        if net is None:
            raise NetlistError(f"{subckt.name} has a port {port} that the bench does not drive")
        nodes.append(net)
    return Instance(instance, nodes, subckt.name, "crossing deck")


def top_instances(subckts):
    """Bias, DCO, divider, output buffer (checked) and detector (a load on div_out)."""
    for name in ("bias_ptat", "dco", "divider", "out_buffer", "detector"):
        if name not in subckts:
            raise NetlistError(f"no subcircuit {name} in the netlists")
    dco = subckts["dco"]
    codes = {port: port for port in dco.ports if CODE_PORT.match(port)}
    ratio = RATIO - 16
    program = {f"p_in{bit}": f"p_in{bit}" for bit in range(4)}
    checked = [
        connect(subckts["bias_ptat"], "xbias", {"vbn": "vbn"}),
        connect(dco, "xdco", {"ckv_p": "ckv_p", "ckv_n": "ckv_n", "vbn": "vbn", **codes}),
        connect(subckts["divider"], "xdiv", {"ckv_p": "ckv_p", "ckv_n": "ckv_n", "ref_clk": "ref_clk",
                                             "run_in": "run_in", "div_out": "div_out", "vbn": "vbn",
                                             "vdd": "vdd_cmos", **program}),
        connect(subckts["out_buffer"], "xbuf", {"in_p": "ckv_p", "in_n": "ckv_n", "out_p": "clk_out_p",
                                                "out_n": "clk_out_n", "vbn": "vbn"}),
    ]
    loads = [connect(subckts["detector"], "xdet", {"ref_in": "ref_in", "div_out": "div_out",
                                                   "ref_clk": "ref_clk", "early": "early",
                                                   "vdd": "vdd_cmos"})]
    return checked, loads, ratio


def instance_lines(instance):
    words = [instance.name] + instance.nodes + [instance.model]
    lines = []
    for start in range(0, len(words), 16):
        lines.append(("" if start == 0 else "+ ") + " ".join(words[start:start + 16]))
    return lines


def pwl(levels, segments, vdd):
    """PWL of one code line through the segments."""
    points = [(0.0, levels[0])]
    for number in range(1, len(segments)):
        if levels[number] != levels[number - 1]:
            at = segments[number].start
            points += [(at, levels[number - 1]), (at + EDGE, levels[number])]
    return "pwl(" + " ".join(f"{time:.6g} {vdd * level:.4g}" for time, level in points) + ")"


def deck(header, netlists, subckts, nodes, vdd, solver, raw_name, segments):
    """Lines of the deck: includes, supplies, drivers, blocks, loads and the control part."""
    checked, loads, ratio = top_instances(subckts)
    dco = subckts["dco"]
    levels = [code_levels(dco.ports, segment.point) for segment in segments]
    lines = ["arubang crossing rows: band ends and device voltages at "
             + ", ".join(describe(segment.point) for segment in segments),
             f".include {header}"] + [f".include {path}" for path in netlists]
    lines += [".option method=trap"] + ([solver] if solver else []) + [""]

    # Supplies
    # The dco instance has over 99 nodes, so no supply net is named like a parameter.
    lines += ["* supplies", "vvcc vcc_rail 0 {vcc}", "vvdd vdd_rail 0 {vdd}",
              f"bvdd_cmos vdd_cmos 0 v = {vdd:.4g} * (time < {CMOS_RAMP:.3g} ? "
              f"0.5 - 0.5 * cos({math.pi:.8f} * time / {CMOS_RAMP:.3g}) : 1)", ""]

    # Code drivers
    lines.append("* code lines, the logic's levels behind its output resistance")
    for port in dco.ports:
        if CODE_PORT.match(port):
            shape = pwl([level[port] for level in levels], segments, vdd)
            lines += [f"v{port} {port}_drive 0 {shape}", f"r{port} {port}_drive {port} {DRIVER_OHMS}"]
    lines.append("")

    # Divider program, run and reference
    lines.append(f"* divider at ratio {RATIO}, released by the first reference edge")
    for bit in range(4):
        lines.append(f"rp_in{bit} p_in{bit} {'vdd_cmos' if (ratio >> bit) & 1 else '0'} 1k")
    lines += ["rrun run_in vdd_cmos 1k",
              f"vref ref_in 0 pulse(0 {vdd:.4g} {REFERENCE_START:.3g} {EDGE:.3g} {EDGE:.3g} "
              f"{REFERENCE_PERIOD / 2 - EDGE:.4g} {REFERENCE_PERIOD:.3g})", ""]

    # Blocks and loads
    lines.append("* checked blocks")
    for instance in checked:
        lines += instance_lines(instance)
    lines += ["", "* detector, the load on div_out"]
    for instance in loads:
        lines += instance_lines(instance)
    lines += ["", "* wire loads as in pll_analog, and 100 fF on each buffer output",
              "cwire_ckv_p ckv_p 0 17f", "cwire_ckv_n ckv_n 0 17f", "cwire_div_out div_out 0 17f",
              "cwire_ref_clk ref_clk 0 25.5f", "cwire_vbn vbn 0 51f",
              "cload_p clk_out_p 0 100f", "cload_n clk_out_n 0 100f", ""]

    # Control part
    step = time_step(segments)
    stop = segments[-1].stop
    control = [".control", "set num_threads=1", "set filetype=binary"]
    saved = sorted(set(nodes) - {"0"})
    for start in range(0, len(saved), 12):
        control.append("save " + " ".join(f"v({node})" for node in saved[start:start + 12]))
    control += [f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
                "rusage time totiter traniter tranpoints",
                f"write {raw_name}", "echo deck finished", ".endc", ".end"]
    return lines + control, checked
