"""Generated SPICE files against their generators"""

import difflib
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# Generator and the file it writes
GENERATED = [
    ("benches/gen/dco_deck.py", "benches/dco.sp"),
    ("benches/gen/dac_deck.py", "benches/dac.sp"),
    ("benches/gen/power_deck.py", "benches/power.sp"),
]

sys.path.insert(0, str(ROOT / "benches" / "gen"))
import dac_deck  # noqa: E402
import dco_deck  # noqa: E402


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


# DCO schedule

def test_dco_windows_hold_their_periods_at_the_slowest_corner():
    print("checking the dco read windows")
    steps, starts, ends = dco_deck.schedule()
    codes = dco_deck.codes()
    assert len(codes) == 64 and codes[0] == (0, 0) and codes[-1] == (31, 1023)
    for run in dco_deck.runs():
        assert steps[run[0]] == 0
        for position, index in enumerate(run):
            period = 1 / (dco_deck.SLOW_SHARE * dco_deck.guess(*codes[index]))
            assert ends[index] - starts[index] == pytest.approx((dco_deck.PERIODS + 1) * period)
            settle = starts[index] - steps[index]
            if position:
                assert settle == pytest.approx(dco_deck.BAND_SETTLE)
            else:
                assert settle in (dco_deck.START_SETTLE, dco_deck.KICK_SETTLE)
            if position:
                assert steps[index] == ends[run[position - 1]]
                assert codes[index][0] == codes[run[position - 1]][0] + 1


def test_dco_band_lines_follow_the_code_order():
    print("checking the band line schedules against the code order")
    steps, _, _ = dco_deck.schedule()
    codes = dco_deck.codes()
    run = dco_deck.runs()[3]
    alters = dco_deck.line_schedules(run, steps)
    assert alters[0] == "alter @vband0[pwl] = [ 0 $&code_high ]"
    assert alters[15] == "alter @vband15[pwl] = [ 0 $&code_high ]"
    for line in (16, 23, 30):
        # Line L goes high as the band steps from L to L + 1
        numbers = alters[line].split("[ ")[1].split(" ]")[0].split()
        assert float(numbers[2]) == pytest.approx(steps[codes.index((line + 1, 1023))], rel=1e-5)
        assert numbers[1::2] == ["0", "0", "$&code_high"]
    assert alters[dco_deck.BANDS] == "alter @vmsb0[pwl] = [ 0 $&code_high ]"
    low = dco_deck.line_schedules(dco_deck.runs()[0], steps)
    assert low[dco_deck.BANDS] == "alter @vmsb0[pwl] = [ 0 0 ]"


def test_dco_step_covers_the_fastest_code_of_each_run():
    text = dco_deck.control()
    trans = [line for line in text.splitlines() if line.startswith("tran ")]
    assert len(trans) == len(dco_deck.runs())
    for tran, run in zip(trans, dco_deck.runs()):
        step = float(tran.split()[1])
        fastest = dco_deck.FAST_SHARE * max(dco_deck.guess(*dco_deck.codes()[index]) for index in run)
        assert step * fastest * dco_deck.STEPS_PER_PERIOD == pytest.approx(1, rel=1e-3)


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


@pytest.mark.parametrize("generator", ["dco_deck.py", "dac_deck.py", "power_deck.py"])
def test_decks_end_with_their_cpu_record(generator):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "gen" / generator)], cwd=ROOT,
                            capture_output=True, text=True, check=True)
    lines = [line for line in result.stdout.splitlines() if line.strip()]
    assert lines[-3:] == ["rusage time", ".endc", ".end"], generator
