"""Matchline and reference levels at the sense strobe."""

import argparse
import json
import os
import sys
from pathlib import Path

from . import rawfile, waves
from .search_check import WIDTH, net

KICK_WINDOW = 200e-12


def kick(time, signal, at):
    """Step of a line over the window after the strobe."""
    if at + KICK_WINDOW > time[-1]:
        raise ValueError("the run ends inside the kick window")
    return waves.sample(time, signal, at + KICK_WINDOW) - waves.sample(time, signal, at)


def levels(vectors, description, prefix="xmacro."):
    time = vectors["time"]
    vdd = float(net(vectors, "vdd")[-1])
    period = description["period_ns"] * 1e-9
    first = description["first_edge_ns"] * 1e-9
    searches = [op for op in description["operations"] if op["kind"] == "search"]
    if len(searches) != 1:
        raise ValueError(f"the sense pattern needs exactly one search, not {len(searches)}")
    cycle = searches[0]["edge"]
    start = first + period * cycle
    want = description["match_after_cycle"][cycle]
    if want in (0, (1 << WIDTH) - 1):
        raise ValueError("the sense pattern needs both matches and misses")

    strobe = waves.crossing(time, net(vectors, f"{prefix}sen"), vdd / 2, True, start, start + period / 2)
    if strobe is None:
        raise ValueError("SEN did not rise in the search cycle")
    reference = net(vectors, f"{prefix}ref")
    lines = [net(vectors, f"{prefix}ml{row}") for row in range(WIDTH)]
    at_strobe = [waves.sample(time, line, strobe) for line in lines]
    ref_level = waves.sample(time, reference, strobe)
    matches = [at_strobe[row] for row in range(WIDTH) if (want >> row) & 1]
    misses = [at_strobe[row] for row in range(WIDTH) if not (want >> row) & 1]
    # Matching lines move only by the kick; misses bend as their stacks leave saturation.
    matching = [lines[row] for row in range(WIDTH) if (want >> row) & 1]
    line_kick = sum(kick(time, line, strobe) for line in matching) / len(matching)
    return {
        "strobe_ns": strobe * 1e9,
        "ref_v": ref_level,
        "ml_diff_mv": (min(matches) - max(misses)) * 1e3,
        "match_margin_mv": (min(matches) - ref_level) * 1e3,
        "miss_margin_mv": (ref_level - max(misses)) * 1e3,
        "kick_mv": (kick(time, reference, strobe) - line_kick) * 1e3,
        "rows_v": at_strobe,
        "expected": want,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--raw", type=Path, help="raw file of the run (default: $SIGNOFF_DIR/sense.raw)")
    parser.add_argument("--expected", type=Path, default=Path("build/bench/sense_expected.json"))
    parser.add_argument("--prefix", default="xmacro.")
    args = parser.parse_args(argv)
    raw = args.raw
    if raw is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            parser.error("give --raw or set SIGNOFF_DIR")
        raw = Path(folder) / "sense.raw"
    result = levels(rawfile.read(raw), json.loads(args.expected.read_text()), args.prefix)
    rows = " ".join(f"{level:.3f}" for level in result["rows_v"])
    print(f"strobe at {result['strobe_ns']:.3f} ns, REF {result['ref_v']:.3f} V, expected match {result['expected']:04x}")
    print(f"matchlines at the strobe (V, row 0 first): {rows}")
    for name in ("ml_diff_mv", "match_margin_mv", "miss_margin_mv", "kick_mv"):
        print(f"{name} = {result[name]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
