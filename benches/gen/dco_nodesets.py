#!/usr/bin/env python3
"""DCO fixture nodeset writer"""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import dco_deck  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
LIBS = [("cornerMOSlv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ"),
        ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt")]
BAND = 16
FINE = 512
PER_LINE = 5


def deck(cells):
    lines = ["DCO fixture operating point"]
    lines += [f".lib {MODELS / name} {section}" for name, section in LIBS]
    lines += [".temp 27", ".param vdd=1.2 vcc=2.5"] + [f".include {path}" for path in cells]
    for parent in ("dco", "bias_ptat", "mmd_cml_cell", "out_buffer"):
        lines.append(f".include {ROOT / 'spice' / parent}.sp")

    # Take the fixture without its nodesets, codes at band 16 and fine 512, trim1 high
    fixture = dco_deck.fixture().split("* Operating point guess")[0]
    high = {f"band{i}" for i in range(BAND)} | {"trim1"}
    high |= {f"msb{i}" for i in range(FINE // 16)}
    fixture = re.sub(r"^v(\w+) (\w+)_drive 0 0$",
                     lambda m: f"v{m[1]} {m[2]}_drive 0 {'{vdd}' if m[2] in high else 0}",
                     fixture, flags=re.M)
    lines += [fixture, ".option klu pivrel=0.1", ".control", "set num_threads=1", "op", "print all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) < 2:
        sys.stderr.write("usage: dco_nodesets.py NETLIST... > benches/gen/dco_nodesets.inc\n")
        return 2
    cells = [Path(path).resolve() for path in argv[1:]]

    # Solve the operating point
    with tempfile.TemporaryDirectory() as work:
        path = Path(work) / "op.sp"
        path.write_text(deck(cells))
        spiceinit = MODELS.parent / ".spiceinit"
        (Path(work) / ".spiceinit").write_text(spiceinit.read_text())
        sys.stderr.write(f"dco_nodesets: solving the operating point of {len(cells)} netlists\n")
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=work, capture_output=True, text=True,
                                env={**os.environ, "PDK": "ihp-sg13g2"})
    values = re.findall(r"^(\S+) = ([-+0-9.eE]+)$", result.stdout, flags=re.M)
    if result.returncode != 0 or not values:
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        sys.stderr.write("dco_nodesets: no operating point\n")
        return 1

    # Keep the DCO and its loads, the bias and the code lines
    keep = [(name, float(value)) for name, value in values
            if not name.endswith("#branch") and not name.startswith("v(")
            and re.match(r"(xdco|xbias|xbuf|xcell1)\.|(band|msb|lsb|trim)\d+$|vbn$", name)]
    sys.stderr.write(f"dco_nodesets: {len(keep)} nodes\n")
    for start in range(0, len(keep), PER_LINE):
        group = keep[start:start + PER_LINE]
        sys.stdout.write(".nodeset " + " ".join(f"v({name})={value:.5g}" for name, value in group) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
