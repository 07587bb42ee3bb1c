"""Matchline and reference levels at the sense strobe of each search."""

import argparse
import json
import math
import os
import sys
from pathlib import Path

from . import rawfile, waves
from .search_check import WIDTH, net

KICK_WINDOW = 200e-12
RISE_LOW_SHARE = 0.1
RISE_HIGH_SHARE = 0.9


def kick(time, signal, at):
    """Step of a line over the window after the strobe."""
    if at + KICK_WINDOW > time[-1]:
        raise ValueError("the run ends inside the kick window")
    return waves.sample(time, signal, at + KICK_WINDOW) - waves.sample(time, signal, at)


def decision(time, outputs, vdd, strobe, stop, cycle):
    """Time at which the slowest row's CLSA decides: its first output to cross VDD/2 falling."""
    latest = None
    for row, pair in enumerate(outputs):
        falls = [waves.crossing(time, output, vdd / 2, False, strobe, stop) for output in pair]
        falls = [t for t in falls if t is not None]
        if not falls:
            raise ValueError(f"no CLSA output of row {row} fell in the search at edge {cycle}")
        latest = min(falls) if latest is None else max(latest, min(falls))
    return latest


def search_levels(vectors, start, stop, want, cycle, prefix="xmacro."):
    """Figures of one search; start and stop bound its high phase."""
    time = vectors["time"]
    vdd = float(net(vectors, "vdd")[-1])
    if want in (0, (1 << WIDTH) - 1):
        raise ValueError(f"the search at edge {cycle} needs both matches and misses")

    sen = net(vectors, f"{prefix}sen")
    strobe = waves.crossing(time, sen, vdd / 2, True, start, stop)
    if strobe is None:
        raise ValueError(f"SEN did not rise in the search at edge {cycle}")
    rise_low = waves.crossing(time, sen, RISE_LOW_SHARE * vdd, True, start, strobe)
    rise_high = waves.crossing(time, sen, RISE_HIGH_SHARE * vdd, True, strobe, stop)
    if rise_low is None or rise_high is None:
        raise ValueError(f"SEN did not rise from 10% to 90% in the search at edge {cycle}")

    reference = net(vectors, f"{prefix}ref")
    lines = [net(vectors, f"{prefix}ml{row}") for row in range(WIDTH)]
    outputs = [(net(vectors, f"{prefix}out{row}"), net(vectors, f"{prefix}outb{row}")) for row in range(WIDTH)]
    at_strobe = [waves.sample(time, line, strobe) for line in lines]
    ref_level = waves.sample(time, reference, strobe)
    matches = [at_strobe[row] for row in range(WIDTH) if (want >> row) & 1]
    misses = [at_strobe[row] for row in range(WIDTH) if not (want >> row) & 1]
    # Matching lines move only by the kick; misses bend as their stacks leave saturation.
    matching = [lines[row] for row in range(WIDTH) if (want >> row) & 1]
    line_kick = sum(kick(time, line, strobe) for line in matching) / len(matching)

    def lead(at):
        """REF above the mean matching line."""
        mean = sum(waves.sample(time, line, at) for line in matching) / len(matching)
        return waves.sample(time, reference, at) - mean

    decided = decision(time, outputs, vdd, strobe, stop, cycle)
    drift = lead(decided) - lead(strobe)
    smaller_margin = min(min(matches) - ref_level, ref_level - max(misses))
    kick_volts = kick(time, reference, strobe) - line_kick
    return {
        "edge": cycle,
        "strobe_ns": strobe * 1e9,
        "ref_v": ref_level,
        "ml_diff_mv": (min(matches) - max(misses)) * 1e3,
        "match_margin_mv": (min(matches) - ref_level) * 1e3,
        "miss_margin_mv": (ref_level - max(misses)) * 1e3,
        "kick_mv": kick_volts * 1e3,
        "kick_share_pct": abs(kick_volts) / smaller_margin * 100 if smaller_margin > 0 else math.inf,
        "decided_ns": decided * 1e9,
        "decision_drift_mv": drift * 1e3,
        # A margin at or below zero is a wrong decision, which the margin rows judge; the share is then void.
        "decision_drift_share_pct": abs(drift) / smaller_margin * 100 if smaller_margin > 0 else math.inf,
        "sen_rise_ps": (rise_high - rise_low) * 1e12,
        "rows_v": at_strobe,
        "expected": want,
    }


def largest(values):
    """The value of largest magnitude, sign kept."""
    return max(values, key=abs)


def levels(vectors, description, prefix="xmacro."):
    """Each search's figures, and the worst of each over the searches."""
    period = description["period_ns"] * 1e-9
    first = description["first_edge_ns"] * 1e-9
    searched = [op for op in description["operations"] if op["kind"] == "search"]
    if not searched:
        raise ValueError("the sense pattern has no search")
    results = []
    for op in searched:
        cycle = op["edge"]
        start = first + period * cycle
        results.append(search_levels(vectors, start, start + period / 2, description["match_after_cycle"][cycle],
                                     cycle, prefix))
    worst = {name: min(result[name] for result in results)
             for name in ("ml_diff_mv", "match_margin_mv", "miss_margin_mv")}
    worst["kick_mv"] = largest([result["kick_mv"] for result in results])
    worst["decision_drift_mv"] = largest([result["decision_drift_mv"] for result in results])
    worst["kick_share_pct"] = max(result["kick_share_pct"] for result in results)
    worst["decision_drift_share_pct"] = max(result["decision_drift_share_pct"] for result in results)
    worst["sen_rise_ps"] = max(result["sen_rise_ps"] for result in results)
    worst["searches"] = results
    return worst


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
    description = json.loads(args.expected.read_text())
    result = levels(rawfile.read(raw), description, args.prefix)
    notes = {op["edge"]: op["note"] for op in description["operations"]}
    for search in result["searches"]:
        rows = " ".join(f"{level:.3f}" for level in search["rows_v"])
        print(f"search at edge {search['edge']} ({notes[search['edge']]}): strobe at {search['strobe_ns']:.3f} ns, "
              f"REF {search['ref_v']:.3f} V, expected match {search['expected']:04x}")
        print(f"  matchlines at the strobe (V, row 0 first): {rows}")
        print(f"  ml_diff {search['ml_diff_mv']:.2f} mV, match margin {search['match_margin_mv']:.2f} mV, "
              f"miss margin {search['miss_margin_mv']:.2f} mV, kick {search['kick_mv']:.2f} mV "
              f"({search['kick_share_pct']:.1f}% of the smaller margin), "
              f"decision drift {search['decision_drift_mv']:.2f} mV at {search['decided_ns']:.3f} ns "
              f"({search['decision_drift_share_pct']:.1f}% of the smaller margin), "
              f"SEN rise {search['sen_rise_ps']:.1f} ps")
    for name in ("ml_diff_mv", "match_margin_mv", "miss_margin_mv", "kick_mv", "kick_share_pct", "decision_drift_mv",
                 "decision_drift_share_pct", "sen_rise_ps"):
        if not math.isfinite(result[name]):
            print(f"{name} not measured: a margin is at or below zero")
            continue
        print(f"{name} = {result[name]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
