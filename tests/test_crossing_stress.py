"""Crossing bench device voltages and frequency reads"""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches.crossing import bench, deck, stress
from benches.crossing.netlist import Device
from benches.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"


def npn(path, collector, emitter):
    return Device(path, "npn13g2", "xtop", {"c": collector, "b": "base", "e": emitter, "bn": "0"})


def mos(path, drain, gate, source, bulk):
    return Device(path, "sg13_lv_nmos", "xtop", {"d": drain, "g": gate, "s": source, "b": bulk})


def wave_of(**nodes):
    time = np.linspace(0, 1e-9, 101)
    wave = {"time": time}
    for name, values in nodes.items():
        wave[name] = np.broadcast_to(np.asarray(values, dtype=float), time.shape).copy()
    return wave


def pulse(time, high, low, at):
    return np.where(np.abs(time - at) < 1e-12, high, low)


ALL = np.ones(101, dtype=bool)


# Collector-emitter voltage

def test_worst_vce_of_known_waveforms():
    print("two npn with known peaks")
    time = np.linspace(0, 1e-9, 101)
    wave = wave_of(c1=pulse(time, 2.2, 1.8, 0.4e-9), e1=0.6, c2=1.5, e2=0.2)
    worst = stress.worst_vce([npn("xtop.xq1", "c1", "e1"), npn("xtop.xq2", "c2", "e2")], wave, ALL)
    assert worst.value == pytest.approx(1.6)
    assert worst.device == "xtop.xq1"
    assert worst.time == pytest.approx(0.4e-9)
    assert worst.pair == "c-e"


@pytest.mark.parametrize("first", [0, 1])
def test_worst_vce_in_both_orders(first):
    print(f"the larger device listed {'first' if first == 0 else 'second'}")
    wave = wave_of(c1=1.55, e1=0.0, c2=1.45, e2=0.0)
    devices = [npn("xtop.big", "c1", "e1"), npn("xtop.small", "c2", "e2")]
    if first:
        devices.reverse()
    worst = stress.worst_vce(devices, wave, ALL)
    assert worst.device == "xtop.big"
    assert worst.value == pytest.approx(1.55)


def test_reversed_vce_is_not_taken_for_a_large_one():
    print("an npn with its emitter 1.9 V above its collector")
    wave = wave_of(c1=0.1, e1=2.0, c2=1.2, e2=0.2)
    worst = stress.worst_vce([npn("xtop.reversed", "c1", "e1"), npn("xtop.normal", "c2", "e2")], wave, ALL)
    assert worst.device == "xtop.normal"
    assert worst.value == pytest.approx(1.0)


def test_ground_pin_reads_zero():
    wave = wave_of(c1=1.3)
    worst = stress.worst_vce([npn("xtop.xq", "c1", "0")], wave, ALL)
    assert worst.value == pytest.approx(1.3)


def test_mask_limits_the_samples():
    print("a peak outside the window is not counted")
    time = np.linspace(0, 1e-9, 101)
    wave = wave_of(c1=pulse(time, 3.0, 1.0, 0.1e-9), e1=0.0)
    late = time > 0.5e-9
    assert stress.worst_vce([npn("xtop.xq", "c1", "e1")], wave, late).value == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        stress.worst_vce([npn("xtop.xq", "c1", "e1")], wave, np.zeros(101, dtype=bool))


# Voltage across MOS pins

def test_worst_mos_pair_and_its_sign():
    print("a pmos-like device with its source 1.35 V above its gate")
    wave = wave_of(d=1.0, g=0.9, s=2.25, b=2.25, d2=0.6, g2=1.2, s2=0.0, b2=0.0)
    devices = [mos("xtop.xm1", "d", "g", "s", "b"), mos("xtop.xm2", "d2", "g2", "s2", "b2")]
    worst = stress.worst_mos(devices, wave, ALL)
    assert worst.device == "xtop.xm1"
    assert worst.value == pytest.approx(1.35)
    assert worst.pair in ("s-g", "b-g")


@pytest.mark.parametrize("first", [0, 1])
def test_worst_mos_in_both_orders(first):
    wave = wave_of(d1=1.31, g1=0.0, s1=0.0, b1=0.0, d2=1.2, g2=1.2, s2=0.0, b2=0.0)
    devices = [mos("xtop.high", "d1", "g1", "s1", "b1"), mos("xtop.low", "d2", "g2", "s2", "b2")]
    if first:
        devices.reverse()
    worst = stress.worst_mos(devices, wave, ALL)
    assert worst.device == "xtop.high"
    assert worst.value == pytest.approx(1.31)
    assert worst.pair in ("d-g", "d-s", "d-b")


@pytest.mark.parametrize("pair", stress.MOS_PAIRS)
def test_every_pin_pair_is_read(pair):
    print(f"only {pair[0]} and {pair[1]} apart")
    levels = {"d": 0.0, "g": 0.0, "s": 0.0, "b": 0.0}
    levels[pair[0]] = 0.7
    levels[pair[1]] = -0.7
    wave = wave_of(**levels)
    worst = stress.worst_mos([mos("xtop.xm", "d", "g", "s", "b")], wave, ALL)
    assert worst.value == pytest.approx(1.4)
    assert worst.pair == f"{pair[0]}-{pair[1]}"


# Missing and garbled inputs

def test_missing_node_fails():
    wave = wave_of(c1=1.0)
    with pytest.raises(MeasureError, match="e1"):
        stress.check_nodes(wave, [npn("xtop.xq", "c1", "e1")])
    with pytest.raises(MeasureError):
        stress.worst_vce([npn("xtop.xq", "c1", "e1")], wave, ALL)


def test_empty_waveform_fails():
    wave = {"time": np.zeros(0), "c1": np.zeros(0), "e1": np.zeros(0)}
    with pytest.raises(MeasureError):
        stress.worst_vce([npn("xtop.xq", "c1", "e1")], wave, np.zeros(0, dtype=bool))


def test_no_devices_fails():
    with pytest.raises(MeasureError):
        stress.worst_vce([], wave_of(c1=1.0), ALL)
    with pytest.raises(MeasureError):
        stress.worst_mos([], wave_of(c1=1.0), ALL)


@pytest.fixture(scope="module")
def ring_raw(tmp_path_factory):
    """Binary raw file of the small ring deck, written by ngspice for this run."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so the raw file reader cannot be checked")
    folder = tmp_path_factory.mktemp("ring")
    shutil.copy(CASES / "crossing_ring.sp", folder / "crossing_ring.sp")
    result = subprocess.run(["ngspice", "-b", "crossing_ring.sp"], cwd=folder, capture_output=True, text=True)
    raw = folder / "crossing_ring.raw"
    if result.returncode != 0 or not raw.is_file():
        pytest.fail(f"ngspice did not write the raw file:\n{result.stdout}{result.stderr}")
    return raw


def test_raw_file_of_a_known_run(ring_raw):
    print("reading a binary raw file written by ngspice")
    wave = stress.read_raw(ring_raw)
    assert set(wave) == {"time", "ckv_p", "ckv_n", "mid"}
    assert wave["time"][0] == 0
    assert wave["time"][-1] == pytest.approx(2e-9)
    assert np.allclose(wave["mid"], 1.25)
    assert np.max(wave["ckv_p"]) == pytest.approx(1.9, abs=2e-3)
    assert np.min(wave["ckv_n"]) == pytest.approx(1.3, abs=2e-3)


def test_truncated_raw_file_fails(tmp_path, ring_raw):
    data = ring_raw.read_bytes()
    (tmp_path / "short.raw").write_bytes(data[:-100])
    with pytest.raises(MeasureError, match="bytes"):
        stress.read_raw(tmp_path / "short.raw")


def test_raw_file_without_values_fails(tmp_path, ring_raw):
    text = ring_raw.read_bytes()
    (tmp_path / "header.raw").write_bytes(text[:text.find(b"Binary:")])
    with pytest.raises(MeasureError):
        stress.read_raw(tmp_path / "header.raw")
    with pytest.raises(MeasureError):
        stress.read_raw(tmp_path / "absent.raw")


def test_raw_copy_reads_the_same(tmp_path, ring_raw):
    shutil.copy(ring_raw, tmp_path / "copy.raw")
    assert np.array_equal(stress.read_raw(tmp_path / "copy.raw")["mid"], stress.read_raw(ring_raw)["mid"])


# Frequency reads

def ring(frequency, stop, amplitude=0.15, steps=60):
    time = np.arange(0, stop, 1 / (steps * frequency))
    phase = 2 * np.pi * frequency * time
    return time, 1.6 + amplitude * np.sin(phase), 1.6 - amplitude * np.sin(phase)


def test_read_frequency_of_a_known_ring():
    print("20 periods of a 3.2 GHz ring")
    time, positive, negative = ring(3.2e9, 10e-9)
    value, halves, window = stress.read_frequency(time, positive, negative, 1e-9, 10e-9, 20)
    assert value == pytest.approx(3.2e9, rel=1e-4)
    assert halves < 0.01
    assert window[0] >= 1e-9
    assert window[1] - window[0] == pytest.approx(20 / 3.2e9, rel=1e-4)


def test_read_needs_its_periods():
    time, positive, negative = ring(2e9, 8e-9)
    with pytest.raises(MeasureError, match="rising edges"):
        stress.read_frequency(time, positive, negative, 1e-9, 8e-9, 20)


def test_relaxing_ring_gives_no_frequency():
    print("a ring that swings 1.4 V a side")
    time, positive, negative = ring(0.5e9, 50e-9, amplitude=0.7)
    with pytest.raises(MeasureError, match="swings"):
        stress.read_frequency(time, positive, negative, 1e-9, 50e-9, 20)


def test_ring_start():
    print("a 0.3 V ring growing over 2 ns reaches 0.1 V at its first peak after 0.667 ns")
    time, positive, negative = ring(3e9, 4e-9)
    grow = np.clip(time / 2e-9, 0, 1)
    start = stress.ring_start(time, grow * (positive - negative))
    assert 2e-9 / 3 < start < 0.75e-9
    with pytest.raises(MeasureError):
        stress.ring_start(time, np.zeros_like(time))


# Places of one deck

def judged(divider_peak_at):
    """One segment of a settled 3 GHz ring with a divider npn that peaks once."""
    segment = deck.Segment((7, 31, 1023), 0.0, 20e-9, 5e-9, 3e9)
    time, positive, negative = ring(3e9, 20e-9 + 1e-12, steps=50)
    time[0] = 0.0
    ramped = next(iter(deck.RAMPED_BLOCKS))
    devices = [Device("xdco.xq", "npn13g2", "xdco", {"c": "c1", "b": "b", "e": "0", "bn": "0"}),
               Device(f"{ramped}.xq", "npn13g2", ramped, {"c": "c2", "b": "b", "e": "0", "bn": "0"}),
               mos("xdco.xm", "c1", "0", "0", "0")]
    wave = {"time": time, "ckv_p": positive, "ckv_n": negative, "c1": np.full_like(time, 1.4),
            "c2": np.where(np.abs(time - divider_peak_at) < 0.1e-12 + 3e-12, 2.5, 1.0), "b": np.zeros_like(time)}
    return bench.judge(wave, devices, [segment], 1 / 150e9)


def test_judge_reads_the_ring_and_the_worst_device():
    print("a divider npn at 2.5 V at 15 ns, inside the read")
    frequencies, worst = judged(15e-9)
    assert frequencies[(7, 31, 1023)] == pytest.approx(3e9, rel=1e-4)
    vce = [found for figure, found, _ in worst if figure == "vce_max_v"]
    assert max(found.value for found in vce) == pytest.approx(2.5)
    assert max(vce, key=lambda found: found.value).device.endswith(".xq")


def test_judge_skips_the_ramped_blocks_before_they_settle():
    print("the same peak before the ramped VDD has settled")
    _, worst = judged(deck.CMOS_SETTLE - 1e-9)
    vce = [found for figure, found, _ in worst if figure == "vce_max_v"]
    assert max(found.value for found in vce) == pytest.approx(1.4)
