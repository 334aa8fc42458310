"""Tests of the bias bench figures on a stand-in bias cell"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
PDK_ROOT = os.environ.get("PDK_ROOT_IHP", "/opt/pdk")
MODELS = Path(PDK_ROOT) / "ihp-sg13g2/libs.tech/ngspice/models"
SPICEINIT = Path(PDK_ROOT) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
CORNER = ["mos_tt", "mos_tt", "res_typ", "cap_typ", "hbt_typ", "dio_tt"]
LIBS = ["cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib", "cornerDIO.lib"]


def run_bench(tmp_path, cell=None, **params):
    """Run benches/bias.sp at typ, 27 C and 2.5 V on the stand-in and return its figures."""
    settings = {"slope": 0.0, "drive_ie": 3e-6, "ref_ie": 1e-6, "drive_vce": 0.5, "ref_vce": 0.5,
                "drive_slope": 0.0, "ref_bump": 0.0}
    settings.update(params)
    bench = (ROOT / "benches/bias.sp").read_text().split("\n", 1)[1]
    header = ["* bias bench on a stand-in"]
    header += [f".lib {MODELS / lib} {section}" for lib, section in zip(LIBS, CORNER)]
    header += [".temp 27", ".param vdd=1.2", ".param vcc=2.5"]
    header += [f".param {name}={value}" for name, value in settings.items()]
    header.append(".include standin.sp")
    (tmp_path / "standin.sp").write_text(cell or (CASES / "bias_standin.sp").read_text())
    (tmp_path / "run.sp").write_text("\n".join(header) + "\n" + bench)
    shutil.copy(SPICEINIT, tmp_path / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT)
    print(f"bias bench: running the stand-in with {settings}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, env=env,
                            capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.M)}
    errors = [line for line in log.splitlines() if line.startswith("Error")]
    return figures, errors


def test_split_takes_the_drive_side(tmp_path):
    figures, errors = run_bench(tmp_path)
    assert not errors
    assert figures["stage2_split_pct"] == pytest.approx(75, abs=1)


def test_split_follows_a_swap(tmp_path):
    figures, errors = run_bench(tmp_path, drive_ie=1e-6, ref_ie=3e-6)
    assert not errors
    assert figures["stage2_split_pct"] == pytest.approx(25, abs=1)


def test_supply_figure_has_the_sign_and_size_of_the_slope(tmp_path):
    rising, errors = run_bench(tmp_path, slope=0.02)
    assert not errors
    falling, errors = run_bench(tmp_path, slope=-0.02)
    assert not errors
    flat, errors = run_bench(tmp_path)
    assert not errors

    # 5 mV of vbn over 0.25 V moves the unit current by about 2.5%, about 10%/V
    assert 6 < rising["unit_supply_pct_per_v"] - flat["unit_supply_pct_per_v"] < 14
    assert -14 < falling["unit_supply_pct_per_v"] - flat["unit_supply_pct_per_v"] < -6


def test_worst_vce_is_found_in_either_device(tmp_path):
    drive_worst, errors = run_bench(tmp_path, drive_vce=1.234, ref_vce=0.9)
    assert not errors
    ref_worst, errors = run_bench(tmp_path, drive_vce=0.9, ref_vce=1.345)
    assert not errors
    assert drive_worst["npn_vce_max_v"] == pytest.approx(1.234, abs=1e-3)
    assert ref_worst["npn_vce_max_v"] == pytest.approx(1.345, abs=1e-3)


def test_worst_vce_is_found_in_either_run(tmp_path):
    steady_worst, errors = run_bench(tmp_path, drive_vce=1.0, drive_slope=2.0, ref_vce=0.9)
    assert not errors
    ramp_worst, errors = run_bench(tmp_path, ref_vce=0.9, ref_bump=0.6)
    assert not errors

    # drive peaks at 2.625 V in the dc sweep only, and the step lands inside the fast ramp only
    assert steady_worst["npn_vce_max_v"] == pytest.approx(1.25, abs=2e-3)
    assert ramp_worst["npn_vce_max_v"] == pytest.approx(1.5, abs=2e-3)


def test_missing_node_fails(tmp_path):
    cell = (CASES / "bias_standin.sp").read_text().replace("vwide wide_c wide_e 0.5\n", "")
    figures, errors = run_bench(tmp_path, cell=cell)
    assert errors
