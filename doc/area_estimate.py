#!/usr/bin/env python3
"""Area estimate of the analog blocks"""

import ast
import operator
import os
import re
import subprocess
import sys
import tomllib
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DRAWN = ["dco_core", "dco_coarse", "dco_fine"]
TOP = "pll_analog"

# Blocks of the PLL, the innermost one on a device's path wins
BLOCKS = {
    "divider": "Divider",
    "retime_flop": "Retiming flop",
    "detector": "Detector",
    "ref_buffer": "Reference buffer",
    "bias_ptat": "Bias",
    "out_buffer": "Output buffer",
}
ORDER = ["Divider", "Retiming flop", "Detector", "Reference buffer", "Bias", "Output buffer"]

# Kit devices: PCell, netlist parameter to PCell parameter, parameters that leave the footprint alone
Kind = namedtuple("Kind", "pcell nodes geometry ignored required")
KINDS = {
    "npn13g2": Kind("npn13G2", 4, {"nx": "Nx"}, {"selft"}, {"nx"}),
    "sg13_lv_nmos": Kind("nmos", 4, {"w": "w", "l": "l", "ng": "ng"}, {"as", "ad", "ps", "pd"}, {"w", "l"}),
    "sg13_lv_pmos": Kind("pmos", 4, {"w": "w", "l": "l", "ng": "ng"}, {"as", "ad", "ps", "pd"}, {"w", "l"}),
    "sg13_hv_nmos": Kind("nmosHV", 4, {"w": "w", "l": "l", "ng": "ng"}, {"as", "ad", "ps", "pd"}, {"w", "l"}),
    "sg13_hv_pmos": Kind("pmosHV", 4, {"w": "w", "l": "l", "ng": "ng"}, {"as", "ad", "ps", "pd"}, {"w", "l"}),
    "rppd": Kind("rppd", 3, {"w": "w", "l": "l"}, set(), {"w", "l"}),
    "cap_cmim": Kind("cmim", 2, {"w": "w", "l": "l"}, set(), {"w", "l"}),
}
LENGTHS = {"w", "l"}

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|[fpnumkgt])?(?![\w.])")
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}

Subckt = namedtuple("Subckt", "name ports defaults elements where")
Element = namedtuple("Element", "name nodes target params where")
Device = namedtuple("Device", "model geometry count path where")


class NetlistError(Exception):
    pass


# Netlist reading

def logical_lines(path):
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        text = raw.split(";", 1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise NetlistError(f"{path.name}:{number}: continuation with no line above")
            lines[-1][1] += " " + text[1:]
        else:
            lines.append([number, text])
    return lines


def tokens(text):
    text = re.sub(r"\s*=\s*", "=", text)
    text = re.sub(r"\{[^}]*\}", lambda match: re.sub(r"\s+", "", match[0]), text)
    return text.split()


def split_params(words, where):
    positional, params = [], {}
    for word in words:
        if "=" in word:
            key, text = word.split("=", 1)
            params[key.lower()] = text
        elif params:
            raise NetlistError(f"{where}: '{word}' follows the parameters")
        else:
            positional.append(word)
    return positional, params


def read_netlists(paths):
    subckts = {}
    for path in paths:
        current = None
        for number, text in logical_lines(path):
            where = f"{path.name}:{number}"
            words = tokens(text)
            head = words[0].lower()

            # Open and close subcircuits
            if head == ".subckt":
                if current is not None:
                    raise NetlistError(f"{where}: .subckt inside {current.name}")
                positional, defaults = split_params(words[1:], where)
                name = positional[0].lower()
                if name in subckts:
                    raise NetlistError(f"{where}: {name} is also defined at {subckts[name].where}")
                current = Subckt(name, positional[1:], defaults, [], where)
                subckts[name] = current
                continue
            if head == ".ends":
                if current is None:
                    raise NetlistError(f"{where}: .ends with no open subcircuit")
                current = None
                continue
            if head.startswith("."):
                raise NetlistError(f"{where}: control line '{words[0]}' is not read")
            if current is None:
                raise NetlistError(f"{where}: element outside a subcircuit")

            # Keep instances and wire loads
            positional, params = split_params(words, where)
            if head.startswith("x"):
                if len(positional) < 2:
                    raise NetlistError(f"{where}: instance with no model")
                current.elements.append(Element(words[0], positional[1:-1], positional[-1], params, where))
            elif head.startswith("c") and len(positional) == 4 and not params:
                current.elements.append(Element(words[0], positional[1:3], None, {}, where))
            else:
                raise NetlistError(f"{where}: element '{words[0]}' is not a kit device or a wire load")
        if current is not None:
            raise NetlistError(f"{path.name}: {current.name} has no .ends")
    return subckts


# Parameter expressions

def evaluate(text, env, where):
    source = text[1:-1] if text.startswith("{") and text.endswith("}") else text
    source = source.lower()
    literal = NUMBER.sub(lambda match: repr(float(match[1] + (match[2] or "")) * SUFFIX.get(match[3], 1.0)), source)

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in env:
                raise NetlistError(f"{where}: parameter '{node.id}' is not defined")
            return env[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise NetlistError(f"{where}: cannot read the value '{text}'")

    try:
        return walk(ast.parse(literal, mode="eval"))
    except SyntaxError:
        raise NetlistError(f"{where}: cannot read the value '{text}'") from None


def whole(value, name, where):
    if value < 1 or abs(value - round(value)) > 1e-9:
        raise NetlistError(f"{where}: {name}={value:g} is not a positive whole number")
    return int(round(value))


# Flattening

def flatten(subckts, name, env=None, count=1, path=()):
    subckt = subckts[name]
    env = env or {}
    devices = []
    for element in subckt.elements:
        if element.target is None:
            continue
        target = element.target.lower()

        # Read a kit device
        if target in KINDS:
            kind = KINDS[target]
            if len(element.nodes) != kind.nodes:
                raise NetlistError(f"{element.where}: {element.target} takes {kind.nodes} nodes, not {len(element.nodes)}")
            unknown = set(element.params) - set(kind.geometry) - kind.ignored - {"m"}
            if unknown:
                raise NetlistError(f"{element.where}: {element.target} parameter {', '.join(sorted(unknown))} is not read")
            missing = kind.required - set(element.params)
            if missing:
                raise NetlistError(f"{element.where}: {element.target} needs {', '.join(sorted(missing))}")
            geometry = {}
            for key in kind.geometry:
                if key in element.params:
                    value = evaluate(element.params[key], env, element.where)
                    geometry[key] = value if key in LENGTHS else whole(value, key, element.where)
            multiplier = whole(evaluate(element.params.get("m", "1"), env, element.where), "m", element.where)
            devices.append(Device(target, tuple(sorted(geometry.items())), count * multiplier,
                                  path + ((element.name, element.target),), element.where))
            continue

        # Descend into a subcircuit
        if target not in subckts:
            raise NetlistError(f"{element.where}: '{element.target}' is neither a kit device nor a subcircuit")
        child = subckts[target]
        if len(element.nodes) != len(child.ports):
            raise NetlistError(f"{element.where}: {len(element.nodes)} nodes for the {len(child.ports)} ports of {child.name}")
        unknown = set(element.params) - set(child.defaults) - {"m"}
        if unknown:
            raise NetlistError(f"{element.where}: {child.name} has no parameter {', '.join(sorted(unknown))}")
        child_env = {}
        for key, text in child.defaults.items():
            child_env[key] = evaluate(text, child_env, child.where)
        for key, text in element.params.items():
            if key != "m":
                child_env[key] = evaluate(text, env, element.where)
        multiplier = whole(evaluate(element.params.get("m", "1"), env, element.where), "m", element.where)
        devices += flatten(subckts, child.name, child_env, count * multiplier,
                           path + ((element.name, child.name),))
    return devices


# Footprints and drawn areas

def load_kit():
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
    sys.path[:0] = [kit + "/python", kit + "/python/pycell4klayout-api/source/python"]
    import pya
    import sg13g2_pycell_lib  # noqa: F401
    return pya


class Footprints:
    def __init__(self, pya):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.cache = {}

    def __call__(self, device):
        kind = KINDS[device.model]
        params = {}
        for key, value in device.geometry:
            params[kind.geometry[key]] = f"{round(value * 1e6, 4):g}u" if key in LENGTHS else value
        key = (kind.pcell, tuple(sorted(params.items())))
        if key not in self.cache:
            cell = self.layout.create_cell(kind.pcell, "SG13_dev", params)
            if cell is None:
                raise NetlistError(f"{device.where}: the kit has no PCell {kind.pcell}")
            box = cell.dbbox()
            self.cache[key] = box.width() * box.height()
        return self.cache[key]


def drawn_area(pya, name):
    path = ROOT / "build/gds" / f"{name}.gds"
    if not path.exists():
        print(f"area_estimate: {path.relative_to(ROOT)} is missing, running make gds", flush=True)
        subprocess.run(["make", "gds"], cwd=ROOT, check=True)
    layout = pya.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    if cell is None:
        raise NetlistError(f"{path}: no top cell {name}")
    box = cell.dbbox()
    return box.width() * box.height()


def total(devices, footprint):
    return sum(device.count for device in devices), sum(device.count * footprint(device) for device in devices)


# Grouping

def block_of(device):
    names = [subckt for _, subckt in device.path if subckt in BLOCKS]
    return BLOCKS[names[-1]] if names else None


def leaf_of(device, library):
    for depth, (_, subckt) in enumerate(device.path):
        if subckt in library:
            return subckt, device.path[:depth + 1]
    raise NetlistError(f"{device.where}: device {device.path[-1][0]} is outside every library cell")


def group(devices, library):
    blocks = {}
    for device in devices:
        if any(subckt in DRAWN for _, subckt in device.path):
            continue
        block = block_of(device)
        if block is None:
            raise NetlistError(f"{device.where}: device {device.path[-1][0]} is outside every block")
        leaf, instance = leaf_of(device, library)
        cells = blocks.setdefault(block, {})
        entry = cells.setdefault(leaf, {"instances": set(), "devices": []})
        entry["instances"].add(instance)
        entry["devices"].append(device)
    return blocks


# Report

def area(value):
    return f"{value:,.0f}"


def main():
    print("Area estimate: kit PCell footprints of the schematic devices, times the wiring factor of the drawn DCO cells",
          flush=True)

    # Read the schematics and the library
    paths = sorted((ROOT / "spice").glob("*.sp"))
    print(f"area_estimate: reading {len(paths)} netlists under spice/", flush=True)
    subckts = read_netlists(paths)
    with open(ROOT / "signoff/arubang.toml", "rb") as handle:
        library = set(tomllib.load(handle)["library"]["cells"])
    pya = load_kit()
    footprint = Footprints(pya)

    # Fit the factor on the drawn cells
    drawn = {}
    for name in DRAWN:
        count, devices_area = total(flatten(subckts, name), footprint)
        layout_area = drawn_area(pya, name)
        drawn[name] = (count, devices_area, layout_area, layout_area / devices_area)
        print(f"area_estimate: {name} has {count:,} devices, {area(devices_area)} um² of footprints"
              f" and {area(layout_area)} um² drawn, factor {layout_area / devices_area:.2f}", flush=True)
    factor = sum(row[2] for row in drawn.values()) / sum(row[1] for row in drawn.values())
    low = min(row[3] for row in drawn.values())
    high = max(row[3] for row in drawn.values())

    # Flatten the PLL and sort its devices into blocks
    devices = flatten(subckts, TOP)
    blocks = group(devices, library)
    print(f"area_estimate: {TOP} flattened to {sum(device.count for device in devices):,} devices,"
          f" {len(footprint.cache)} PCell variants generated", flush=True)

    # Print the table
    rows = []
    totals = [0, 0.0, 0.0, 0.0, 0.0]
    for name, (count, devices_area, layout_area, own) in drawn.items():
        rows.append([f"{name} (drawn)", f"{count:,}", area(devices_area), f"{own:.2f}",
                     area(layout_area), area(layout_area), area(layout_area)])
        totals = [a + b for a, b in zip(totals, [count, devices_area, layout_area, layout_area, layout_area])]
    for block in ORDER:
        cells = blocks.get(block)
        if not cells:
            raise NetlistError(f"{TOP}: no device falls in the block '{block}'")
        count, devices_area = total([d for entry in cells.values() for d in entry["devices"]], footprint)
        rows.append([block, f"{count:,}", area(devices_area), f"{factor:.2f}", area(devices_area * factor),
                     area(devices_area * low), area(devices_area * high)])
        totals = [a + b for a, b in zip(totals, [count, devices_area, devices_area * factor,
                                                 devices_area * low, devices_area * high])]
        if sum(len(entry["instances"]) for entry in cells.values()) > 1:
            for leaf, entry in cells.items():
                leaf_count, leaf_area = total(entry["devices"], footprint)
                rows.append([f"{block}, {len(entry['instances'])} × {leaf}", f"{leaf_count:,}", area(leaf_area),
                             f"{factor:.2f}", area(leaf_area * factor), area(leaf_area * low), area(leaf_area * high)])
    rows.append(["Total", f"{totals[0]:,}", area(totals[1]), "", area(totals[2]), area(totals[3]), area(totals[4])])

    print()
    print("## Area estimate from schematic device footprints and the wiring factor of the drawn DCO cells")
    print()
    print(f"The area of an undrawn block is the bounding-box area of its devices, generated as kit PCells"
          f" (library SG13_dev) from the schematic parameters and summed, times the wiring factor {factor:.2f}. The factor is"
          f" the drawn area of the three DCO cells over their device footprint sum. It ranges from {low:.2f} to"
          f" {high:.2f} between the cells, and the last two columns give the estimate at those ends. A drawn row"
          f" gives the bounding box of the cell in build/gds. Device counts include m, and an npn13G2 counts once"
          f" whatever its Nx.")
    print()
    print(f"| Block | Devices | Footprint sum (um²) | Factor | Area (um²) | Area at {low:.2f} (um²) | Area at {high:.2f} (um²) |")
    print("|---|---:|---:|---:|---:|---:|---:|")
    for row in rows:
        print("| " + " | ".join(row) + " |")


if __name__ == "__main__":
    try:
        main()
    except NetlistError as error:
        sys.exit(f"area_estimate: {error}")
