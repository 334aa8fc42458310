"""Netlist flattening of the area estimate"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests/cases/area_estimate_in.sp"

spec = importlib.util.spec_from_file_location("area_estimate", ROOT / "doc/area_estimate.py")
area_estimate = importlib.util.module_from_spec(spec)
spec.loader.exec_module(area_estimate)


def flat(path, name="top"):
    return area_estimate.flatten(area_estimate.read_netlists([path]), name)


def write(tmp_path, body):
    path = tmp_path / "case.sp"
    path.write_text("* case\n\n.subckt top a b VDD VSS\n" + body + "\n.ends top\n")
    return path


def test_devices_and_parameters():
    devices = flat(CASE)
    print(f"flattened {len(devices)} device lines")
    by_path = {"/".join(name for name, _ in device.path): device for device in devices}
    assert sorted(by_path) == ["xc", "xleft/xn", "xleft/xq", "xm", "xr", "xright/xn", "xright/xq"]

    # Check parameters passed down and multipliers
    left = dict(by_path["xleft/xn"].geometry)
    right = dict(by_path["xright/xn"].geometry)
    assert left["w"] == pytest.approx(2e-6) and left["ng"] == 2
    assert right["w"] == pytest.approx(1e-6)
    assert by_path["xleft/xn"].count == 1 and by_path["xright/xn"].count == 2
    assert by_path["xright/xq"].count == 2 and dict(by_path["xright/xq"].geometry) == {"nx": 2}
    assert by_path["xm"].count == 3

    # Check the continuation line and the wire load
    assert dict(by_path["xr"].geometry)["l"] == pytest.approx(10e-6)
    assert all(device.model != "c" for device in devices)


def test_footprint_sum():
    devices = flat(CASE)
    count, total = area_estimate.total(devices, lambda device: 1.0)
    print(f"{count} devices")
    assert count == 1 + 1 + 2 + 2 + 1 + 1 + 3
    assert total == pytest.approx(count)


def test_thick_oxide_mos(tmp_path):
    devices = flat(write(tmp_path, "xn a b VSS VSS sg13_hv_nmos w=0.3u l=1u\nxp a b VDD VDD sg13_hv_pmos w=1u l=0.5u ng=2"))
    print(f"read {[device.model for device in devices]}")
    assert [device.model for device in devices] == ["sg13_hv_nmos", "sg13_hv_pmos"]
    assert dict(devices[0].geometry)["l"] == pytest.approx(1e-6)
    assert dict(devices[1].geometry)["ng"] == 2
    assert [area_estimate.KINDS[device.model].pcell for device in devices] == ["nmosHV", "pmosHV"]


@pytest.mark.parametrize("body, message", [
    ("xn a b VSS VSS sg13_lv_nmos w=1u l=0.13u nf=2", "nf"),
    ("xr a VSS VSS rppd w=1u l=10u b=2", "b"),
    ("xq a b e VSS npn13G2", "needs nx"),
    ("xr a VSS rppd w=1u l=10u", "3 nodes"),
    ("r1 a b 1k", "not a kit device"),
    ("xu a b unknown_cell", "neither"),
    ("xn a b VSS VSS sg13_lv_nmos w={size} l=0.13u", "size"),
    ("xn a b VSS VSS sg13_lv_nmos w=1u l=0.13u m=1.5", "whole"),
])
def test_unread_forms_fail(tmp_path, body, message):
    print(f"expecting a failure on: {body}")
    with pytest.raises(area_estimate.NetlistError, match=message):
        flat(write(tmp_path, body))
