"""Crossing runs: the shortest bench of each block at process, supply and passive combinations outside the corners."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
LEAF_CELLS = ["tcam_cell", "sl_driver", "replica", "step_pulse"]
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|simulation\(s\) aborted", re.M)


@dataclass
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str          # low, nom or high, for res and cap together


CROSSINGS = [
    Crossing("ss_cold_high_vdd", "ss", 1.98, -40, "high"),
    Crossing("ff_hot_low_vdd", "ff", 1.62, 85, "low"),
    Crossing("sf_hot_low_vdd", "sf", 1.62, 85, "low"),
    Crossing("fs_hot_high_vdd", "fs", 1.98, 85, "high"),
    Crossing("ff_hot_high_passives", "ff", 1.98, 85, "high"),
    Crossing("ss_cold_low_passives", "ss", 1.62, -40, "low"),
]

# BENCHES
# Each bench: its deck, the measurement that reads its run folder (as in the signoff configurations) and
# whether it needs the macro's leaf cells beside the slice.
BENCHES = {
    "sense": ("benches/sense.sp", "python3 -m sapcam.sense_check --expected build/bench/sense_expected.json", True),
    "decision": ("benches/decision.sp", None, False),
}


def header(crossing):
    """Model cards of one crossing, in the order of the kit's own corner sections."""
    typical = "typical" if crossing.passives == "nom" else crossing.passives
    lines = [
        f"* crossing {crossing.name}: {crossing.process}, {crossing.vdd} V, {crossing.temp} C, "
        f"res and cap {crossing.passives}",
        ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
        ".param process_mc_factor=1", ".param mismatch_factor=1",
        f".include {KIT}/continuous/parameters_fet_{crossing.process}.spice",
        f".include {KIT}/continuous/parameters_res_{crossing.passives}.spice",
        f".include {KIT}/continuous/parameters_cap_{crossing.passives}.spice",
    ]
    for models in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {KIT}/continuous/models_{models}.spice")
    lines += [
        f".include {KIT}/corners/{crossing.process}.spice",
        f".include {KIT}/corners/{crossing.process}/specialized_cells.spice",
        f".include {KIT}/rescap/res_{typical}__cap_{typical}.spice",
        f".include {KIT}/rescap/res_{typical}__cap_{typical}__lin.spice",
        f".temp {crossing.temp:g}",
        f".param vdd={crossing.vdd:g}",
    ]
    return lines


def deck(root, crossing, bench, slice_netlist):
    source = (root / BENCHES[bench][0]).read_text().splitlines()
    lines = [source[0]] + header(crossing)
    if BENCHES[bench][2]:
        lines += [f".include {root}/spice/{cell}.spice" for cell in LEAF_CELLS]
    lines.append(f".include {slice_netlist}")
    lines += [line.replace("$ROOT", str(root)) for line in source[1:]]
    return "\n".join(lines) + "\n"


def simulation_failed(log):
    return FAILURE.search(log) is not None


def limits(root):
    rows = []
    for name in ("sapcam", "slice"):
        rows += tomllib.loads((root / "signoff" / f"{name}.limits.toml").read_text()).get("spec", [])
    return {row["figure"]: row for row in rows if "samples" not in row and not row.get("stretch")}


def run(root, folder, crossing, bench, slice_netlist):
    work = folder / f"{bench}_{crossing.name}"
    work.mkdir(parents=True, exist_ok=True)
    # The kit's cards need HSPICE compatibility; without it a whole-macro run took several times as long.
    (work / ".spiceinit").write_text("set ng_nomodcheck\nset num_threads=1\nset ngbehavior=hsa\nset norefvalue\n")
    (work / "run.sp").write_text(deck(root, crossing, bench, slice_netlist))
    with open(work / "run.log", "w") as log:
        simulation = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)
    text = (work / "run.log").read_text()
    if simulation.returncode != 0:
        return crossing, bench, None, f"ngspice exited with {simulation.returncode}"
    if simulation_failed(text):
        return crossing, bench, None, "ngspice reported an error"
    printed = text
    if BENCHES[bench][1]:
        env = dict(os.environ, SIGNOFF_DIR=str(work))
        post = subprocess.run(BENCHES[bench][1].split(), cwd=root, env=env, capture_output=True, text=True)
        (work / "post.log").write_text(post.stdout + post.stderr)
        if post.returncode != 0:
            return crossing, bench, None, "the measurement failed"
        printed += post.stdout
    figures = {}
    for line in printed.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[f"{bench}.{match.group(1)}"] = float(match.group(2))
    return crossing, bench, figures, ""


def judge(figures, rows):
    """Each figure that has a row, against the row's limits."""
    verdicts = []
    for figure, value in sorted(figures.items()):
        row = rows.get(figure)
        if row is None:
            verdicts.append((figure, value, "printed", True))
            continue
        meets = ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
        bound = " ".join(f"{key} {row[key]:g}" for key in ("min", "max") if key in row)
        verdicts.append((figure, value, f"{row['name']} ({bound})", meets))
    return verdicts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path("build/crossings"))
    parser.add_argument("--jobs", type=int, default=3, help="parallel runs; a whole-macro run holds about 5.5 GB")
    parser.add_argument("--only", nargs="*", help="crossing names")
    parser.add_argument("--benches", nargs="*", choices=sorted(BENCHES), default=sorted(BENCHES))
    parser.add_argument("--slice", type=Path, required=True, help="netlist of the sense slice, extracted or schematic")
    args = parser.parse_args(argv)
    root = Path.cwd().resolve()
    rows = limits(root)
    if not args.slice.is_file():
        parser.error(f"no slice netlist at {args.slice}")
    chosen = [crossing for crossing in CROSSINGS if not args.only or crossing.name in args.only]
    if args.only and len(chosen) != len(args.only):
        parser.error("unknown crossing name")
    jobs = [(crossing, bench) for crossing in chosen for bench in args.benches]
    failures = 0
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: run(root, args.out.resolve(), *job, args.slice.resolve()), jobs))
    for crossing, bench, figures, problem in results:
        if figures is None or not figures:
            failures += 1
            print(f"{crossing.name} {bench}: FAILED, {problem or 'no figure printed'}")
            continue
        for figure, value, row, meets in judge(figures, rows):
            failures += not meets
            print(f"{crossing.name} {figure} = {value:g}  {row}  {'meets' if meets else 'MISSES'}")
    print(f"crossing failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
