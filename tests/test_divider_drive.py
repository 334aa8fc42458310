"""Tests of the divider bench drive table"""

import re
from pathlib import Path

import numpy as np
import pytest

from benches.gen import divider_drive as drive
from benches.measure import MeasureError, read_wrdata

CASES = Path(__file__).parent / "cases"
VCC = 2.5
F_DCO = 3.0e9


def dco_wave(swing=0.3, drop=0.14, ckv_swing=0.28, ckv_drop=0.9, tail_bias=1.02, frequency=F_DCO,
             swing_n=None, periods=14, steps=100):
    """Sines on the four DCO nodes with known swing and midpoint."""
    time = np.arange(periods * steps + 1) / (steps * frequency)
    phase = 2 * np.pi * frequency * time + 0.3
    swing_n = swing if swing_n is None else swing_n
    return {
        "time": time,
        "v(xdco.xcore.col3_p)": VCC - drop + swing / 2 * np.sin(phase),
        "v(xdco.xcore.col3_n)": VCC - drop - swing_n / 2 * np.sin(phase),
        "v(ckv_p)": VCC - ckv_drop + ckv_swing / 2 * np.sin(phase),
        "v(ckv_n)": VCC - ckv_drop - ckv_swing / 2 * np.sin(phase),
        "v(xdco.xcore.tail_bias)": np.full_like(time, tail_bias),
    }


# Waveform measurement

def test_rising_crossings_of_a_ramp():
    time = np.linspace(0, 1, 11)
    signal = np.array([-1, 1, -1, -1, 1, 1, -1, 1, 1, 1, -1], dtype=float)
    edges = drive.rising_crossings(time, signal)
    assert edges == pytest.approx([0.05, 0.35, 0.65])


def test_measure_known_sines():
    print("measuring sines of known swing and midpoint")
    found = drive.measure(dco_wave(), VCC)
    assert found["hz"] == pytest.approx(F_DCO, rel=1e-4)
    assert found["col_swing"] == pytest.approx(0.3, rel=2e-3)
    assert found["col_drop"] == pytest.approx(0.14, abs=1e-3)
    assert found["ckv_swing"] == pytest.approx(0.28, rel=2e-3)
    assert found["ckv_drop"] == pytest.approx(0.9, abs=1e-3)
    assert found["tail_bias"] == pytest.approx(1.02)


def test_measure_swing_scales_and_drop_sign():
    half = drive.measure(dco_wave(swing=0.15, drop=0.2), VCC)
    assert half["col_swing"] == pytest.approx(0.15, rel=2e-3)
    assert half["col_drop"] == pytest.approx(0.2, abs=1e-3)
    faster = drive.measure(dco_wave(frequency=2 * F_DCO, periods=30), VCC)
    assert faster["hz"] == pytest.approx(2 * F_DCO, rel=1e-4)


def test_measure_rejects_unequal_sides_in_both_orders():
    with pytest.raises(MeasureError):
        drive.measure(dco_wave(swing=0.3, swing_n=0.2), VCC)
    with pytest.raises(MeasureError):
        drive.measure(dco_wave(swing=0.2, swing_n=0.3), VCC)


def test_measure_needs_settled_periods():
    with pytest.raises(MeasureError):
        drive.measure(dco_wave(periods=6), VCC)


def test_garbled_waveform_fails():
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "divider_drive_garbled.txt", drive.NODES)


# Code search

def test_next_code_moves_towards_target():
    band, fine = drive.next_code(18, 512, 2.9e9)
    assert (band, fine) > (18, 512)
    band, fine = drive.next_code(18, 512, 3.1e9)
    assert (band, fine) < (18, 512)
    assert drive.next_code(18, 512, 3.0e9) == (18, 512)


def test_next_code_secant_lands_on_a_straight_line():
    def line(x):
        return 2.0e9 + 1.0e6 * x

    tried = [(drive.position(18, 512), line(drive.position(18, 512))),
             (drive.position(20, 0), line(drive.position(20, 0)))]
    band, fine = drive.next_code(20, 0, tried[1][1], tried)
    assert line(drive.position(band, fine)) == pytest.approx(3.0e9, abs=1.0e6)


def test_next_code_stays_in_range():
    assert drive.next_code(59, 1000, 1e9) == (59, 1023)
    assert drive.next_code(0, 10, 9e9) == (0, 0)


# Corners and table

def test_corner_key_at_typ_and_slow():
    corners = drive.read_corners()
    assert drive.corner_key(corners["typ"]) == [27.0, 2.5, 1.2, 1.957, 260.0, 1.0, 1.0]
    slow = drive.corner_key(corners["slow"])
    assert slow[:3] == [105.0, 2.375, 1.14]
    assert slow[4] == 286.0 and slow[5] == 1.1 and slow[6] == 0.74


def test_every_corner_has_its_own_key():
    corners = drive.read_corners()
    keys = {tuple(drive.corner_key(corner)) for corner in corners.values()}
    assert len(keys) == len(corners)


def test_crossing_points_cover_every_signoff_corner():
    print("checking the crossing rows' points against the corners")
    corners = drive.read_corners()
    conditions = {drive.condition(corner) for corner in corners.values()}
    for name in ("typ", "slow", "fast"):
        corner = corners[name]
        for temp in (-20.0, 105.0):
            point = (corner["process"], corner.get("res", "typ"), corner.get("cap", "typ"),
                     corner.get("hbt", "typ"), temp, 1.14, 2.375)
            assert point in conditions, f"no corner at {name}, {temp} C, low supplies"
    cold = corners["typ_cold_low"]
    assert (cold["process"], cold["temp"], cold["vdd"], cold["params"]["vcc"]) == ("tt", -20, 1.14, 2.375)
    assert corners["fast_cold_low"]["hbt"] == "bcs"
    assert "slow_hot_low" not in corners and "fast_hot_low" in corners


def test_table_round_trip():
    found = {"hz": 3.0e9, "col_swing": 0.29, "col_drop": 0.14, "tail_bias": 1.02, "ckv_swing": 0.28,
             "ckv_drop": 0.9}
    top = dict(found, col_swing=0.31, hz=3.8e9)
    rows = [("typ", [27.0, 2.5, 1.2, 1.957, 260.0, 1.0, 1.0], {"middle": (18, 512, found), "top": (31, 1023, top)}),
            ("cold", [-20.0, 2.625, 1.26, 2.48, 234.0, 0.9, 1.26], {"middle": (19, 0, found), "top": (31, 1023, top)})]
    text = drive.table_text(rows, [("hot", "no ckv period")], "0" * 16)
    assert "* hot not measured: no ckv period" in text
    values = parse_table(text)
    assert values["drive_rows"] == [2]
    assert values["drive_temp"][:2] == [27.0, -20.0]
    assert values["drive_middle_col_swing"][:2] == [0.29, 0.29]
    assert values["drive_top_col_swing"][1] == 0.31


def test_committed_table_is_current():
    text = drive.TABLE.read_text()
    assert "Generated by benches/gen/divider_drive.py" in text.splitlines()[1]
    digest = re.search(r"sources ([0-9a-f]{16})", text)
    assert digest, "the table names no source digest"
    assert digest.group(1) == drive.source_digest(), \
        "the DCO or fixture sources changed since the table was measured; run benches/gen/divider_drive.py"


def test_committed_table_covers_every_corner():
    text = drive.TABLE.read_text()
    values = parse_table(text)
    count = int(values["drive_rows"][0])
    stored = {tuple(values[f"drive_{key}"][row] for key in drive.KEYS) for row in range(count)}
    unmeasured = set(re.findall(r"^\* (\w+) not measured: ", text, re.MULTILINE))
    for name, corner in drive.read_corners().items():
        assert tuple(drive.corner_key(corner)) in stored or name in unmeasured, f"no drive row for corner {name}"
        assert not (tuple(drive.corner_key(corner)) in stored and name in unmeasured)
    for name in ("typ", "slow", "fast"):
        assert name not in unmeasured, f"the sign-off corner {name} has no drive"
    for figure in ("col_swing", "ckv_swing"):
        for part in ("middle", "top"):
            swings = values[f"drive_{part}_{figure}"][:count]
            assert all(0.1 < swing < 0.6 for swing in swings)


def parse_table(text):
    """Vector values from the let lines of a drive table."""
    values = {}
    for line in text.splitlines():
        if line.startswith("*"):
            continue
        match = re.fullmatch(r"let (\w+)(?:\[(\d+)\])? = \(?(-?[0-9.e+-]+)\)?|let (\w+) = vector\((\d+)\)", line)
        assert match, f"unparsed table line {line!r}"
        if match.group(4):
            values[match.group(4)] = [0.0] * int(match.group(5))
        elif match.group(2) is None:
            values[match.group(1)] = [float(match.group(3))]
        else:
            values[match.group(1)][int(match.group(2))] = float(match.group(3))
    return values


def test_code_lines_split_the_search_code():
    print("code lines of search codes 0, 26 and 59")
    lines = drive.code_lines(26, 0, 1.2)
    assert "alter vtrim0 dc=1.2" in lines and "alter vtrim1 dc=1.2" in lines and "alter vtrim2 dc=0" in lines
    assert "alter vband13 dc=1.2" in lines and "alter vband14 dc=0" in lines
    top = drive.code_lines(59, 1023, 1.2)
    assert all(f"alter vtrim{bit} dc=1.2" in top for bit in range(3))
    assert "alter vband30 dc=1.2" in top
    bottom = drive.code_lines(0, 0, 1.2)
    assert not any(line.endswith("dc=1.2") for line in bottom)
