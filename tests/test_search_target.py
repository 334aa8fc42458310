"""Band search targets from q = floor(16*num/den)"""

import random
import shutil
import subprocess
from pathlib import Path

import pytest

from model import logic

ROOT = Path(__file__).absolute().parent.parent
HARNESS = ROOT / "tests" / "model" / "search_target_tb.sv"


def rounded(window, num, den):
    """round((W/16)*num/den) with ties up, from the exact quotient."""
    return (2 * window * num + 16 * den) // (32 * den)


def tie_neighbours(den):
    """Numerators next to every tie and every step of q for this den."""
    nums = set()
    for k in range(32):
        edge = k * den // 32
        nums.update(edge + offset for offset in (-1, 0, 1, 2))
    return sorted(num for num in nums if 0 <= num < den)


def ratios(small_den, large_dens, seed=1):
    generator = random.Random(seed)
    for den in range(1, small_den + 1):
        for num in range(den):
            yield num, den
    for den in generator.sample(range(small_den + 1, 65536), large_dens):
        nums = set(tie_neighbours(den)) | {generator.randrange(den) for _ in range(16)} | {den - 1}
        for num in sorted(nums):
            yield num, den


def test_rounding_shifts_match_exact_rounding():
    print("comparing floor((q + 4)/8), floor((q + 2)/4) and floor((q + 1)/2) with exact rounding")
    checked = 0
    for num, den in ratios(1024, 4000):
        for window in (32, 64, 128):
            fraction = logic.target_count(window, 0, num, den, True)
            assert fraction == rounded(window, num, den), f"W = {window}, num/den = {num}/{den}"
            checked += 1
    print(f"{checked} targets agree")


def test_integer_mode_has_no_fraction():
    assert logic.target_count(32, 24, 5, 48, False) == 48
    assert logic.target_count(64, 24, 5, 48, False) == 96
    assert logic.target_count(128, 31, 1, 2, False) == 248
    for window in (16, 48, 256):
        with pytest.raises(logic.LogicError):
            logic.target_count(window, 24, 5, 48, True)


def test_short_window_ties_round_up():
    print("2*num/den rounds 1/4 to 1 and just under 1/4 to 0")
    assert logic.target_count(32, 24, 1, 4, True) == 48 + 1
    assert logic.target_count(32, 24, 24, 100, True) == 48
    assert logic.target_count(32, 24, 3, 4, True) == 48 + 2
    assert logic.target_count(32, 24, 5, 48, True) == 48


def test_rtl_targets_match_model(tmp_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is missing, so the RTL cannot be compared")
    generator = random.Random(2)
    cases = [(generator.randrange(17, 30), num, den, 1) for num, den in ratios(64, 200, seed=3)]
    cases += [(n_int, 5, 48, 0) for n_int in range(16, 32)]
    stimulus = tmp_path / "ratios.txt"
    stimulus.write_text("".join(f"{n_int} {num} {den} {frac}\n" for n_int, num, den, frac in cases))
    print(f"running {len(cases)} ratios through band_search")

    vvp = tmp_path / "search_target_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "search_target_tb", "-o", str(vvp), str(HARNESS),
                    str(ROOT / "rtl" / "band_search.sv")], check=True, capture_output=True, text=True)
    out = tmp_path / "targets.txt"
    result = subprocess.run(["vvp", "-n", str(vvp), f"+stimulus={stimulus}", f"+out={out}"],
                            capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout or not out.is_file():
        pytest.fail(f"the harness failed: {result.stdout}{result.stderr}")
    lines = out.read_text().split("\n")[:-1]
    assert lines[-1] == "done", "the harness output is cut short"
    assert len(lines) == len(cases) + 1

    for (n_int, num, den, frac), line in zip(cases, lines):
        wanted = [logic.target_count(window, n_int, num, den, bool(frac)) for window in (32, 64, 128)]
        assert [int(word) for word in line.split()] == wanted, f"{n_int} + {num}/{den}, frac {frac}"
