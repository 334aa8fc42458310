"""Shared DCO fixture"""

import subprocess
import sys
from pathlib import Path

from benches.loop import loop

ROOT = Path(__file__).resolve().parent.parent


def test_fixture_matches_generator():
    print("writing the fixture from benches/gen/dco_deck.py")
    result = subprocess.run([sys.executable, "benches/gen/dco_deck.py", "--fixture"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout == (ROOT / "benches" / "dco_fixture.inc").read_text(), \
        "benches/dco_fixture.inc differs from the output of benches/gen/dco_deck.py --fixture"


def test_loop_includes_the_fixture():
    class Corner:
        def deck_start(self, title):
            return [title]

    lines = loop.dco_deck(Corner(), "title")
    assert f".include {loop.DCO_FIXTURE}" in lines
    assert loop.DCO_FIXTURE == ROOT / "benches" / "dco_fixture.inc"


def test_fixture_drives_every_code_line_once():
    text = (ROOT / "benches" / "dco_fixture.inc").read_text()
    for line in loop.CODE_LINES:
        assert text.count(f"\nv{line} {line}_drive 0 0\n") == 1, line
        assert text.count(f"\nr{line} {line}_drive {line} 1k\n") == 1, line


def test_guess_frequency_from_fixture():
    low = loop.guess_frequency(0, 0)
    high = loop.guess_frequency(31, 1023)
    assert 1.5e9 < low < 2.5e9
    assert 3.5e9 < high < 4.5e9
    assert loop.guess_frequency(16, 512) > loop.guess_frequency(16, 511)
