"""Fine DAC deck on ideal stand-in cells"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "gen"))
import dac_deck  # noqa: E402

LSB = 20e-9
UNIT = 1023 * LSB / 3

STAND_INS = """\
.param vdd=1.2 vcc=2.5
.subckt bias_ptat vbn vcc vss
vbias vbn vss 1.0
.ends bias_ptat
.subckt dco_coarse_unit tail vbn gate vss
iunit tail vss dc {unit}
.ends dco_coarse_unit
.subckt dco_fine
+ {ports}
+ vbn tail VCC VDD VSS
bdac tail VSS i = {lsb} * ({weights}) / {{vdd}}
.ends dco_fine
"""


def stand_in_deck(unit=UNIT, lsb3_units=8):
    """The generated deck with its cells replaced by an ideal DAC and unit of known currents."""
    names = dac_deck.line_names()
    weights = dac_deck.design_weights()[:-1] + [lsb3_units]
    cells = STAND_INS.format(unit=f"{unit:.6g}", lsb=f"{LSB:.6g}", ports=" ".join(names),
                             weights=" + ".join(f"{weight} * v({name})" for name, weight in zip(names, weights)))
    lines = [line for line in dac_deck.deck().splitlines() if not line.startswith(".include")]
    return "\n".join(lines[:1] + cells.splitlines() + lines[1:]) + "\n"


def run_deck(tmp_path, text):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the deck cannot be checked")
    deck = tmp_path / "dac.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return result.stdout + result.stderr


def figure(log, name):
    values = re.findall(rf"^{name} = (\S+)", log, re.MULTILINE)
    return [float(value) for value in values]


def test_full_scale_of_three_units(tmp_path):
    print("running the DAC deck on an ideal DAC of three units")
    log = run_deck(tmp_path, stand_in_deck())
    assert figure(log, "dac_full_scale_units") == pytest.approx([3.0], abs=1e-3)
    assert figure(log, "dac_faults") == [0]
    assert figure(log, "dac_lsb_na") == pytest.approx([LSB * 1e9], rel=1e-3)


def test_full_scale_follows_the_unit(tmp_path):
    print("running the DAC deck with a unit of twice the current")
    log = run_deck(tmp_path, stand_in_deck(unit=2 * UNIT))
    assert figure(log, "dac_full_scale_units") == pytest.approx([1.5], abs=1e-3)


def test_dead_unit_gives_no_full_scale(tmp_path):
    print("running the DAC deck with a dead and a reversed unit")
    for unit in (0.0, -UNIT):
        log = run_deck(tmp_path, stand_in_deck(unit=unit))
        assert figure(log, "dac_full_scale_units") == []
        assert "the coarse unit drew no current" in log


def test_light_binary_cell_is_a_fault(tmp_path):
    print("running the DAC deck with lsb3 one unit light")
    log = run_deck(tmp_path, stand_in_deck(lsb3_units=7))
    assert figure(log, "dac_faults") == [1]
    assert "lsb3 weighs" in log
