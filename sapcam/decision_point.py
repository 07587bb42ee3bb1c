"""Trained and untrained trips where the product decides, on the offset bench's mismatch seeds at tt and without
mismatch at the offset corners."""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from sapcam.corner_run import LEAF_CELLS, SPICEINIT
from sapcam.crossings import Crossing, header, simulation_failed

DECK = "benches/decision_point.sp"
FIGURES = ("trip_trained_mv", "trip_untrained_mv", "kick_mv", "ref_at_sen_v", "vbs_min_v", "vbs_max_v")
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")

SEEDS = 30
MAX_JOBS = 3
CORNERS = [
    Crossing("tt", "tt", 1.80, 27, "nom"),
    Crossing("ss_cold", "ss", 1.62, -40, "high"),
    Crossing("ff_hot", "ff", 1.98, 85, "low"),
]


class RunError(Exception):
    pass


@dataclass
class Result:
    corner: str
    seed: int | None
    figures: dict
    cpu_seconds: float


def figures_of(text):
    """Every figure of the deck, printed once and as a finite number."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        if name in found:
            raise RunError(f"{name} printed twice")
        if not NUMBER.match(value) or not math.isfinite(float(value)):
            raise RunError(f"{name} is not a number: {value!r}")
        found[name] = float(value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise RunError("no " + ", ".join(missing))
    return found


def statistics(values):
    """Mean and sample standard deviation."""
    values = list(values)
    if len(values) < 2:
        raise ValueError("a sigma needs two samples or more")
    mean = sum(values) / len(values)
    variance = sum((value - mean) ** 2 for value in values) / (len(values) - 1)
    return mean, math.sqrt(variance)


def deck(root, corner, slice_netlist, seed=None):
    source = (root / DECK).read_text().splitlines()
    lines = [source[0]] + header(corner)
    if seed is not None:
        lines = [".param MC_MM_SWITCH=1" if line == ".param MC_MM_SWITCH=0" else line for line in lines]
        lines.append(f".option seed={seed}")
    lines += [f".include {root}/spice/{cell}.spice" for cell in LEAF_CELLS]
    lines.append(f".include {slice_netlist}")
    lines += [line.replace("$ROOT", str(root)) for line in source[1:]]
    return "\n".join(lines) + "\n"


def run(root, folder, corner, slice_netlist, seed=None):
    work = folder / (corner.name if seed is None else f"{corner.name}_seed_{seed}")
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(SPICEINIT)
    (work / "run.sp").write_text(deck(root, corner, slice_netlist, seed))

    # The child's own rusage, since the pool's other runs share this process's children's totals.
    with open(work / "run.log", "w") as log:
        simulation = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(simulation.pid, 0)
        simulation.returncode = os.waitstatus_to_exitcode(status)
    text = (work / "run.log").read_text()
    if simulation.returncode != 0:
        raise RunError(f"ngspice exited with {simulation.returncode} (see {work / 'run.log'})")
    if simulation_failed(text):
        raise RunError(f"ngspice reported an error (see {work / 'run.log'})")
    try:
        figures = figures_of(text)
    except RunError as error:
        raise RunError(f"{error} (see {work / 'run.log'})") from None
    return Result(corner.name, seed, figures, usage.ru_utime + usage.ru_stime)


def attempt(root, folder, corner, slice_netlist, seed):
    try:
        return run(root, folder, corner, slice_netlist, seed), None
    except RunError as error:
        return None, str(error)


def line(result):
    where = f"{result.corner} seed {result.seed}" if result.seed is not None else f"{result.corner} nominal"
    figures = " ".join(f"{name} = {result.figures[name]:.4g}" for name in FIGURES)
    return f"{where} {figures} cpu_s = {result.cpu_seconds:.1f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path("build/decision_point"))
    parser.add_argument("--slice", type=Path, required=True, help="netlist of the sense slice")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"runs at once, at most {MAX_JOBS}")
    parser.add_argument("--seeds", type=int, default=SEEDS, help="mismatch seeds at tt, from 1")
    parser.add_argument("--corners", nargs="*", default=[corner.name for corner in CORNERS],
                        help="corners of the runs without mismatch")
    args = parser.parse_args(argv)
    root = Path.cwd().resolve()
    if not args.slice.is_file():
        parser.error(f"no slice netlist at {args.slice}")
    if not 1 <= args.jobs <= MAX_JOBS:
        parser.error(f"--jobs must be 1 to {MAX_JOBS}")
    if args.seeds == 1:
        parser.error("a sigma needs two seeds or more")
    chosen = [corner for corner in CORNERS if corner.name in args.corners]
    if len(chosen) != len(set(args.corners)):
        parser.error("unknown corner; the corners are " + ", ".join(corner.name for corner in CORNERS))

    # RUNS
    jobs = [(CORNERS[0], seed) for seed in range(1, args.seeds + 1)] + [(corner, None) for corner in chosen]
    folder = args.out.resolve()
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        outcomes = list(pool.map(lambda job: attempt(root, folder, job[0], args.slice.resolve(), job[1]), jobs))

    # REPORT
    failures = 0
    for (corner, seed), (result, problem) in zip(jobs, outcomes):
        if result is None:
            failures += 1
            where = f"{corner.name} seed {seed}" if seed is not None else f"{corner.name} nominal"
            print(f"{where}: FAILED, {problem}")
        else:
            print(line(result))
    sampled = [result for (_, seed), (result, _) in zip(jobs, outcomes) if seed is not None]
    if sampled and all(sampled):
        for name in ("trip_trained_mv", "trip_untrained_mv", "kick_mv"):
            mean, sigma = statistics(result.figures[name] for result in sampled)
            stem = name.removesuffix("_mv")
            print(f"tt {stem}_mean_mv = {mean:.3f}")
            print(f"tt {stem}_sigma_mv = {sigma:.3f}")
        print(f"tt cpu_s_per_run = {sum(result.cpu_seconds for result in sampled) / len(sampled):.1f}")
    print(f"decision point failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
