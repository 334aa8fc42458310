"""Model logic against the RTL"""

import random
import shutil
import subprocess
from pathlib import Path

import pytest

from model import logic

ROOT = Path(__file__).absolute().parent.parent
CASES = Path(__file__).parent / "cases"
HARNESS = ROOT / "tests" / "model" / "logic_tb.sv"
SEARCH_HARNESS = ROOT / "tests" / "model" / "band_search_tb.sv"
SEARCH_CASES = CASES / "logic_search.txt"


def model_codes(stimulus):
    """Lines the harness should write, from the model's filter and modulator."""
    lines = []
    loop_filter = logic.LoopFilter()
    # The filter alone takes any gear, including those the registers refuse
    gears = [110, 96, 37, 8]
    modulator, n_int = None, 24
    detect, lol = logic.LockDetect(), False
    capturing = holding = False
    for number, line in enumerate(stimulus.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        command, values = words[0], [int(word) for word in words[1:]]
        if command == "gears":
            gears = values
        elif command == "capture":
            capturing = bool(values[0])
        elif command == "hold":
            holding = bool(values[0])
        elif command == "load":
            loop_filter.load(*values)
        elif command == "step":
            early, high = values
            kp, ki = gears[:2] if high else gears[2:]
            loop_filter.step(bool(early), kp, ki, capturing, holding)
            lines.append(f"filter {loop_filter.band} {loop_filter.integral_code} {loop_filter.code} "
                         f"{int(loop_filter.rail_low)} {int(loop_filter.rail_high)}")
        elif command == "mode":
            detect.fractional = bool(values[0])
        elif command == "detect":
            track, early, integral_code, fine_code, railed, capture = values
            shift, shift_integral = 0, 0
            if not track:
                detect.restart(integral_code)
                detect.lock, detect.blank, lol = False, 0, False
            else:
                event = detect.step(bool(early), integral_code, bool(railed), fine_code, bool(capture))
                if event == "lock":
                    shift, shift_integral, lol = 1, detect.shift_integral, False
                elif event == "lol":
                    lol = True
            lines.append(f"detect {int(detect.lock)} {int(lol)} {shift} {shift_integral}")
        elif command == "ratio":
            n_int, num, den, fractional = values
            modulator = logic.Modulator(num, den, bool(fractional))
            lines.append(f"p {logic.program_word(n_int, 0)}")
        elif command == "divide":
            for _ in range(values[0]):
                lines.append(f"p {logic.program_word(n_int, modulator.step())}")
        else:
            raise ValueError(f"{stimulus}:{number}: unknown command {command}")
    return lines + ["done"]


def rtl_codes(stimulus, work):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is missing, so the RTL cannot be compared")
    vvp = work / "logic_tb.vvp"
    sources = [HARNESS, ROOT / "rtl" / "loop_filter.sv", ROOT / "rtl" / "decision_select.sv",
               ROOT / "rtl" / "dsm2.sv", ROOT / "rtl" / "lock_detect.sv"]
    subprocess.run(["iverilog", "-g2012", "-s", "logic_tb", "-o", str(vvp), *map(str, sources)],
                   check=True, capture_output=True, text=True)
    out = work / "codes.txt"
    result = subprocess.run(["vvp", "-n", str(vvp), f"+stimulus={stimulus}", f"+out={out}"],
                            capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout or not out.is_file():
        pytest.fail(f"the harness failed: {result.stdout}{result.stderr}")
    return out.read_text().split("\n")[:-1]


@pytest.mark.parametrize("case", ["logic_filter_mid", "logic_filter_rails", "logic_filter_nudge", "logic_dsm",
                                  "logic_detect", "logic_detect_integer"])
def test_model_matches_rtl(case, tmp_path):
    stimulus = CASES / f"{case}.txt"
    print(f"comparing model and RTL on {stimulus.name}")
    wanted = model_codes(stimulus)
    seen = rtl_codes(stimulus, tmp_path)
    assert seen[-1] == "done", "the harness output is cut short"
    for index, (rtl, model) in enumerate(zip(seen, wanted)):
        assert rtl == model, f"line {index + 1}: RTL '{rtl}', model '{model}'"
    assert len(seen) == len(wanted)


def test_garbled_stimulus_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("load 16 512\nstep 1 x\n")
    with pytest.raises(ValueError):
        model_codes(path)


def test_filter_saturates_and_nudges():
    print("nudge from the registered integral, threshold widened by one Ki step")
    loop_filter = logic.LoopFilter(5, 222)
    loop_filter.step(False, 110, 96)
    assert loop_filter.band == 4
    assert loop_filter.code == 222 + 341 + 110
    assert loop_filter.integral == (222 + 341) * 64 + 96
    loop_filter = logic.LoopFilter(5, 223)
    loop_filter.step(True, 110, 96)
    assert loop_filter.band == 5 and loop_filter.code == 223 - 110 and loop_filter.integral_code == 221
    loop_filter.step(True, 110, 96)
    assert loop_filter.band == 4 and loop_filter.code == 221 + 341 - 110
    loop_filter = logic.LoopFilter(20, 801)
    loop_filter.step(True, 110, 96)
    assert loop_filter.band == 21 and loop_filter.code == 801 - 341 - 110

    print("capture: no integral step, doubled proportional step, widening from the gear's Ki")
    loop_filter = logic.LoopFilter(5, 221)
    loop_filter.step(True, 110, 96, capture=True)
    assert loop_filter.band == 4 and loop_filter.integral == (221 + 341) * 64
    assert loop_filter.code == 221 + 341 - 220

    print("hold: no integral step, the gear's own proportional step, widening from the gear's Ki")
    loop_filter = logic.LoopFilter(5, 221)
    loop_filter.step(True, 110, 96, hold=True)
    assert loop_filter.band == 4 and loop_filter.integral == (221 + 341) * 64
    assert loop_filter.code == 221 + 341 - 110

    print("saturation at band 0")
    loop_filter = logic.LoopFilter(0, 0)
    loop_filter.step(True, 37, 8)
    assert loop_filter.rail_low and loop_filter.code == 0 and loop_filter.band == 0


def test_target_count_rounds_ties_up():
    assert logic.target_count(128, 24, 5, 48, True) == 192 + 1
    assert logic.target_count(64, 24, 1, 8, True) == 96 + 1
    assert logic.target_count(64, 24, 5, 48, False) == 96
    assert logic.check_preset(193, 192) == 512 + 92
    assert logic.check_preset(193, 206) is None
    assert logic.check_preset(193, 199) == 1
    assert logic.check_preset(199, 193) == 1022


def test_gears_refuse_a_nudge_past_the_opposite_threshold():
    print("a gear pair is taken only when 4*Kp + 3*ceil(Ki/64) stays within 681")
    assert logic.GEAR_REACH == 681
    logic.Gears(168, 96, 169, 40)
    logic.Gears(168, 192, 37, 4095)
    for values in ((169, 96, 37, 64), (168, 193, 37, 64), (110, 96, 170, 40), (110, 96, 169, 65),
                   (1023, 0, 37, 64), (110, 4096, 37, 64)):
        with pytest.raises(logic.LogicError):
            logic.Gears(*values)
    for fractional in (True, False):
        gears = logic.default_gears(fractional)
        assert max(logic.gear_reach(*gears.select(high)) for high in (True, False)) <= logic.GEAR_REACH


def read_searches(path):
    """Searches of a stimulus file: the ratio, the recount's count shift and 60 counts."""
    searches = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] != "search" or len(words) != 1 + 5 + 60:
            raise ValueError(f"{path}:{number}: not a search line with a ratio, a shift and 60 counts")
        values = [int(word) for word in words[1:]]
        if not all(0 <= count <= 1023 for count in values[5:]):
            raise ValueError(f"{path}:{number}: a count outside 0 to 1023")
        searches.append((tuple(values[:4]), values[4], values[5:]))
    if not searches:
        raise ValueError(f"{path}: no search")
    return searches


def model_search(ratio, shift, counts):
    """Lines the search harness should write, from the model's search and presets."""
    n_int, num, den, fractional = ratio
    ratio = (n_int, num, den, bool(fractional))
    search = logic.BandSearch(*ratio)
    lines = []
    while not search.done:
        code, window = search.code(), search.window()
        count = counts[code] * window // logic.CHECK_WINDOW
        lines.append(f"step {search.step_index} {code} {' '.join(map(str, logic.split_code(code)))} {window} "
                     f"{logic.target_count(window, *ratio)} {count}")
        search.record(count)
    chosen = search.chosen
    lines.append(f"chosen {chosen} {' '.join(map(str, logic.split_code(chosen)))}")

    # Check count, then the recount at the end code on the target's side
    target = logic.target_count(logic.CHECK_WINDOW, *ratio)
    check = counts[chosen]
    preset = logic.check_preset(target, check)
    if preset is None:
        code = logic.recount_code(target, check)
        lines.append(f"recount {code}")
        preset = logic.recount_preset(target, check + shift, code, check)
    lines.append("done 1" if preset is None else f"done 0 {preset}")
    return lines


def rtl_search(stimulus, work):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is missing, so the RTL cannot be compared")
    vvp = work / "band_search_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "band_search_tb", "-o", str(vvp), str(SEARCH_HARNESS),
                    str(ROOT / "rtl" / "band_search.sv")], check=True, capture_output=True, text=True)
    out = work / "search.txt"
    result = subprocess.run(["vvp", "-n", str(vvp), f"+stimulus={stimulus}", f"+out={out}"],
                            capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout or not out.is_file():
        raise RuntimeError(f"the search harness failed: {result.stdout}{result.stderr}")
    return out.read_text().split("\n")[:-1]


def compare_searches(stimulus, work):
    searches = read_searches(stimulus)
    wanted = [line for search in searches for line in model_search(*search)] + ["done"]
    seen = rtl_search(stimulus, work)
    assert seen[-1] == "done", "the harness output is cut short"
    for index, (rtl, model) in enumerate(zip(seen, wanted)):
        assert rtl == model, f"line {index + 1}: RTL '{rtl}', model '{model}'"
    assert len(seen) == len(wanted)
    return wanted


def test_split_code():
    print("every search code splits into 4*trim + band, bands 14 to 17 from code 14 to 45")
    assert logic.SEARCH_CODE_MAX == 59
    pairs = [logic.split_code(code) for code in range(60)]
    assert all(4 * trim + band == code for code, (trim, band) in enumerate(pairs))
    assert all(0 <= trim <= 7 and 0 <= band <= 31 for trim, band in pairs)
    assert all(trim == 0 for trim, _ in pairs[:14]) and all(trim == 7 for trim, _ in pairs[46:])
    assert all(14 <= band <= 17 for _, band in pairs[14:46])
    assert [logic.split_code(code) for code in (0, 13, 14, 17, 18, 45, 46, 59)] == \
        [(0, 0), (0, 13), (0, 14), (0, 17), (1, 14), (7, 17), (7, 18), (7, 31)]
    for code in (-1, 60, 63, 16.0):
        with pytest.raises(logic.LogicError):
            logic.split_code(code)


def test_search_probes_and_choice():
    print("every step reads slow: probes 32, 48, 56, 60, 62 and 63, counted at 59 from the fourth step")
    search = logic.BandSearch(24, 5, 48, True)
    codes, windows = [], []
    while not search.done:
        codes.append(search.code())
        windows.append(search.window())
        search.record(0)
    assert codes == [32, 48, 56, 59, 59, 59] and search.sar == 63 and search.chosen == 59
    assert windows == [32, 32, 64, 64, 128, 128] and sum(windows) == 448

    print("every step reads fast: code 0, never counted")
    search = logic.BandSearch(24, 5, 48, True)
    while not search.done:
        search.record(1000)
    assert search.sar == 0 and search.chosen == 0

    print("a 32-cycle distance of 1 weighs as 4 on the 128-cycle scale, and a tie goes to the later step")
    search = logic.BandSearch(24, 0, 48, False)
    for count in (48 - 1, 48 + 2, 96 + 3, 96 - 4, 192 + 4, 192 - 5):
        search.record(count)
    assert search.best == (4, 38) and search.chosen == 38
    with pytest.raises(logic.LogicError):
        search.code()


def test_model_search_matches_rtl(tmp_path):
    print(f"comparing model and RTL searches on {SEARCH_CASES.name}")
    wanted = compare_searches(SEARCH_CASES, tmp_path)

    # The cases must reach both ends, probes above 59 and every window
    steps = [line.split() for line in wanted if line.startswith("step ")]
    chosen = [int(line.split()[1]) for line in wanted if line.startswith("chosen ")]
    probes_above = [int(words[2]) for words in steps if int(words[1]) >= 3 and int(words[2]) == 59]
    assert 0 in chosen and 59 in chosen and probes_above
    assert {int(words[5]) for words in steps} == {32, 64, 128}
    assert any(line.startswith("recount 1") for line in wanted) and any(line == "recount 1022" for line in wanted)
    assert "done 1" in wanted and any(line.startswith("done 0") for line in wanted)
    print(f"{len(chosen)} searches agree")


def test_random_searches_match_rtl(tmp_path):
    generator = random.Random(5)
    lines = []
    for _ in range(200):
        n_int = generator.randrange(16, 32)
        den = generator.choice([1, 2, 3, 48, 1000, generator.randrange(1, 65536)])
        ratio = (n_int, generator.randrange(den), den, generator.randrange(2))
        target = logic.target_count(128, n_int, ratio[1], den, bool(ratio[3]))
        if generator.random() < 0.5:
            counts = [min(1023, max(0, target + generator.randint(-6, 6))) for _ in range(60)]
        else:
            start, gain = generator.uniform(-250, 30), generator.uniform(1.0, 8.0)
            counts = [min(1023, max(0, int(target + start + gain * code))) for code in range(60)]
        lines.append("search " + " ".join(map(str, (*ratio, generator.randint(-3, 3), *counts))))
    stimulus = tmp_path / "searches.txt"
    stimulus.write_text("\n".join(lines) + "\n")
    print(f"comparing {len(lines)} random searches")
    compare_searches(stimulus, tmp_path)


def test_garbled_search_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("search 24 5 48 1 0 " + " ".join(["200"] * 59) + "\n")
    with pytest.raises(ValueError):
        read_searches(path)
    with pytest.raises(RuntimeError):
        rtl_search(path, tmp_path)
    path.write_text("")
    with pytest.raises(ValueError):
        read_searches(path)
