"""Model bench record at the crossings"""

import sys
from pathlib import Path

ROWS = [
    ("cold_lock_us", "cold start, fractional", "us"),
    ("cold_lock_int_us", "cold start, integer", "us"),
    ("relock_us", "relock, fractional", "us"),
    ("relock_int_us", "relock, integer", "us"),
    ("jitter_int_ps", "jitter, integer (estimate)", "ps"),
    ("jitter_frac_ps", "jitter, fractional with the folded term (estimate)", "ps"),
    ("jitter_frac_time_ps", "jitter, fractional, time-domain run alone (estimate)", "ps"),
    ("folded_ps", "folded term alone (estimate)", "ps"),
    ("rho_e", "up/down asymmetry rho_e", ""),
    ("edge_case_failures", "edge cases that end wrong", ""),
]
NAMES = {name for name, _, _ in ROWS}

HEADER = """# Model bench at the crossings

The model bench measures every block at a crossing of the specification's ranges and runs the
loop model on those measurements: the DCO table by search code, the fine-step lags, the divider,
the detector and the noise estimates, with the extracted DCO cells and the other blocks on their
schematics. You write this file with `make crossing-model`, which runs
`signoff sim runs/crossings.toml model --corner CORNER` at slow_cold and fast_hot_low and then
`python3 -m benches.blocks.record`. A corner whose bench failed gives its failure in place of
figures, because no model figure exists without the block measurements.
"""


class RecordError(ValueError):
    """A run folder that holds no readable model bench log."""


def command_log(folder):
    """The model bench's log in a signoff sim output folder, and the corner it ran at."""
    folder = Path(folder)
    logs = sorted(folder.glob("spec/model/*/command.log"))
    if len(logs) != 1:
        raise RecordError(f"{folder}: {len(logs)} model bench logs, not one")
    return logs[0], logs[0].parent.name


def read_run(folder):
    """Figures of one model bench run, or the line that says why it failed."""
    log, corner = command_log(folder)
    figures, failure = {}, None
    for line in log.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0] in NAMES:
            try:
                figures[words[0]] = float(words[2])
            except ValueError:
                raise RecordError(f"{log}: garbled figure line {line!r}") from None
        elif "FAILED" in line:
            failure = line.strip()
    missing = [name for name, _, _ in ROWS if name not in figures]
    if failure is None and missing:
        failure = f"the log gives no {', '.join(missing)} and no failure line"
    return corner, figures, failure


def document(runs):
    lines = [HEADER, "| Figure | " + " | ".join(corner for corner, _, _ in runs) + " |",
             "|---|" + "---|" * len(runs)]
    for name, label, unit in ROWS:
        cells = []
        for _, figures, failure in runs:
            value = figures.get(name)
            cells.append("failed" if failure else f"{value:.4g}{' ' + unit if unit else ''}")
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    lines.append("")
    for corner, _, failure in runs:
        if failure:
            lines.append(f"At {corner} the bench failed: `{failure}`")
            lines.append("")
    return "\n".join(lines)


def main(argv):
    if len(argv) < 3:
        print("usage: python3 -m benches.blocks.record OUT.md RUN_FOLDER...", file=sys.stderr)
        return 2
    try:
        runs = [read_run(folder) for folder in argv[2:]]
    except (RecordError, OSError) as error:
        print(f"record: FAILED: {error}", file=sys.stderr)
        return 1
    Path(argv[1]).write_text(document(runs))
    for corner, _, failure in runs:
        print(f"record: {corner}: {failure or 'figures recorded'}")
    print(f"record: wrote {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
