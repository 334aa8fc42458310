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
    ("benches/gen/power_deck.py", "benches/power.sp"),
]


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
