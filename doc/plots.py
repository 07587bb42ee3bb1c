"""Datasheet plots from a signoff run folder and a kept sense run."""

import argparse
import csv
import json
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from sapcam import rawfile  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_hot", "fs_hot"]
OFFSET_CORNERS = ["tt", "ss_cold", "ff_hot"]
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def printed(log):
    values = {}
    for line in Path(log).read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def strobe(raw, expected, out):
    """A full match, a one-bit miss and REF around the strobe of the sense bench's search after a search."""
    vectors = rawfile.read(raw)
    description = json.loads(Path(expected).read_text())
    edge = [op["edge"] for op in description["operations"] if op["kind"] == "search"][-1]
    vector = description["match_after_cycle"][edge]
    start = (description["first_edge_ns"] + description["period_ns"] * edge) * 1e-9
    time = vectors["time"]
    window = (time > start - 0.5e-9) & (time < start + 3e-9)
    match_row = next(row for row in range(16) if vector >> row & 1)
    miss_row = next(row for row in range(16) if not vector >> row & 1)
    figure, axis = plt.subplots(figsize=(6, 3.4))
    shown = [(f"v(xmacro.ml{match_row})", f"ML{match_row}, full match"),
             (f"v(xmacro.ml{miss_row})", f"ML{miss_row}, one-bit miss"),
             ("v(xmacro.ref)", "REF"), ("v(xmacro.sen)", "SEN")]
    for name, label in shown:
        axis.plot((time[window] - start) * 1e9, vectors[name][window], label=label)
    axis.set_xlabel("time after the rising clock edge (ns)")
    axis.set_ylabel("V")
    axis.legend(fontsize=8, loc="lower left")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def offsets(folder, out):
    """Each mismatch sample's offset with training on and off at the offset corners."""
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for index, corner in enumerate(OFFSET_CORNERS):
        logs = sorted((folder / "spec" / "offset").glob(f"{corner}_sample_*/run.log"))
        if not logs:
            raise SystemExit(f"no offset runs at {corner} in {folder}")
        # The trips are printed by the bench's post (sapcam.trip_check) into post.log.
        values = [printed(log) | (printed(log.with_name("post.log")) if log.with_name("post.log").exists() else {})
                  for log in logs]
        on = [value["vos_on_mv"] for value in values]
        off = [value["vos_off_mv"] for value in values]
        spread = np.linspace(-0.15, 0.15, len(values))
        axis.plot(index - 0.2 + spread, off, "o", color="tab:gray", markersize=3,
                  label="training off" if index == 0 else None)
        axis.plot(index + 0.2 + spread, on, "o", color="tab:blue", markersize=3,
                  label="training on, 10 us later" if index == 0 else None)
    axis.set_xticks(range(len(OFFSET_CORNERS)), OFFSET_CORNERS)
    axis.set_ylabel("input-referred offset (mV)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def corners(folder, out):
    """Search delay and the sense margins at every corner, from the run's table of row values."""
    rows = {}
    with open(folder / "spec" / "values.csv") as table:
        for entry in csv.DictReader(table):
            rows[(entry["row"], entry["where"])] = float(entry["value"])
    figure, (delay, margin) = plt.subplots(1, 2, figsize=(7.5, 3.2))
    delay.bar(CORNERS, [rows[("search_delay", corner)] for corner in CORNERS])
    delay.axhline(3.0, color="tab:red", linestyle="--", linewidth=1)
    delay.set_ylabel("search delay (ns)")
    for name, label in (("ml_differential", "match minus miss"), ("match_to_reference", "match above REF"),
                        ("miss_to_reference", "REF above miss")):
        margin.plot(CORNERS, [rows[(name, corner)] for corner in CORNERS], "o-", label=label)
    margin.axhline(40, color="tab:red", linestyle="--", linewidth=1)
    margin.axhline(120, color="tab:red", linestyle=":", linewidth=1)
    margin.set_ylabel("mV at the strobe")
    margin.legend(fontsize=7)
    for axis in (delay, margin):
        axis.tick_params(axis="x", labelrotation=45, labelsize=8)
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def rates(folder, out):
    """The model's miss and false-match rates of the whole macro at every corner."""
    values = {}
    for corner in CORNERS:
        log = folder / "spec" / "model" / corner / "command.log"
        if not log.is_file():
            raise SystemExit(f"no model run at {corner} in {folder}")
        values[corner] = printed(log)
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for name, label in (("miss_rate_macro_log10", "miss (a matching row read as a miss)"),
                        ("false_match_rate_macro_log10", "false match (a missing row read as a match)")):
        axis.plot(CORNERS, [values[corner].get(name, np.nan) for corner in CORNERS], "o-", label=label)
    axis.set_ylabel("log10 of the rate per search, whole macro")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", type=Path, default=Path("build/signoff/sapcam"))
    parser.add_argument("--sense-raw", type=Path)
    parser.add_argument("--sense-expected", type=Path, default=Path("build/bench/sense_expected.json"))
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("--only", nargs="*", choices=["strobe", "offset", "corners", "rates"])
    args = parser.parse_args(argv)
    chosen = args.only or ["strobe", "offset", "corners", "rates"]
    if "strobe" in chosen:
        if not args.sense_raw:
            parser.error("the strobe plot needs --sense-raw")
        strobe(args.sense_raw, args.sense_expected, args.out / "plot_strobe.png")
    if "offset" in chosen:
        offsets(args.signoff, args.out / "plot_offset.png")
    if "corners" in chosen:
        corners(args.signoff, args.out / "plot_corners.png")
    if "rates" in chosen:
        rates(args.signoff, args.out / "plot_rates.png")


if __name__ == "__main__":
    main()
