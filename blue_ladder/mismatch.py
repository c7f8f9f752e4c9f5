"""Mismatch run summary."""

import math
import pathlib
import re
import sys

FIGURE = re.compile(r"^(step_ratio|vdrv_offset_[xyz]_mv)\s*=\s*(\S+)\s*$")


def read_sample(log_path):
    figures = {}
    for line in log_path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def main(argv):
    if len(argv) != 1:
        sys.exit("usage: python3 -m blue_ladder.mismatch RUN_FOLDER")
    folder = pathlib.Path(argv[0])
    logs = sorted(folder.glob("*_sample_*/run.log"), key=lambda p: int(p.parent.name.rsplit("_", 1)[1]))
    if not logs:
        sys.exit(f"no mismatch samples under {folder}")

    # gather every sample, failing on a sample that printed no ratio
    rows = []
    for log in logs:
        figures = read_sample(log)
        if "step_ratio" not in figures:
            sys.exit(f"{log}: no step_ratio printed")
        bad = [name for name, value in figures.items() if not math.isfinite(value)]
        if bad:
            sys.exit(f"{log}: {', '.join(bad)} is not a number")
        rows.append((log.parent.name, figures))

    print(f"{'sample':<28} {'ratio':>7} {'x mV':>7} {'y mV':>7} {'z mV':>7}")
    for name, figures in rows:
        offsets = [figures.get(f"vdrv_offset_{s}_mv", float("nan")) for s in "xyz"]
        print(f"{name:<28} {figures['step_ratio']:7.4f} " + " ".join(f"{o:7.2f}" for o in offsets))
    worst_name, worst = min(rows, key=lambda row: row[1]["step_ratio"])
    print(f"worst step_ratio = {worst['step_ratio']:.4f} ({worst_name}, {len(rows)} samples)")


if __name__ == "__main__":
    main(sys.argv[1:])
