"""Finger merging of extracted netlists"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_parallel_fingers_merge(tmp_path):
    target = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, str(ROOT / "layout/merge_fingers.py"),
                             str(ROOT / "tests/cases/merge_fingers_in.spice"), str(target)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = target.read_text().splitlines()
    devices = [line.split() for line in lines if line.startswith("X")]

    # One source with m=2 and the switch untouched
    assert len(devices) == 2
    source = next(fields for fields in devices if "w=0.25u" in fields)
    assert source[1:6] == ["VSS", "g", "a", "VSS", "sg13_lv_nmos"]
    params = dict(item.split("=", 1) for item in source[6:])
    assert params["m"] == "2"

    # Junctions on each net summed, then spread over m
    assert abs(float(params["ad"]) - (62.5e-15 + 62.5e-15) / 2) < 1e-20
    assert abs(float(params["as"]) - (0.1075e-12 + 62.5e-15) / 2) < 1e-20
    assert any(line.startswith("Cw0 a VSS") for line in lines)
