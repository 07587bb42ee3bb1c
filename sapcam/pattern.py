"""Test pattern of the search bench and its stimulus for ngspice."""

import argparse
import json
from dataclasses import dataclass, field
from pathlib import Path

from .tcam import ENTRIES, FULL, WIDTH, Tcam

PERIOD_NS = 8.0
FIRST_EDGE_NS = 16.0      # VDD has settled by then
VDD_RAMP_NS = 10.0
EDGE_NS = 0.1
HOLD_NS = 0.5             # inputs move this long after the rising edge
SAMPLE_BEFORE_EDGE_NS = 0.3
SOURCE_OHMS = 500         # driving gate of the host bus

# CONTROLLER SCHEDULE
RESET_RELEASE_EDGE = 3    # RST_N rises in the low phase before this edge
RESET_ASSERT_NS = 2.0     # with VDD already up, the host pulls RST_N low this long into the run
SYNC_EDGES = 2            # reset synchroniser depth
# The whole-macro benches run a controller build with a 35-cycle period and one step a phase (Makefile).
PHASE_CYCLES = 1
TRAINING_CYCLES = 2 + 2 * PHASE_CYCLES
MARGIN_CYCLES = 2
SEARCH_PERIOD = 35

BUS_PINS = {"key": WIDTH, "kmask": WIDTH, "addr": 4, "wdata": WIDTH, "wmask": WIDTH}


@dataclass
class Operation:
    kind: str             # write, search, write_search
    address: int = 0
    value: int = 0
    mask: int = 0
    note: str = ""


@dataclass
class Schedule:
    edges: dict = field(default_factory=dict)   # edge index -> Operation
    last_edge: int = 0
    trainings: list = field(default_factory=list)
    train_off: bool = False
    vdd_ramp: bool = True     # else VDD is up before the run starts, as a preload needs


def entries():
    """Sixteen distinct entries; neighbours differ in one cared bit, two X bits each."""
    base = 0xA5C3
    table = []
    for row in range(ENTRIES):
        value = base ^ ((1 << row) - 1)
        mask = (1 << ((row + 5) % WIDTH)) | (1 << ((row + 11) % WIDTH))
        table.append((value, mask))
    return table


def operations():
    """Writes, then full-match keys (each a one-bit miss of its neighbours) with a wildcard after every fourth, one
    extra miss and the extreme keys."""
    table = entries()
    writes = []
    for row, (value, mask) in enumerate(table):
        writes.append(Operation("write", row, value, mask, f"entry {row}"))
    # SEARCH with WRITE performs the write alone and leaves MATCH as it was
    writes[-1].kind = "write_search"

    # Each wildcard matches four or more rows and follows another search, so a reference that the previous
    # search left high shows as wrong match bits.
    searches = []
    for row, (value, _) in enumerate(table):
        note = f"full match {row}" + (f", one-bit miss {row + 1} at bit {row}" if row < ENTRIES - 1 else "")
        searches.append(Operation("search", 0, value, 0, note))
        if row % 4 == 3:
            first = row - 3
            wildcard = ((1 << 4) - 1) << first
            searches.append(Operation("search", 0, table[first][0], wildcard, f"wildcard bits {first}..{first + 3}"))
    value0 = table[0][0]
    searches.append(Operation("search", 0, value0 ^ (1 << (WIDTH - 1)), 0, "one-bit miss 0 at bit 15"))
    searches.append(Operation("search", 0, FULL, 0, "all-ones key"))
    searches.append(Operation("search", 0, 0, 0, "all-zeros key"))
    # Every key bit masked raises no search line, and every entry matches.
    searches.append(Operation("search", 0, 0, FULL, "every key bit masked"))
    return writes, searches


def schedule(period=SEARCH_PERIOD):
    writes, searches = operations()
    first_training = RESET_RELEASE_EDGE + SYNC_EDGES
    second_training = first_training + period
    plan = Schedule(trainings=[first_training, second_training])

    # READY is low in the cycle before a training, so the last request sits two edges ahead of it
    edge = first_training + TRAINING_CYCLES + MARGIN_CYCLES + 1
    slots = second_training - MARGIN_CYCLES - edge
    before = slots - len(writes)
    if before < 1 or before >= len(searches):
        raise ValueError(f"period {period} leaves {slots} request slots before the training")
    for op in writes + searches[:before]:
        plan.edges[edge] = op
        edge += 1

    edge = second_training + TRAINING_CYCLES + MARGIN_CYCLES + 1
    for op in searches[before:]:
        plan.edges[edge] = op
        edge += 1
    plan.last_edge = edge + 1
    return plan


def edge_time(edge):
    return FIRST_EDGE_NS + PERIOD_NS * edge


def expected(plan, preloaded=None):
    """Match vector after every cycle, from the behavioural TCAM."""
    tcam = Tcam()
    for row, (value, mask) in enumerate(preloaded or []):
        tcam.write(row, value, mask)
    match = 0
    cycles = []
    for edge in range(plan.last_edge):
        op = plan.edges.get(edge)
        if op is not None:
            if op.kind in ("write", "write_search"):
                tcam.write(op.address, op.value, op.mask)
            else:
                match = tcam.search(op.value, op.mask)
        cycles.append(match)
    return cycles


class Waveform:
    """Piecewise-linear logic waveform with fixed edges."""

    def __init__(self, initial=0):
        self.points = [(0.0, initial)]

    def set(self, time_ns, level):
        last_time, last_level = self.points[-1]
        if level == last_level:
            return
        if time_ns <= last_time:
            raise ValueError("edges out of order")
        self.points.append((time_ns, last_level))
        self.points.append((time_ns + EDGE_NS, level))

    def spice(self):
        words = []
        for time_ns, level in self.points:
            words.append(f"{time_ns:.3f}n {'{vdd}' if level else '0'}")
        lines = []
        for start in range(0, len(words), 6):
            lines.append("+ " + " ".join(words[start:start + 6]))
        return lines


def waveforms(plan):
    # A run that starts with VDD up asserts reset with a falling edge, as a host does after power-up;
    # one that ramps VDD holds RST_N low from the start.
    waves = {"clk": Waveform(), "rst_n": Waveform(int(not plan.vdd_ramp)), "search": Waveform(),
             "write": Waveform(), "train_off": Waveform(int(plan.train_off))}
    for pin, width in BUS_PINS.items():
        for bit in range(width):
            waves[f"{pin}{bit}"] = Waveform()

    for edge in range(plan.last_edge + 1):
        rise = edge_time(edge)
        waves["clk"].set(rise, 1)
        waves["clk"].set(rise + PERIOD_NS / 2, 0)
    waves["rst_n"].set(RESET_ASSERT_NS, 0)
    waves["rst_n"].set(edge_time(RESET_RELEASE_EDGE) - PERIOD_NS / 4, 1)

    for edge in range(plan.last_edge):
        op = plan.edges.get(edge)
        when = edge_time(edge - 1) + HOLD_NS
        if op is None:
            waves["search"].set(when, 0)
            waves["write"].set(when, 0)
            continue
        waves["search"].set(when, int(op.kind in ("search", "write_search")))
        waves["write"].set(when, int(op.kind in ("write", "write_search")))
        if op.kind == "search":
            fields = {"key": op.value, "kmask": op.mask}
        else:
            fields = {"addr": op.address, "wdata": op.value, "wmask": op.mask}
        for pin, word in fields.items():
            for bit in range(BUS_PINS[pin]):
                waves[f"{pin}{bit}"].set(when, (word >> bit) & 1)
    return waves


def stimulus(plan, waves=None):
    lines = ["* Stimulus written by sapcam/pattern.py"]
    if plan.vdd_ramp:
        lines.append(f"v_supply vdd_drive 0 pwl(0 0 {VDD_RAMP_NS:g}n {{vdd}})")
    else:
        lines.append("v_supply vdd_drive 0 {vdd}")
    lines.append("r_supply vdd_drive vdd 0.1")
    for name, wave in (waves or waveforms(plan)).items():
        lines.append(f"v_{name} {name}_drive 0 pwl(")
        lines.extend(wave.spice())
        lines.append("+ )")
        lines.append(f"r_{name} {name}_drive {name} {SOURCE_OHMS}")
    last = max(plan.edges)
    lines.append(f".param last_cycle_start={edge_time(last):.3f}n last_cycle_stop={edge_time(last + 1):.3f}n")
    lines.append(f".param tstop={edge_time(plan.last_edge) + 1:.1f}n")
    return "\n".join(lines) + "\n"


def saves(prefix="xmacro."):
    """Nets that the search and sense checks read."""
    nets = ["vdd", "clk", "ready", f"{prefix}sen", f"{prefix}ref", f"{prefix}pre_b", f"{prefix}sclk"]
    nets += [f"match{bit}" for bit in range(WIDTH)]
    for name in ("sl", "slb"):
        nets += [f"{prefix}{name}{bit}" for bit in range(WIDTH)]
    for name in ("ml", "out", "outb"):
        nets += [f"{prefix}{name}{row}" for row in range(ENTRIES)]
    # one written cell and its word and bit lines, for write debugging
    nets += [f"{prefix}wl0", f"{prefix}wl1", f"{prefix}bl0_0", f"{prefix}blb0_0", f"{prefix}wclk"]
    nets += [f"{prefix}xarray.x1_0.{node}" for node in ("d0", "d0b", "d1", "d1b")]
    lines = ["* Saved nets, written by sapcam/pattern.py"]
    for start in range(0, len(nets), 8):
        lines.append(".save " + " ".join(f"v({net})" for net in nets[start:start + 8]))
    return "\n".join(lines) + "\n"


def body_saves(prefix="xmacro."):
    """Both trimmed bodies of every sense slice."""
    nets = [f"{prefix}xsense{row}.{side}" for row in range(ENTRIES) for side in ("body_ref", "body_ml")]
    lines = [".save " + " ".join(f"v({net})" for net in nets[start:start + 8]) for start in range(0, len(nets), 8)]
    return "\n".join(lines) + "\n"


def preload(table, prefix="xmacro.xarray"):
    """Initial conditions that store each (value, mask) entry in its row without writes."""
    lines = ["* Preloaded entries, written by sapcam/pattern.py"]
    for row, (value, mask) in enumerate(table):
        words = []
        for column in range(WIDTH):
            cared = not (mask >> column) & 1
            bit = (value >> column) & 1
            d0 = cared and not bit
            d1 = cared and bit
            cell = f"{prefix}.x{row}_{column}"
            for node, level in (("d0", d0), ("d0b", not d0), ("d1", d1), ("d1b", not d1)):
                words.append(f"v({cell}.{node})={'{vdd}' if level else '0'}")
        for start in range(0, len(words), 4):
            lines.append(".ic " + " ".join(words[start:start + 4]))
    return "\n".join(lines) + "\n"


def start_levels(plan, prefix="xmacro.xlogic", test_ref=0):
    """Initial conditions that start each input pin and its buffer at the pin's first level.

    A run that starts with VDD up (uic) would otherwise begin with every node at 0 V, and the input
    buffers' outputs pass through mid-supply as they settle, which the controller reads as edges.
    """
    pins = {name: wave.points[0][1] for name, wave in waveforms(plan).items()}
    pins.update({"test_ref": test_ref, "bist_start": 0})   # tied through 1 kohm in these benches
    words = ["v(vdd)={vdd}"]
    for name, level in pins.items():
        high, low = "{vdd}", "0"
        words.append(f"v({name})={high if level else low}")
        words.append(f"v({prefix}.xin_{name}.mid)={low if level else high}")
        words.append(f"v({prefix}.{name}_buf)={high if level else low}")
    lines = ["* Start levels of the input pins and buffers, written by sapcam/pattern.py"]
    for start in range(0, len(words), 4):
        lines.append(".ic " + " ".join(words[start:start + 4]))
    return "\n".join(lines) + "\n"


SENSE_KEY = 0x5A96


def sense_entries():
    """Rows 0 to 7 match the key, rows 8 to 15 miss it in one bit, each in a different column."""
    table = []
    for row in range(ENTRIES):
        mask = 1 << ((row * 5 + 3) % WIDTH) if row < 8 else 0
        value = SENSE_KEY if row < 8 else SENSE_KEY ^ (1 << (2 * (row - 8) + 1))
        table.append((value, mask))
    return table


SENSE_REWRITTEN = 1   # the row of the cell that saves() keeps


def sense_plan():
    """Reset with TRAIN_OFF, so the macro is ready after DISCHARGE, then a write and two mixed searches back to back.

    The write stores what the entry already holds, so both searches expect the same vector.
    """
    start = RESET_RELEASE_EDGE + SYNC_EDGES + 2 + MARGIN_CYCLES + 1
    plan = Schedule(trainings=[RESET_RELEASE_EDGE + SYNC_EDGES], train_off=True, vdd_ramp=False)
    value, mask = sense_entries()[SENSE_REWRITTEN]
    plan.edges[start] = Operation("write", SENSE_REWRITTEN, value, mask, f"entry {SENSE_REWRITTEN} as preloaded")
    for index, after in enumerate(("a write", "a search"), 1):
        plan.edges[start + index] = Operation("search", 0, SENSE_KEY, 0,
                                              f"eight full matches, eight one-bit misses, right after {after}")
    plan.last_edge = max(plan.edges) + 1
    return plan


def energy_key():
    return (~entries()[0][0]) & FULL


def energy_plan(count=3):
    """Power-up training, then all-miss searches back to back."""
    first = RESET_RELEASE_EDGE + SYNC_EDGES
    start = first + TRAINING_CYCLES + MARGIN_CYCLES + 1
    plan = Schedule(trainings=[first], vdd_ramp=False)
    for index in range(count):
        plan.edges[start + index] = Operation("search", 0, energy_key(), 0, "all-miss key")
    plan.last_edge = start + count
    return plan


TRAINING_PHASE_CYCLES = 20
TRAINING_PERIOD = 50


def controller_energy_plan(count=3):
    """The energy plan's searches for the routed controller, which trains with the product's 20-step phases."""
    first = RESET_RELEASE_EDGE + SYNC_EDGES
    start = first + 2 + 2 * TRAINING_PHASE_CYCLES + MARGIN_CYCLES + 1
    plan = Schedule(trainings=[first])
    for index in range(count):
        plan.edges[start + index] = Operation("search", 0, energy_key(), 0, "all-miss key")
    plan.last_edge = start + count
    return plan


def training_plan(phase_cycles=TRAINING_PHASE_CYCLES, period=TRAINING_PERIOD):
    """Reset training, two searches, a periodic training with the product's phases, the same searches again."""
    first = RESET_RELEASE_EDGE + SYNC_EDGES
    second = first + period
    cycles = 2 + 2 * phase_cycles
    plan = Schedule(trainings=[first, second], vdd_ramp=False)
    keys = [(SENSE_KEY, "eight full matches, eight one-bit misses"),
            (sense_entries()[12][0], "full match 12, one- and two-bit misses elsewhere")]
    start = first + cycles + MARGIN_CYCLES + 1
    if start + len(keys) > second - MARGIN_CYCLES:
        raise ValueError(f"period {period} leaves no room for the searches before the second training")
    for training_start in (start, second + cycles + MARGIN_CYCLES + 1):
        for index, (key, note) in enumerate(keys):
            plan.edges[training_start + index] = Operation("search", 0, key, 0, note)
    plan.last_edge = max(plan.edges) + 1
    return plan


def description(plan, preloaded=None):
    vectors = expected(plan, preloaded)
    ops = []
    for edge in sorted(plan.edges):
        op = plan.edges[edge]
        ops.append({"edge": edge, "kind": op.kind, "address": op.address, "value": op.value,
                    "mask": op.mask, "note": op.note})
    return {
        "period_ns": PERIOD_NS,
        "first_edge_ns": FIRST_EDGE_NS,
        "sample_before_edge_ns": SAMPLE_BEFORE_EDGE_NS,
        "trainings": plan.trainings,
        "last_edge": plan.last_edge,
        "operations": ops,
        "match_after_cycle": vectors,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, required=True, help="folder for the stimulus and the expected vectors")
    parser.add_argument("--period", type=int, default=SEARCH_PERIOD)
    parser.add_argument("--training", action="store_true",
                        help="only the whole-macro run with the product's 20-step training phases")
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    if args.training:
        plan = training_plan()
        (args.out / "search_stimulus.spice").write_text(stimulus(plan))
        (args.out / "search_preload.spice").write_text(preload(sense_entries()) + start_levels(plan))
        training = description(plan, sense_entries())
        training["training_cycles"] = 2 + 2 * TRAINING_PHASE_CYCLES
        (args.out / "search_expected.json").write_text(json.dumps(training, indent=1) + "\n")
        (args.out / "saves.spice").write_text(saves() + body_saves())
        return 0
    plan = schedule(args.period)
    (args.out / "search_stimulus.spice").write_text(stimulus(plan))
    (args.out / "search_expected.json").write_text(json.dumps(description(plan), indent=1) + "\n")

    (args.out / "saves.spice").write_text(saves())

    plan = sense_plan()
    (args.out / "sense_stimulus.spice").write_text(stimulus(plan))
    (args.out / "sense_preload.spice").write_text(preload(sense_entries()) + start_levels(plan))
    sense = description(plan, sense_entries())
    (args.out / "sense_expected.json").write_text(json.dumps(sense, indent=1) + "\n")

    plan = energy_plan()
    (args.out / "energy_stimulus.spice").write_text(stimulus(plan))
    (args.out / "energy_preload.spice").write_text(preload(entries()) + start_levels(plan))
    energy = description(plan, entries())
    (args.out / "energy_expected.json").write_text(json.dumps(energy, indent=1) + "\n")

    plan = controller_energy_plan()
    (args.out / "controller_energy_stimulus.spice").write_text(stimulus(plan))


if __name__ == "__main__":
    main()
