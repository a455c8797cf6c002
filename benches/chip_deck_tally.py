"""Tally the runs of a chip-level deck over mismatch seeds: balanced, false point or failed.

Usage: python3 benches/chip_deck_tally.py FOLDER BENCH CORNERS SAMPLES

FOLDER is the --out folder of `signoff sim`, which keeps each run in spec/BENCH/CORNER_sample_N.
"""

import re
import sys
from pathlib import Path

FIGURES = ("balanced", "out_cm_v", "out_dm_v", "in_cm_v", "idd_ua", "gain_1k")

# any of these voids a run, as it would a sign-off run
ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|"
                   r"iteration limit reached|interrupted due to error", re.I | re.M)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def judge(log):
    """(kind, reason, figures) of one run; kind is balanced, false or failed."""
    if not log.is_file():
        return "failed", "no log", {}
    text = log.read_text(errors="replace")
    errors = [line.strip()[:100] for line in text.split("\n") if ERROR.search(line)]
    figures, unread = {}, []
    for name in FIGURES:
        found = re.findall(rf"(?m)^{name} = (\S*)\s*$", text)
        if len(found) == 1 and re.fullmatch(NUMBER, found[0]):
            figures[name] = float(found[0])
        else:
            unread.append(name)
    if errors:
        return "failed", errors[0], figures
    if unread:
        return "failed", f"{', '.join(unread)} missing or unreadable", figures
    if figures["balanced"] not in (0, 1):
        return "failed", f"balanced = {figures['balanced']:g}", figures
    return ("balanced" if figures["balanced"] == 1 else "false"), "", figures


def main(folder, bench, corners, samples):
    runs = Path(folder) / "spec" / bench
    total = {"balanced": 0, "false": 0, "failed": 0}
    for corner in corners.split(","):
        counts = dict.fromkeys(total, 0)
        balanced = []
        for sample in range(1, int(samples) + 1):
            name = f"{corner}_sample_{sample}"
            kind, reason, figures = judge(runs / name / "run.log")
            counts[kind] += 1
            if kind == "balanced":
                balanced.append(figures)
            else:
                shown = ", ".join(f"{key} {value:.4g}" for key, value in figures.items() if key != "balanced")
                print(f"{bench} {name}: {kind}" + (f", {reason}" if reason else "") + (f" ({shown})" if shown else ""))
        print(f"{bench} {corner}: " + ", ".join(f"{counts[kind]} {kind}" for kind in counts))
        if balanced:
            spans = (f"{name} {min(run[name] for run in balanced):.4g} to {max(run[name] for run in balanced):.4g}"
                     for name in FIGURES[1:])
            print(f"{bench} {corner} balanced runs: " + ", ".join(spans))
        for kind in total:
            total[kind] += counts[kind]
    print(f"{bench} all: " + ", ".join(f"{total[kind]} {kind}" for kind in total))
    return 0 if total["false"] == total["failed"] == 0 else 1


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit(__doc__)
    sys.exit(main(*sys.argv[1:]))
