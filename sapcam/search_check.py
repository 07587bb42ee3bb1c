"""Match vectors, search delay and REF at the strobe of the whole-macro search bench."""

import argparse
import json
import os
import sys
from pathlib import Path

from . import rawfile, waves

WIDTH = 16
FULL = (1 << WIDTH) - 1
HIGH_SHARE = 0.7
LOW_SHARE = 0.3
OUTPUT_RESOLVED_SHARE = 0.1   # a CLSA output at 90% of its fall
DISCHARGE_CYCLES = 2
PHASE_CYCLES = 1              # the bench build of the controller


def net(vectors, name):
    for key in (f"v({name})", name):
        if key in vectors:
            return vectors[key]
    raise KeyError(f"vector {name} is missing from the raw file")


def strobe_references(vectors, description, prefix="xmacro."):
    """REF at SEN's rise in each search's high phase, by edge; None where SEN did not rise."""
    time = vectors["time"]
    vdd = float(net(vectors, "vdd")[-1])
    period = description["period_ns"] * 1e-9
    first = description["first_edge_ns"] * 1e-9
    sen = net(vectors, f"{prefix}sen")
    reference = net(vectors, f"{prefix}ref")
    levels = {}
    for op in description["operations"]:
        if op["kind"] != "search":
            continue
        start = first + period * op["edge"]
        strobe = waves.crossing(time, sen, vdd / 2, True, start, start + period / 2)
        levels[op["edge"]] = None if strobe is None else waves.sample(time, reference, strobe)
    return levels


def reference_figures(levels):
    """Lowest and highest REF at SEN and their spread in mV; None unless SEN rose in every search."""
    if not levels or None in levels.values():
        return None
    low, high = min(levels.values()), max(levels.values())
    return {"ref_at_sen_min_v": low, "ref_at_sen_max_v": high, "ref_spread_mv": (high - low) * 1e3}


def training_steps(vectors, description, prefix="xmacro."):
    """Body step of each slice in the power-up training, in mV: the larger of phase A's and phase B's.

    A phase's step is the rise of its own side's body less that of the other side over the phase, read just
    before the edges that open and close it. The strobe kicks both bodies alike, about -15 mV after the
    first TRAIN strobe, so a side's rise alone would lose most of a step to it.
    """
    trainings = description["trainings"]
    if not trainings:
        raise ValueError("the pattern has no training")
    time = vectors["time"]
    period = description["period_ns"] * 1e-9
    first = description["first_edge_ns"] * 1e-9
    before = description["sample_before_edge_ns"] * 1e-9
    bounds = [trainings[0] + DISCHARGE_CYCLES + phase * PHASE_CYCLES for phase in range(3)]
    reads = [first + period * bound - before for bound in bounds]
    steps = []
    for row in range(WIDTH):
        ref, ml = (net(vectors, f"{prefix}xsense{row}.body_{side}") for side in ("ref", "ml"))
        lean = [waves.sample(time, ref, at) - waves.sample(time, ml, at) for at in reads]
        steps.append(1000 * max(lean[1] - lean[0], lean[1] - lean[2]))
    return steps


def check(vectors, description, prefix="xmacro."):
    time = vectors["time"]
    vdd = float(net(vectors, "vdd")[-1])
    period = description["period_ns"] * 1e-9
    first = description["first_edge_ns"] * 1e-9
    before = description["sample_before_edge_ns"] * 1e-9
    expected = description["match_after_cycle"]
    operations = description["operations"]
    searches = [op for op in operations if op["kind"] == "search"]
    if not searches:
        raise ValueError("the pattern has no search")

    def edge(index):
        return first + period * index

    match = [net(vectors, f"match{bit}") for bit in range(WIDTH)]
    lines = [net(vectors, f"{prefix}sl{bit}") for bit in range(WIDTH)]
    lines += [net(vectors, f"{prefix}slb{bit}") for bit in range(WIDTH)]
    outs = [net(vectors, f"{prefix}out{row}") for row in range(WIDTH)]
    outbs = [net(vectors, f"{prefix}outb{row}") for row in range(WIDTH)]
    references = strobe_references(vectors, description, prefix)

    report = []
    errors = 0
    worst_delay = None
    unresolved = 0

    # MATCH held between searches, across writes and trainings
    window_start = edge(operations[0]["edge"])
    for op in searches:
        window_stop = edge(op["edge"])
        for bit in range(WIDTH if window_stop > window_start else 0):
            if waves.crosses(time, match[bit], vdd / 2, window_start, window_stop):
                errors += 1
                report.append(f"MATCH[{bit}] changed between {window_start * 1e9:.1f} and {window_stop * 1e9:.1f} ns")
        window_start = edge(op["edge"] + 1) - before

    for op in searches:
        cycle = op["edge"]
        start = edge(cycle)
        high_end = start + period / 2
        want = expected[cycle]
        got = 0
        for bit in range(WIDTH):
            level = waves.sample(time, match[bit], edge(cycle + 1) - before)
            if level >= HIGH_SHARE * vdd:
                got |= 1 << bit
            elif level > LOW_SHARE * vdd:
                errors += 1
                report.append(f"MATCH[{bit}] undecided ({level:.3f} V) after the search at edge {cycle}")
                got |= (~want) & (1 << bit)
        wrong = bin(got ^ want).count("1")
        errors += wrong

        rises = [waves.crossing(time, line, vdd / 2, True, start, high_end) for line in lines]
        rises = [t for t in rises if t is not None]
        delay_text = "no search line rose"
        if op["mask"] == FULL:
            delay_text = "every key bit masked, no search line, no delay"
            if rises:
                errors += 1
                delay_text = "every key bit masked, yet a search line rose"
        elif rises:
            line_edge = min(rises)
            slowest = 0.0
            for row in range(WIDTH):
                falls = [waves.crossing(time, output, OUTPUT_RESOLVED_SHARE * vdd, False, line_edge, high_end)
                         for output in (outs[row], outbs[row])]
                falls = [t for t in falls if t is not None]
                if not falls:
                    unresolved += 1
                    report.append(f"row {row} did not resolve in the search at edge {cycle}")
                    continue
                slowest = max(slowest, min(falls) - line_edge)
            delay_text = f"slowest row {slowest * 1e9:.3f} ns"
            worst_delay = slowest if worst_delay is None else max(worst_delay, slowest)
        else:
            unresolved += 1
        # The replica fires in every search, even one that raises no search line.
        reference = references[cycle]
        if reference is None:
            errors += 1
            reference_text = "SEN did not rise"
        else:
            reference_text = f"REF at SEN {reference:.4f} V"
        verdict = "ok" if wrong == 0 else f"{wrong} wrong"
        report.append(f"search at edge {cycle}: key {op['value']:04x} mask {op['mask']:04x} "
                      f"match {got:04x} expected {want:04x} {verdict}, {delay_text}, {reference_text} ({op['note']})")
    return errors, worst_delay, unresolved, report


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--raw", type=Path, help="raw file of the run (default: $SIGNOFF_DIR/search.raw)")
    parser.add_argument("--expected", type=Path, default=Path("build/bench/search_expected.json"))
    parser.add_argument("--prefix", default="xmacro.")
    args = parser.parse_args(argv)
    raw = args.raw
    if raw is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            parser.error("give --raw or set SIGNOFF_DIR")
        raw = Path(folder) / "search.raw"
    description = json.loads(args.expected.read_text())
    vectors = rawfile.read(raw)
    errors, worst_delay, unresolved, report = check(vectors, description, args.prefix)
    for line in report:
        print(line)
    print(f"errors = {errors}")
    figures = reference_figures(strobe_references(vectors, description, args.prefix))
    if figures is None:
        print("REF at SEN not measured: SEN did not rise in every search")
    else:
        print(f"ref_at_sen_min_v = {figures['ref_at_sen_min_v']:.4f}")
        print(f"ref_at_sen_max_v = {figures['ref_at_sen_max_v']:.4f}")
        print(f"ref_spread_mv = {figures['ref_spread_mv']:.2f}")
    steps = training_steps(vectors, description, args.prefix)
    print("power-up training, body step of each slice (mV): " + " ".join(f"{step:.1f}" for step in steps))
    print(f"train_step_min_mv = {min(steps):.2f}")
    # A CLSA output that never reaches 90% of its swing leaves the delay undefined, so none is printed.
    if unresolved or worst_delay is None:
        print(f"search delay not measured: {unresolved} rows or searches did not reach 90% of the swing")
        return 0
    print(f"delay_ns = {worst_delay * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
