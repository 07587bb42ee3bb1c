"""Trimmed bodies of every sense slice after each training of the whole-macro training run."""

import argparse
import json
import os
import sys
from pathlib import Path

from . import rawfile, waves
from .search_check import WIDTH, check, net

SETTLE_MV = 15.0   # about one packet step: the second training must end where the first did


def bodies(vectors, description, prefix="xmacro."):
    """Body voltages of each slice at the end of each training, read half a cycle before the next edge."""
    time = vectors["time"]
    period = description["period_ns"] * 1e-9
    first = description["first_edge_ns"] * 1e-9
    length = description["training_cycles"]
    ends = []
    for start in description["trainings"]:
        at = first + period * (start + length) - period / 2
        ends.append([(waves.sample(time, net(vectors, f"{prefix}xsense{row}.body_ref"), at),
                      waves.sample(time, net(vectors, f"{prefix}xsense{row}.body_ml"), at))
                     for row in range(WIDTH)])
    return ends


def settling(ends):
    """Largest change of any body between consecutive trainings, in mV, and the rows that moved more than SETTLE_MV."""
    if len(ends) < 2:
        raise ValueError("the run needs two trainings")
    worst = 0.0
    moved = set()
    for before, after in zip(ends, ends[1:]):
        for row, (old, new) in enumerate(zip(before, after)):
            change = 1000 * max(abs(new[0] - old[0]), abs(new[1] - old[1]))
            worst = max(worst, change)
            if change > SETTLE_MV:
                moved.add(row)
    return worst, sorted(moved)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--raw", type=Path)
    parser.add_argument("--expected", type=Path, required=True)
    args = parser.parse_args(argv)
    raw = args.raw or Path(os.environ["SIGNOFF_DIR"]) / "search.raw"
    description = json.loads(args.expected.read_text())
    vectors = rawfile.read(raw)
    errors, _, unresolved, report = check(vectors, description)
    for line in report:
        print(line)
    ends = bodies(vectors, description)
    for row in range(WIDTH):
        cells = "  ".join(f"{1000 * ref:6.1f} {1000 * ml:6.1f}" for ref, ml in (end[row] for end in ends))
        print(f"row {row:2d} body_ref body_ml after each training (mV): {cells}")
    worst, moved = settling(ends)
    print(f"errors = {errors}")
    print(f"unresolved = {unresolved}")
    print(f"body_change_mv = {worst:.2f}")
    print(f"rows_moved = {len(moved)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
