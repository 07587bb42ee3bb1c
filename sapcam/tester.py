"""Tester procedure: trip points of every row in test mode, with training on, across a training, and with TRAIN_OFF."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from . import pattern, rawfile, waves
from .crossings import Crossing, header
from .tcam import ENTRIES, FULL

# SWEEPS
# VREF_EXT steps about VDD, in mV. A trained row trips a few mV from the common test-mode shift; an untrained
# one within about 3 sigma of its 9 mV spread about it.
TRAINED_LEVELS_MV = list(range(-6, 27, 1))
UNTRAINED_LEVELS_MV = list(range(-36, 57, 2))
TESTER_OHMS = 50

# The controller build of this run: the product's 20 steps a phase, and a period that puts the second
# training inside the second sweep.
PHASE_CYCLES = 20
TRAINING_CYCLES = 2 + 2 * PHASE_CYCLES
PERIOD = 108
SWEEPS = ("trained", "across_training", "untrained")


def plan():
    """Schedule of the run, the VREF_EXT level of each search edge, and the sweep each search belongs to."""
    first = pattern.RESET_RELEASE_EDGE + pattern.SYNC_EDGES
    second = first + PERIOD
    schedule = pattern.Schedule(trainings=[first, second], vdd_ramp=False)
    levels, sweeps = {}, {}

    def search(edge, level, sweep):
        schedule.edges[edge] = pattern.Operation("search", 0, 0, FULL, "all-masked key")
        levels[edge] = level
        sweeps[edge] = sweep

    edge = first + TRAINING_CYCLES + pattern.MARGIN_CYCLES + 1
    for level in TRAINED_LEVELS_MV:
        search(edge, level, "trained")
        edge += 1

    before = second - pattern.MARGIN_CYCLES - edge
    if not 0 < before < len(TRAINED_LEVELS_MV):
        raise ValueError(f"period {PERIOD} puts the second training outside the second sweep")
    for level in TRAINED_LEVELS_MV[:before]:
        search(edge, level, "across_training")
        edge += 1
    edge = second + TRAINING_CYCLES + pattern.MARGIN_CYCLES + 1
    for level in TRAINED_LEVELS_MV[before:]:
        search(edge, level, "across_training")
        edge += 1

    # TRAIN_OFF rises, then a reset restarts the sequencer, whose training is then DISCHARGE alone.
    reset = edge + 2
    release = reset + 2
    third = release + pattern.SYNC_EDGES
    schedule.trainings.append(third)
    edge = third + 2 + pattern.MARGIN_CYCLES + 1
    for level in UNTRAINED_LEVELS_MV:
        search(edge, level, "untrained")
        edge += 1
    schedule.last_edge = edge + 1
    return schedule, levels, sweeps, (reset, release)


def stimulus(schedule, levels, resets):
    waveforms = pattern.waveforms(schedule)
    reset, release = resets
    waveforms["train_off"].set(pattern.edge_time(reset - 1) + pattern.HOLD_NS, 1)
    waveforms["rst_n"].set(pattern.edge_time(reset) + pattern.HOLD_NS, 0)
    waveforms["rst_n"].set(pattern.edge_time(release) - pattern.PERIOD_NS / 4, 1)
    text = pattern.stimulus(schedule, waveforms)

    lines = ["v_vref_ext vref_ext_drive 0 pwl(0 {vdd}"]
    previous = 0.0
    words = []
    for edge in sorted(levels):
        when = pattern.edge_time(edge - 1) + pattern.HOLD_NS
        words += [f"{when:.3f}n {{vdd + {previous / 1000:.4f}}}",
                  f"{when + pattern.EDGE_NS:.3f}n {{vdd + {levels[edge] / 1000:.4f}}}"]
        previous = levels[edge]
    lines += ["+ " + " ".join(words[start:start + 4]) for start in range(0, len(words), 4)]
    lines.append("+ )")
    lines.append(f"r_vref_ext vref_ext_drive vref_ext {TESTER_OHMS}")
    lines.append("c_vref_line vref_ext 0 2p")
    return text + "\n".join(lines) + "\n"


LEAF_CELLS = ["tcam_cell", "sl_driver", "replica", "step_pulse"]
SEED = 1


def deck(root, slice_netlist, seed=SEED):
    """The test-mode deck at tt with the kit's mismatch on, drawn with signoff's seed numbering."""
    source = (root / "benches" / "tester.sp").read_text().splitlines()
    lines = [source[0]] + [".param MC_MM_SWITCH=1" if line == ".param MC_MM_SWITCH=0" else line
                           for line in header(Crossing("tt", "tt", 1.80, 27, "nom"))]
    lines.append(f".option seed={seed}")
    lines += [f".include {root}/spice/{cell}.spice" for cell in LEAF_CELLS]
    lines.append(f".include {Path(slice_netlist).resolve()}")
    lines += [line.replace("$ROOT", str(root)) for line in source[1:]]
    return "\n".join(lines) + "\n"


def description(schedule, levels, sweeps):
    return {
        "period_ns": pattern.PERIOD_NS,
        "first_edge_ns": pattern.FIRST_EDGE_NS,
        "sample_before_edge_ns": pattern.SAMPLE_BEFORE_EDGE_NS,
        "trainings": schedule.trainings,
        "last_edge": schedule.last_edge,
        "searches": [{"edge": edge, "level_mv": levels[edge], "sweep": sweeps[edge]} for edge in sorted(levels)],
    }


# ANALYSIS
def decisions(vectors, plan_description, prefix=""):
    """MATCH of every row after every search, as {sweep: (levels in mV, array[search, row] of 0/1)}."""
    time = vectors["time"]
    high = float(np.median(vectors["v(vdd)"])) / 2 if "v(vdd)" in vectors else None
    if high is None:
        raise ValueError("the run saved no v(vdd)")
    period = plan_description["period_ns"] * 1e-9
    first = plan_description["first_edge_ns"] * 1e-9
    before = plan_description["sample_before_edge_ns"] * 1e-9
    table = {}
    for search in plan_description["searches"]:
        at = first + period * (search["edge"] + 1) - before
        row_bits = []
        for row in range(ENTRIES):
            name = f"v({prefix}match{row})"
            if name not in vectors:
                raise ValueError(f"the run saved no {name}")
            row_bits.append(int(waves.sample(time, vectors[name], at) > high))
        table.setdefault(search["sweep"], []).append((search["level_mv"], row_bits))
    return {sweep: (np.array([level for level, _ in rows], float), np.array([bits for _, bits in rows]))
            for sweep, rows in table.items()}


def trip(levels_mv, matched):
    """Trip point of one row in one sweep: midway between its highest match and its lowest miss.

    A match lies below the trip (REF below ML). Returns (trip in mV, number of decision changes along the
    rising sweep); the trip is None when the sweep holds no match or no miss, or misses at its low end and
    matches at its high end.
    """
    order = np.argsort(levels_mv)
    levels_mv, matched = np.asarray(levels_mv, float)[order], np.asarray(matched)[order]
    changes = int(np.count_nonzero(np.diff(matched)))
    if not matched.any() or matched.all() or (not matched[0] and matched[-1]):
        return None, changes
    return (levels_mv[matched == 1].max() + levels_mv[matched == 0].min()) / 2, changes


def report(table):
    """Each row's trip in each sweep with the mean trip of all rows removed, and the sweep's summary."""
    missing = [sweep for sweep in SWEEPS if sweep not in table]
    if missing:
        raise ValueError(f"no searches of the sweeps {', '.join(missing)}")
    trips, problems = {}, []
    for sweep in SWEEPS:
        levels_mv, bits = table[sweep]
        found = []
        for row in range(ENTRIES):
            value, changes = trip(levels_mv, bits[:, row])
            if value is None:
                problems.append(f"row {row} does not trip from match to miss inside the {sweep} sweep")
            elif changes != 1:
                problems.append(f"row {row} changes its decision {changes} times in the {sweep} sweep")
            found.append(np.nan if value is None else value)
        trips[sweep] = np.array(found)
    offsets = {sweep: trips[sweep] - np.nanmean(trips[sweep]) for sweep in SWEEPS}
    return trips, offsets, problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, help="write the stimulus and the run's description here")
    parser.add_argument("--raw", type=Path, help="report the run in this raw file")
    parser.add_argument("--description", type=Path)
    parser.add_argument("--slice", type=Path, help="with --out, also write the deck with this slice netlist")
    args = parser.parse_args(argv)
    if args.out:
        schedule, levels, sweeps, resets = plan()
        args.out.mkdir(parents=True, exist_ok=True)
        (args.out / "tester_stimulus.spice").write_text(stimulus(schedule, levels, resets))
        (args.out / "tester_preload.spice").write_text(pattern.preload(pattern.sense_entries())
                                                       + pattern.start_levels(schedule, test_ref=1))
        (args.out / "tester.json").write_text(json.dumps(description(schedule, levels, sweeps), indent=1) + "\n")
        if args.slice:
            (args.out / "run.sp").write_text(deck(Path.cwd().resolve(), args.slice))
        return 0
    if not args.raw or not args.description:
        parser.error("give --out, or --raw with --description")
    table = decisions(rawfile.read(args.raw), json.loads(args.description.read_text()))
    trips, offsets, problems = report(table)
    for row in range(ENTRIES):
        cells = " ".join(f"{sweep}_mv = {offsets[sweep][row]:+.2f}" for sweep in SWEEPS)
        print(f"row {row:2d} {cells}")
    for sweep in SWEEPS:
        print(f"{sweep} mean_trip_mv = {np.nanmean(trips[sweep]):+.2f} sigma_mv = {np.nanstd(offsets[sweep], ddof=1):.2f}")
    change = np.nanmax(np.abs(trips["across_training"] - trips["trained"]))
    print(f"largest trip change across the training = {change:.2f} mV")
    for problem in problems:
        print(problem)
    print(f"tester problems = {len(problems)}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
