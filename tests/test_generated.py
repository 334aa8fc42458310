"""Generated SPICE files against their generators"""

import difflib
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# Generator and the file it writes
GENERATED = [
    ("benches/gen/dac_deck.py", "benches/dac.sp"),
    ("benches/gen/power_deck.py", "benches/power.sp"),
]

sys.path.insert(0, str(ROOT / "benches" / "gen"))
import dac_deck  # noqa: E402


@pytest.mark.parametrize("generator, target", GENERATED, ids=[target for _, target in GENERATED])
def test_generated_file_matches(generator, target):
    script = ROOT / generator
    committed = ROOT / target
    assert script.is_file(), f"{target}: generator {generator} is missing"
    assert committed.is_file(), f"{target}: file is missing"

    # Run the generator from the repository root
    result = subprocess.run([sys.executable, str(script)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, f"{target}: {generator} failed\n{result.stderr}"

    # Compare with the committed text
    expected = committed.read_text()
    if result.stdout != expected:
        diff = difflib.unified_diff(expected.splitlines(keepends=True), result.stdout.splitlines(keepends=True),
                                    fromfile=target, tofile=f"{generator} output", n=1)
        pytest.fail(f"{target} differs from the output of {generator}\n" + "".join(list(diff)[:40]))


# Fine DAC deck

def test_dac_binary_steps():
    print("checking the binary steps of the DAC deck")
    assert dac_deck.binary_steps() == [
        "weight[64]",
        "weight[65] - weight[64]",
        "weight[66] - weight[64] - weight[65]",
        "weight[67] - weight[64] - weight[65] - weight[66]",
    ]


def test_dac_design_weights_sum_to_full_scale():
    weights = dac_deck.design_weights()
    assert len(weights) == 67 and weights[63:] == [1, 2, 4, 8]
    assert sum(weights) == dac_deck.FULL_SCALE == 1023


@pytest.mark.parametrize("generator", ["dac_deck.py", "power_deck.py"])
def test_decks_end_with_their_cpu_record(generator):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "gen" / generator)], cwd=ROOT,
                            capture_output=True, text=True, check=True)
    lines = [line for line in result.stdout.splitlines() if line.strip()]
    assert lines[-3:] == ["rusage time", ".endc", ".end"], generator


# Power deck codes

def test_power_deck_codes_come_from_the_plant():
    sys.path.insert(0, str(ROOT))
    import power_deck
    from model.logic import split_code

    code, trim, band, fine = power_deck.preset()
    fines, rows = power_deck.plant_codes()
    print(f"power deck at search code {code} (trim {trim}, band {band}), fine {fine}")
    assert (trim, band) == split_code(code)
    assert rows[code][0] <= power_deck.TARGET_HZ <= rows[code][-1]
    found = power_deck.interpolate(power_deck.TARGET_HZ, rows[code], fines)
    assert abs(found - fine) <= 0.5
    deck = (ROOT / "benches" / "power.sp").read_text().splitlines()
    levels = {line.split()[0][1:]: line.split()[1] == "code_hi" for line in deck
              if line.startswith(("rband", "rtrim", "rmsb", "rlsb"))}
    assert sum(levels[f"band{index}"] for index in range(31)) == band
    assert sum(levels[f"trim{index}"] << index for index in range(3)) == trim
    assert 16 * sum(levels[f"msb{index}"] for index in range(63)) \
        + sum(levels[f"lsb{index}"] << index for index in range(4)) == fine


def test_power_deck_refuses_a_plant_of_bands(tmp_path):
    import power_deck

    plant = tmp_path / "plant.txt"
    plant.write_text("fine_codes 5 0 256 512 768 1023\nband 0 1 2 3 4 5\n")
    with pytest.raises(SystemExit):
        power_deck.plant_codes(plant)
