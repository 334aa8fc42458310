"""Device voltage and ring frequency measurements"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import measure
from benches.measure import MeasureError

MOS_PAIRS = [("g", "s"), ("g", "d"), ("d", "s"), ("b", "g"), ("b", "d"), ("b", "s")]
EDGE_HYSTERESIS = 0.05
START_LEVEL = 0.1

# Normal ring swing on each side of ckv
# The stages hold about 0.3 V. A ring that relaxes swings over 1 V and one that stands
# still hardly moves, and neither gives a frequency.
SWING_LOW = 0.1
SWING_HIGH = 0.6


@dataclass
class Worst:
    value: float
    device: str
    block: str
    pair: str
    time: float


def read_raw(path):
    """Vectors of an ngspice binary raw file of one real analysis, keyed by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    try:
        count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
        flags = next(line for line in header if line.startswith("Flags:")).split(":")[1].split()
        start = header.index("Variables:") + 1
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{path}: garbled raw header") from None
    if "complex" in flags:
        raise MeasureError(f"{path}: complex data")
    names = []
    for line in header[start:start + count]:
        fields = line.split()
        if len(fields) < 3:
            raise MeasureError(f"{path}: bad variable line {line!r}")
        names.append(fields[1].lower())
    if len(names) != count or points < 2:
        raise MeasureError(f"{path}: {len(names)} of {count} variables, {points} points")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise MeasureError(f"{path}: {len(body)} bytes of values, {8 * count * points} expected")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: value not finite")
    wave = {}
    for index, name in enumerate(names):
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        wave[name] = values[:, index]
    if "time" not in wave or np.any(np.diff(wave["time"]) < 0):
        raise MeasureError(f"{path}: no increasing time axis")
    return wave


def node(wave, name):
    if name == "0":
        return np.zeros_like(wave["time"])
    if name not in wave:
        raise MeasureError(f"node {name} is not in the waveforms")
    values = wave[name]
    if len(values) != len(wave["time"]) or len(values) == 0:
        raise MeasureError(f"node {name} has an empty or short waveform")
    return values


def check_nodes(wave, devices):
    """Fail on any device pin whose node was not saved."""
    missing = sorted({pin for device in devices for pin in device.pins.values()
                      if pin != "0" and pin not in wave})
    if missing:
        raise MeasureError(f"{len(missing)} device nodes missing from the waveforms, "
                           f"first {', '.join(missing[:5])}")


def worst_vce(devices, wave, mask):
    """Largest collector-emitter voltage of every npn over the samples in mask."""
    if not devices:
        raise MeasureError("no npn to check")
    if not np.any(mask):
        raise MeasureError("no sample to check")
    time = wave["time"][mask]
    worst = None
    for device in devices:
        vce = node(wave, device.pins["c"])[mask] - node(wave, device.pins["e"])[mask]
        at = int(np.argmax(vce))
        if worst is None or vce[at] > worst.value:
            worst = Worst(float(vce[at]), device.path, device.block, "c-e", float(time[at]))
    return worst


def worst_mos(devices, wave, mask):
    """Largest voltage across any terminal pair of every MOS device over the samples in mask."""
    if not devices:
        raise MeasureError("no MOS device to check")
    if not np.any(mask):
        raise MeasureError("no sample to check")
    time = wave["time"][mask]
    worst = None
    for device in devices:
        for first, second in MOS_PAIRS:
            across = node(wave, device.pins[first])[mask] - node(wave, device.pins[second])[mask]
            at = int(np.argmax(np.abs(across)))
            if worst is None or abs(across[at]) > worst.value:
                pair = f"{first}-{second}" if across[at] >= 0 else f"{second}-{first}"
                worst = Worst(float(abs(across[at])), device.path, device.block, pair, float(time[at]))
    return worst


def ring_start(time, difference, level=START_LEVEL):
    found = measure.crossings(time, np.abs(difference), level, "rise")
    if len(found) == 0:
        raise MeasureError(f"the ring never reaches {level} V")
    return float(found[0])


def swing(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasureError(f"no samples between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return float(np.max(value[inside]) - np.min(value[inside]))


def read_frequency(time, positive, negative, start, stop, periods):
    """Frequency over the first whole periods after start, and the difference of its halves in %.

    The read fails when fewer periods fit before stop or when either side of ckv swings
    outside the normal range over them.
    """
    difference = positive - negative
    edges = measure.crossings(time, difference, 0.0, "rise", hysteresis=EDGE_HYSTERESIS)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < periods + 1:
        raise MeasureError(f"{len(edges)} rising edges between {start * 1e9:.3f} and {stop * 1e9:.3f} ns, "
                           f"{periods + 1} needed")
    edges = edges[:periods + 1]
    for side, values in (("ckv_p", positive), ("ckv_n", negative)):
        size = swing(time, values, edges[0], edges[-1])
        if not SWING_LOW <= size <= SWING_HIGH:
            raise MeasureError(f"{side} swings {size:.3f} V, outside {SWING_LOW} to {SWING_HIGH} V")
    half = periods // 2
    first = measure.frequency(edges[:half + 1])
    second = measure.frequency(edges[half:2 * half + 1])
    return measure.frequency(edges), 200 * abs(second - first) / (first + second), (edges[0], edges[-1])
