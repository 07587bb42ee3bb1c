"""Extracted capacitance of the sense slice's mirror pairs, REF side against ML side."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

CELL = "sense_slice"
RAILS = ("VDD", "VSS")
UNITS = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")

# REF-side name, ML-side name
PAIRS = [("REF", "ML"), ("xref", "xml"), ("OUT", "OUTB"), ("body_ref", "body_ml")]
# Each row is {label: (net for the REF side, net for the ML side)}; "chg_b" stands for every net that a
# CHG-gated device drives.
TARGETS = [("PARK", ("PARK", "PARK")), ("DIS", ("DIS", "DIS")), ("CHG", ("CHG", "CHG")),
           ("chg_b", ("chg_b", "chg_b")), ("SEN", ("SEN", "SEN")),
           ("own STEP", ("STEP_REF", "STEP_ML")), ("other STEP", ("STEP_ML", "STEP_REF"))]


class ExtractionError(ValueError):
    pass


# NETLIST
def lines_of(text):
    """Statements of the cell with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = line.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise ExtractionError("a continuation line comes first")
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def farads(word, statement):
    match = VALUE.match(word)
    if not match or match.group(2).lower() not in UNITS:
        raise ExtractionError(f"cannot read the value of '{statement}'")
    value = float(match.group(1)) * UNITS[match.group(2).lower()]
    if value < 0:
        raise ExtractionError(f"negative capacitance in '{statement}'")
    return value


def read(text):
    """Ports, MOSFETs as (drain, gate, source, bulk) and couplings {(a, b): F} of the cell."""
    ports, devices, couplings = None, [], defaultdict(float)
    inside, ended = False, False
    for statement in lines_of(text):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside:
                raise ExtractionError("a .subckt inside the cell")
            if len(words) > 1 and words[1] == CELL:
                inside, ports = True, words[2:]
            continue
        if keyword == ".ends":
            if inside:
                inside, ended = False, True
            continue
        if not inside:
            continue
        if keyword[0] == "x":
            params = [word for word in words[1:] if "=" in word]
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) == 5 and ("nfet" in nodes[4] or "pfet" in nodes[4]):
                devices.append(tuple(nodes[:4]))
            elif len(nodes) < 3 or not params:
                raise ExtractionError(f"cannot read the device '{statement}'")
        elif keyword[0] == "c":
            if len(words) != 4:
                raise ExtractionError(f"cannot read the capacitor '{statement}'")
            a, b = words[1], words[2]
            if a == b:
                continue
            couplings[tuple(sorted((a, b)))] += farads(words[3], statement)
        else:
            raise ExtractionError(f"unexpected '{statement}' in the cell")
    if ports is None:
        raise ExtractionError(f"no .subckt {CELL}")
    if not ended:
        raise ExtractionError(f".subckt {CELL} has no .ends")
    if not couplings:
        raise ExtractionError("the cell holds no capacitance")
    return ports, devices, dict(couplings)


# NETS
def input_drains(devices):
    """xref and xml: the pair devices' terminals other than their shared tail."""
    pair = {}
    for gate, body in (("REF", "body_ref"), ("ML", "body_ml")):
        found = [device for device in devices if device[1] == gate and device[3] == body]
        if len(found) != 1:
            raise ExtractionError(f"{len(found)} devices have gate {gate} and body {body}, not one")
        pair[gate] = {found[0][0], found[0][2]}
    tails = pair["REF"] & pair["ML"]
    if len(tails) != 1:
        raise ExtractionError("the input devices share no single tail")
    return (pair["REF"] - tails).pop(), (pair["ML"] - tails).pop()


def charge_nets(devices):
    nets = {terminal for device in devices if device[1] == "CHG" for terminal in (device[0], device[2])}
    nets -= set(RAILS)
    if not nets:
        raise ExtractionError("no device is gated by CHG")
    return nets


def table(text):
    """Rows of (pair, quantity, REF side F, ML side F)."""
    ports, devices, couplings = read(text)
    xref, xml = input_drains(devices)
    names = {"xref": xref, "xml": xml}
    groups = {"chg_b": charge_nets(devices)}
    known = set(ports) | {net for pair in couplings for net in pair}
    for pair in PAIRS:
        for name in pair:
            if names.get(name, name) not in known:
                raise ExtractionError(f"the extraction has no net {name}")
    for _, targets in TARGETS:
        for name in targets:
            if name not in groups and name not in known:
                raise ExtractionError(f"the extraction has no net {name}")

    def total(net):
        return sum(value for pair, value in couplings.items() if net in pair)

    def between(net, target):
        return sum(couplings.get(tuple(sorted((net, other))), 0.0) for other in groups.get(target, {target}))

    rows = []
    for ref_name, ml_name in PAIRS:
        ref_net, ml_net = names.get(ref_name, ref_name), names.get(ml_name, ml_name)
        label = f"{ref_name}/{ml_name}"
        rows.append((label, "total", total(ref_net), total(ml_net)))
        for what, (ref_target, ml_target) in TARGETS:
            rows.append((label, f"to {what}", between(ref_net, ref_target), between(ml_net, ml_target)))
    return rows


def report(rows):
    lines = [f"{'pair':<18}{'capacitance':<16}{'REF side fF':>12}{'ML side fF':>12}{'difference fF':>15}"]
    for label, what, ref_side, ml_side in rows:
        # Rounded first, so that a difference of a few attofarads prints as +0.000 and not as -0.000.
        difference = round((ref_side - ml_side) * 1e15, 3) + 0.0
        lines.append(f"{label:<18}{what:<16}{ref_side * 1e15:>12.3f}{ml_side * 1e15:>12.3f}{difference:>+15.3f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--extraction", type=Path, required=True, help="Magic's netlist of the flat slice")
    args = parser.parse_args(argv)
    try:
        rows = table(args.extraction.read_text())
    except (ExtractionError, OSError, UnicodeDecodeError) as error:
        print(f"mirror_caps: {error}", file=sys.stderr)
        return 1
    print(report(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
