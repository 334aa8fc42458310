#!/usr/bin/env python3
"""Divider bench drive table writer"""

import argparse
import hashlib
import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches.measure import MeasureError, read_wrdata  # noqa: E402
from model.logic import split_code  # noqa: E402

TABLE = ROOT / "benches" / "divider_drive.inc"
CORNER_FILES = ["signoff/arubang.limits.toml", "runs/crossings.toml"]
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"

# Files whose change makes the table stale
SOURCES = [
    "layout/dco_core.py", "layout/dco_coarse.py", "layout/dco_fine.py", "layout/merge_fingers.py",
    "spice/dco_core.sp", "spice/dco_coarse.sp", "spice/dco_fine.sp", "spice/dco.sp",
    "spice/bias_ptat.sp", "spice/mmd_cml_cell.sp", "spice/out_buffer.sp", "benches/dco_fixture.inc",
]
CELLS = ["spice/bias_ptat.sp", "spice/mmd_cml_cell.sp", "spice/out_buffer.sp",
         "build/merged/dco_core.spice", "build/merged/dco_coarse.spice", "build/merged/dco_fine.spice",
         "spice/dco.sp", "benches/dco_fixture.inc"]

# Model parameters that tell the corners apart, as the bench reads them
KEYS = ["temp", "vcc", "vdd", "sg13g2_lv_pmos_ctl", "rsh_rppd", "cap_cpara", "vbic_is"]
# Points of the crossing rows, at = {temp = [-20, 105], vdd = 1.14, vcc = 2.375} at every sign-off corner
CROSSING_TEMPS = (-20, 105)
CROSSING_VDD = 1.14
CROSSING_VCC = 2.375
TARGET_HZ = 3.0e9
TARGET_TOLERANCE_HZ = 30e6
TOP_CODE = (59, 1023)
CODE_MAX = 59
# Slopes of the frequency guess: one search code, and the fine range of three codes
CODE_STEP_HZ = 52e6
LSB_PER_CODE = 341
STEPS = 100
SETTLE_S = 2e-9
MEASURED_PERIODS = 6
NODES = ["v(xdco.xcore.col3_p)", "v(xdco.xcore.col3_n)", "v(ckv_p)", "v(ckv_n)", "v(xdco.xcore.tail_bias)"]


class DriveError(Exception):
    pass


def progress(text):
    print(f"divider_drive: {text}", file=sys.stderr, flush=True)


def source_digest():
    """SHA-256 over the DCO and fixture sources, in a fixed order."""
    digest = hashlib.sha256()
    for name in SOURCES:
        digest.update(name.encode() + b"\0" + (ROOT / name).read_bytes() + b"\0")
    return digest.hexdigest()[:16]


def read_corners():
    """Every corner of the sign-off and the crossings, by name, with the crossing rows' points."""
    corners = {}
    signoff = []
    for name in CORNER_FILES:
        with open(ROOT / name, "rb") as handle:
            for corner in tomllib.load(handle).get("corner", []):
                if corner["name"] in corners and corners[corner["name"]] != corner:
                    raise DriveError(f"corner {corner['name']} differs between the configurations")
                corners[corner["name"]] = corner
                if name == CORNER_FILES[0]:
                    signoff.append(corner)

    # add the crossing rows' points that no named corner covers
    known = {condition(corner) for corner in corners.values()}
    for corner in signoff:
        for temp in CROSSING_TEMPS:
            point = dict(corner, temp=temp, vdd=CROSSING_VDD,
                         params=dict(corner.get("params", {}), vcc=CROSSING_VCC))
            point["name"] = f"{corner['name']}_{'cold' if temp < 27 else 'hot'}_low"
            if condition(point) not in known:
                known.add(condition(point))
                corners[point["name"]] = point
    return corners


def condition(corner):
    """Process, passives, temperature and supplies of a corner."""
    return (corner["process"], corner.get("res", "typ"), corner.get("cap", "typ"), corner.get("hbt", "typ"),
            float(corner["temp"]), float(corner["vdd"]), float(corner["params"]["vcc"]))


def header(corner):
    """Model and condition lines for a corner, as the sign-off writes them."""
    process = corner["process"]
    sections = [("cornerMOSlv.lib", f"mos_{process}"), ("cornerMOShv.lib", f"mos_{process}"),
                ("cornerRES.lib", f"res_{corner.get('res', 'typ')}"),
                ("cornerCAP.lib", f"cap_{corner.get('cap', 'typ')}"),
                ("cornerHBT.lib", f"hbt_{corner.get('hbt', 'typ')}"),
                ("cornerDIO.lib", f"dio_{process}")]
    lines = [f".lib {MODELS / library} {section}" for library, section in sections]
    lines += [f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    return lines


def corner_key(corner):
    """The values of KEYS at a corner, read from the kit's corner libraries."""
    values = {"temp": float(corner["temp"]), "vcc": float(corner["params"]["vcc"]), "vdd": float(corner["vdd"])}
    for line in header(corner)[:5]:
        _, library, section = line.split()
        values.update(library_params(Path(library), section))
    missing = [key for key in KEYS if key not in values]
    if missing:
        raise DriveError(f"corner {corner['name']}: no value for {', '.join(missing)}")
    return [values[key] for key in KEYS]


def library_params(path, section):
    """Plain numeric .param values of one section of a corner library."""
    values = {}
    inside = False
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".lib" and words[1] == section:
            inside = True
        elif words and words[0].lower() == ".endl":
            inside = False
        elif inside and words and words[0].lower() == ".param":
            name, _, value = " ".join(words[1:]).partition("=")
            try:
                values[name.strip()] = float(value)
            except ValueError:
                pass
    return values


def code_lines(code, fine, vdd):
    """alter lines that set a search code, split into trim and band as the logic does, and a fine code."""
    trim, band = split_code(code)
    lines = [f"alter vtrim{bit} dc={vdd if trim >> bit & 1 else 0}" for bit in range(3)]
    lines += [f"alter vband{line} dc={vdd if line < band else 0}" for line in range(31)]
    msb, lsb = divmod(fine, 16)
    lines += [f"alter vmsb{line} dc={vdd if line < msb else 0}" for line in range(63)]
    lines += [f"alter vlsb{bit} dc={vdd if lsb >> bit & 1 else 0}" for bit in range(4)]
    return lines


def guess_hz(code, fine):
    return 1.6e9 + CODE_STEP_HZ * (code + fine / LSB_PER_CODE)


def run_code(corner, band, fine, folder):
    """Run the extracted DCO at one code and return its waveform."""
    name = f"{corner['name']}_c{band}_f{fine}"
    period = 1 / guess_hz(band, fine)
    step = period / STEPS
    stop = SETTLE_S + (MEASURED_PERIODS + 3) * period
    lines = [f"arubang divider drive, {corner['name']}, code {band}, fine {fine}", *header(corner)]
    lines += [f".include {ROOT / cell}" for cell in CELLS]
    lines += [".option method=trap klu pivrel=0.1", ".control", "set num_threads=1",
              f"save {' '.join(NODES)}", *code_lines(band, fine, corner["vdd"]),
              f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt {' '.join(NODES)}",
              "rusage time", ".endc", ".end"]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            env=environment)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise DriveError(f"{deck}: ngspice exit status {result.returncode}")
    return read_wrdata(folder / f"{name}.txt", NODES)


def rising_crossings(time, signal, level=0.0):
    """Interpolated times at which signal rises through level."""
    below = signal[:-1] < level
    above = signal[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def cycle_extremes(time, signal, edges):
    """Mean of the per-cycle maxima and minima between consecutive edges."""
    highs, lows = [], []
    for start, end in zip(edges[:-1], edges[1:]):
        inside = (time >= start) & (time < end)
        if np.count_nonzero(inside) < 10:
            raise MeasureError("fewer than 10 points in a cycle")
        highs.append(signal[inside].max())
        lows.append(signal[inside].min())
    return float(np.mean(highs)), float(np.mean(lows))


def measure(wave, vcc):
    """Frequency, and swing and midpoint of the stage 3 collectors and of ckv, over the last periods."""
    time = wave["time"]
    edges = rising_crossings(time, wave["v(ckv_p)"] - wave["v(ckv_n)"])
    edges = edges[edges > SETTLE_S]
    if len(edges) < MEASURED_PERIODS + 1:
        raise MeasureError(f"{len(edges)} ckv periods after {SETTLE_S * 1e9:g} ns, {MEASURED_PERIODS + 1} needed")
    edges = edges[-(MEASURED_PERIODS + 1):]
    frequency = MEASURED_PERIODS / (edges[-1] - edges[0])

    # Collector swing, both sides averaged
    result = {"hz": frequency}
    for node, label in (("col3", "col"), ("ckv", "ckv")):
        prefix = "xdco.xcore." if node == "col3" else ""
        swings, middles = [], []
        for side in ("p", "n"):
            high, low = cycle_extremes(time, wave[f"v({prefix}{node}_{side})"], edges)
            swings.append(high - low)
            middles.append((high + low) / 2)
        if abs(swings[0] - swings[1]) > 0.1 * max(swings):
            raise MeasureError(f"{node} sides swing {swings[0]:.3f} V and {swings[1]:.3f} V")
        result[f"{label}_swing"] = float(np.mean(swings))
        result[f"{label}_drop"] = vcc - float(np.mean(middles))

    # Follower sink bias
    inside = (time >= edges[0]) & (time <= edges[-1])
    result["tail_bias"] = float(np.mean(wave["v(xdco.xcore.tail_bias)"][inside]))
    return result


def position(code, fine):
    """Search code and fine code on one scale of fine steps, from the slopes of the frequency guess."""
    return code * LSB_PER_CODE + fine


def next_code(band, fine, frequency, tried=None):
    """Search code and fine code nearer TARGET_HZ.

    The first steps follow the slopes of the frequency guess. Given the codes tried so far, the step
    is a secant through the two tried codes that lie closest to the target.
    """
    total = position(band, fine) + (TARGET_HZ - frequency) / (CODE_STEP_HZ / LSB_PER_CODE)
    if tried and len(tried) >= 2:
        (x0, f0), (x1, f1) = sorted(tried, key=lambda point: abs(point[1] - TARGET_HZ))[:2]
        if f1 != f0:
            total = x0 + (TARGET_HZ - f0) * (x1 - x0) / (f1 - f0)
    band = min(max(band, 0), CODE_MAX)
    fine = round(total - position(band, 0))
    while fine > 1023 and band < CODE_MAX:
        band += 1
        fine = round(total - position(band, 0))
    while fine < 0 and band > 0:
        band -= 1
        fine = round(total - position(band, 0))
    return band, min(max(fine, 0), 1023)


def measure_corner(corner, folder):
    """Drive figures at the code nearest 3.0 GHz and at the top code."""
    vcc = float(corner["params"]["vcc"])
    band, fine = 26, 512
    tried = []
    for attempt in range(6):
        found = measure(run_code(corner, band, fine, folder), vcc)
        progress(f"{corner['name']} code {band} fine {fine}: {found['hz'] / 1e9:.4f} GHz")
        if abs(found["hz"] - TARGET_HZ) <= TARGET_TOLERANCE_HZ:
            break
        tried.append((position(band, fine), found["hz"]))
        band, fine = next_code(band, fine, found["hz"], tried if attempt >= 2 else None)
    else:
        raise DriveError(f"{corner['name']}: no code within {TARGET_TOLERANCE_HZ / 1e6:g} MHz of 3.0 GHz")
    top = measure(run_code(corner, *TOP_CODE, folder), vcc)
    progress(f"{corner['name']} top code: {top['hz'] / 1e9:.4f} GHz")
    return {"middle": (band, fine, found), "top": (*TOP_CODE, top)}


def table_text(rows, failed, digest):
    """The control-block include that the divider bench reads."""
    lines = [
        "* Divider bench drive, measured on the extracted DCO",
        "* Generated by benches/gen/divider_drive.py from runs of the DCO fixture at every corner;",
        "* rerun that script, do not edit this file.",
        f"* DCO and fixture sources {digest}",
        "*",
        "* corner, then per part: search code, fine, GHz, collector swing and drop below VCC, tail_bias,",
        "* ckv swing and drop below VCC, all in volts",
    ]
    for name, reason in failed:
        lines.append(f"* {name} not measured: {reason}")
    for name, key, parts in rows:
        for part in ("middle", "top"):
            band, fine, found = parts[part]
            lines.append(f"* {name} {part}: code {band} fine {fine} {found['hz'] / 1e9:.4f} GHz, "
                         f"col {found['col_swing']:.4f} {found['col_drop']:.4f}, "
                         f"tail_bias {found['tail_bias']:.4f}, "
                         f"ckv {found['ckv_swing']:.4f} {found['ckv_drop']:.4f}")
    # One spare element, because ngspice can't index a vector of length one
    lines.append(f"let drive_rows = {len(rows)}")
    columns = [f"drive_{key}" for key in KEYS]
    columns += [f"drive_{part}_{figure}" for part in ("middle", "top")
                for figure in ("col_swing", "col_drop", "tail_bias", "ckv_swing", "ckv_drop")]
    lines += [f"let {column} = vector({len(rows) + 1})" for column in columns]
    for index, (name, key, parts) in enumerate(rows):
        values = list(key)
        for part in ("middle", "top"):
            found = parts[part][2]
            values += [found[figure] for figure in ("col_swing", "col_drop", "tail_bias", "ckv_swing", "ckv_drop")]
        lines += [f"let {column}[{index}] = {format_value(value)}" for column, value in zip(columns, values)]
    return "\n".join(lines) + "\n"


def format_value(value):
    if not math.isfinite(value):
        raise DriveError(f"value {value} is not finite")
    text = f"{value:.6g}"
    return f"({text})" if text.startswith("-") else text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", help="corners to measure, with commas between them (default: all)")
    parser.add_argument("--folder", default="build/divider_drive", help="folder for the runs")
    parser.add_argument("--table", default=str(TABLE), help="table to write")
    arguments = parser.parse_args()

    # Measure every corner
    corners = read_corners()
    names = arguments.corners.split(",") if arguments.corners else list(corners)
    folder = ROOT / arguments.folder
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text((MODELS.parent / ".spiceinit").read_text())
    rows = []
    failed = []
    for name in names:
        if name not in corners:
            raise DriveError(f"no corner {name}")
        progress(f"measuring at {name}")
        try:
            rows.append((name, corner_key(corners[name]), measure_corner(corners[name], folder)))
        except (DriveError, MeasureError) as error:
            progress(f"{name} failed: {error}")
            failed.append((name, str(error)))
    if not rows:
        raise DriveError("no corner measured")

    # Write the table
    table = Path(arguments.table)
    table.write_text(table_text(rows, failed, source_digest()))
    progress(f"wrote {table}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DriveError, MeasureError, OSError) as error:
        print(f"divider_drive: {error}", file=sys.stderr)
        sys.exit(1)
