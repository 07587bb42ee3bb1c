"""The drawn slice's extraction with the p-well to deep n-well junction of each body as a linear capacitor."""

import argparse
import ast
import operator
import os
import re
import sys
from pathlib import Path

CARD = "sky130_fd_pr__model__parasitic__diode_pw2dn"
CELL = "sense_slice"
BODIES = {"body_ref": "cwell_ref", "body_ml": "cwell_ml"}
DEEP_NWELL_NET = "VDD"
REVERSE_VOLTS = 1.8

# GDS layers as Magic writes them for sky130A
LAYERS = {"dnwell": (64, 18), "nwell": (64, 20), "tap": (65, 44), "psdm": (94, 20), "licon": (66, 44),
          "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20)}
LABELS = {"met1": (68, 5), "met2": (69, 5)}


class WellError(ValueError):
    pass


# KIT CARD
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}


def evaluate(text, definitions, seen=()):
    """Value of a card expression; names come from the kit's .param statements."""
    text = text.strip().strip("{}'").strip()

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.operand))
        if isinstance(node, ast.Name):
            name = node.id.lower()
            if name in seen or name not in definitions:
                raise WellError(f"{node.id} in '{text}' has no value")
            return evaluate(definitions[name], definitions, (*seen, name))
        raise WellError(f"cannot evaluate '{text}'")

    try:
        return value(ast.parse(text, mode="eval").body)
    except (SyntaxError, ArithmeticError) as error:
        raise WellError(f"cannot evaluate '{text}': {error}") from None


def statements(text):
    """SPICE statements with their continuation lines joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = re.split(r"[;$]", line, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{}']+)")


def parameters(*texts):
    """{name: expression} of every .param statement; later texts override earlier ones, as in a deck."""
    found = {}
    for text in texts:
        for statement in statements(text):
            if statement.lower().startswith(".param"):
                found |= {name.lower(): expression for name, expression in ASSIGNMENT.findall(statement[6:])}
    return found


def card(models_text, definitions):
    """cj (F/um2), cjsw (F/um), mj, mjsw, pb and pbsw of the kit's p-well to deep n-well card."""
    body = re.search(rf"^\.subckt\s+{CARD}\s.*?^\.ends\s+{CARD}\b", models_text, re.M | re.S | re.I)
    if not body:
        raise WellError(f"no .subckt {CARD} in the diode models")
    model = next((s for s in statements(body.group(0)) if s.lower().startswith(".model")), None)
    if model is None:
        raise WellError(f"{CARD} holds no .model")
    values = {name.lower(): expression for name, expression in ASSIGNMENT.findall(model)}
    # ngspice calls the sidewall's built-in potential php; pbsw is its other name.
    values.setdefault("pbsw", values.get("php"))
    wanted = ("cj", "cjsw", "mj", "mjsw", "pb", "pbsw")
    if missing := [name for name in wanted if values.get(name) is None]:
        raise WellError(f"{CARD} has no {', '.join(missing)}")
    found = {name: evaluate(values[name], definitions) for name in wanted}
    if odd := [name for name, value in found.items() if not value > 0 or (name.startswith("m") and value >= 1)]:
        raise WellError(f"{CARD} has implausible {', '.join(f'{name} = {found[name]:g}' for name in odd)}")
    # The card's cj and cjsw carry factors of 1e-12 and 1e-6, so that its instances give area and perim in
    # um2 and um; the same factors make them farads per um2 and per um here.
    return found


def junction_farads(area_um2, perimeter_um, values, reverse_volts):
    """Depletion capacitance of the bottom and the sidewall at a reverse bias."""
    bottom = area_um2 * values["cj"] / (1 + reverse_volts / values["pb"]) ** values["mj"]
    side = perimeter_um * values["cjsw"] / (1 + reverse_volts / values["pbsw"]) ** values["mjsw"]
    return bottom + side


# DRAWN P-WELLS
def wells(gds_path, nets=tuple(BODIES)):
    """{net: (area um2, perimeter um)} of each isolated p-well, named by the label on its tap's metal."""
    import klayout.db as db

    if not Path(gds_path).is_file():
        raise WellError(f"{gds_path} does not exist")
    layout = db.Layout()
    layout.read(str(gds_path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise WellError(f"{gds_path} has {len(tops)} top cells")
    top = tops[0]
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: extractor.make_layer(layout.layer(*pair), name) for name, pair in LAYERS.items()}
    labels = {name: extractor.make_text_layer(layout.layer(*pair), f"{name}_label") for name, pair in LABELS.items()}
    # An isolated p-well is deep n-well that no n-well covers; only its p+ taps lead up to the metal.
    pwell = layers["dnwell"] - layers["nwell"]
    ptap = layers["tap"] & layers["psdm"]
    extractor.register(pwell, "pwell")
    extractor.register(ptap, "ptap")
    chain = [pwell, ptap, layers["licon"], layers["li"], layers["mcon"], layers["met1"], layers["via"], layers["met2"]]
    for region in chain:
        extractor.connect(region)
    for lower, upper in zip(chain, chain[1:]):
        extractor.connect(lower, upper)
    for name, label in labels.items():
        extractor.connect(layers[name], label)
    extractor.extract_netlist()
    circuit = extractor.netlist().circuit_by_name(top.name)
    scale = layout.dbu
    found, unnamed = {}, 0
    for net in circuit.each_net() if circuit else []:
        shapes = extractor.shapes_of_net(net, pwell, True).merged()
        if shapes.is_empty():
            continue
        name = net.name
        if not name:
            unnamed += 1
            continue
        if name in found or shapes.count() != 1:
            raise WellError(f"{name} is on more than one isolated p-well")
        found[name] = (shapes.area() * scale ** 2, shapes.perimeter() * scale)
    if missing := [net for net in nets if net not in found]:
        others = [f"one on {name}" for name in found if name not in nets] + [f"{unnamed} without a label"] * bool(unnamed)
        raise WellError(f"no isolated p-well is on {', '.join(missing)} in {gds_path}"
                        + (f" (there is {' and '.join(others)})" if others else ""))
    if strangers := sorted(set(found) - set(nets)):
        raise WellError(f"isolated p-wells on {', '.join(strangers)} are not bodies of this cell")
    return found


# NETLIST
def subckt_ports(text, name=CELL):
    for statement in statements(text):
        words = statement.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise WellError(f"no .subckt {name}")


def in_kit_units(statement):
    """Magic writes a diode's area in pm2 and its perimeter in pm; the kit's cards take um2 and um."""
    words = statement.split()
    if len(words) < 4 or words[0][0] not in "Xx" or "__diode_" not in statement:
        return statement
    scales = {"area": 1e12, "perim": 1e6}

    def converted(word):
        key, _, value = word.partition("=")
        if key.lower() not in scales:
            return word
        try:
            return f"{key}={float(value) / scales[key.lower()]:.6g}"
        except ValueError:
            raise WellError(f"cannot read {word} in '{statement}'") from None

    return " ".join(converted(word) for word in words)


def shorted_junction(statement):
    """A MOSFET with its drain and source on one net, with both junctions those of its own diffusions.

    Magic writes the device's own diffusion on one terminal and the whole net's on the other, which counts
    every other junction on that net twice. The generators draw the two diffusions alike, so the smaller
    terminal is taken for both. Returns the statement and whether it changed.
    """
    words = statement.split()
    if len(words) < 6 or words[0][0] not in "Xx" or not re.search(r"__[np]fet_", words[5]):
        return statement, False
    # A device on its own body net has its junctions shorted, so they do not matter.
    if words[1] != words[3] or words[1] == words[4]:
        return statement, False
    values = {}
    for index, word in enumerate(words[6:], 6):
        key, _, value = word.partition("=")
        if key.lower() in ("ad", "as", "pd", "ps"):
            try:
                values[key.lower()] = (index, float(value))
            except ValueError:
                raise WellError(f"cannot read {word} in '{statement}'") from None
    if len(values) != 4:
        raise WellError(f"'{statement}' lacks a junction area or perimeter")
    if values["ad"][1] == values["as"][1] and values["pd"][1] == values["ps"][1]:
        return statement, False
    own, other = sorted(("d", "s"), key=lambda side: values[f"a{side}"][1])
    if values[f"p{own}"][1] > values[f"p{other}"][1]:
        raise WellError(f"'{statement}' has its smaller junction area on its longer perimeter")
    for key in ("a", "p"):
        for side in ("d", "s"):
            index = values[f"{key}{side}"][0]
            words[index] = f"{key}{side}={values[f'{key}{own}'][1]:g}"
    return " ".join(words), True


def netlist(extraction_text, schematic_ports, junctions, source):
    """The extraction with one capacitor from each body to the deep n-well; junctions is {net: (farads, area, perimeter)}."""
    ports = subckt_ports(extraction_text)
    if ports != schematic_ports:
        raise WellError(f"the extraction's ports are {' '.join(ports)}, not the schematic's {' '.join(schematic_ports)}")
    if DEEP_NWELL_NET not in ports:
        raise WellError(f"the deep n-well's net {DEEP_NWELL_NET} is not a port")
    body, inside = [], False
    nets, shorted = set(), []
    for statement in statements(extraction_text):
        lowered = statement.lower()
        if lowered.startswith(".subckt") and statement.split()[1] == CELL:
            inside = True
            continue
        if lowered.startswith(".ends") and inside:
            break
        if inside:
            if lowered.startswith("."):
                raise WellError(f"unexpected '{statement}' in the extraction")
            statement, changed = shorted_junction(in_kit_units(statement))
            if changed:
                shorted.append(statement.split()[0])
            body.append(statement)
            nets.update(statement.split()[1:3])
    else:
        raise WellError(f"the extraction's .subckt {CELL} has no .ends")
    if missing := [net for net in junctions if net not in nets]:
        raise WellError(f"the extraction has no net {', '.join(missing)}")
    lines = [f"* {CELL} with its p-well junctions, generated by sapcam.well_junction from {source}; do not edit"]
    if shorted:
        lines.append(f"* {', '.join(shorted)}: drain and source on one net, each given its own junction only")
    lines += [f".subckt {CELL} {' '.join(ports)}", *body,
             "* P-WELL JUNCTIONS",
             f"* Each body's p-well to the deep n-well on {DEEP_NWELL_NET}, linear at {REVERSE_VOLTS:g} V of reverse bias. The kit's",
             "* diode card pumps charge into a kicked floating node, so only its capacitance is taken."]
    for net, (farads, area, perimeter) in junctions.items():
        lines.append(f"* {net}: {area:.4g} um2 and {perimeter:.4g} um of p-well")
        lines.append(f"{BODIES[net]} {net} {DEEP_NWELL_NET} {farads * 1e15:.4f}f")
    lines += [f".ends {CELL}", ""]
    return "\n".join(lines)


def kit_files():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise WellError("PDK_ROOT is not set")
    combined = Path(root) / "sky130A" / "libs.tech" / "combined"
    return {"models": combined / "continuous" / "models_diodes.spice",
            "parameters": [combined / "continuous" / "models_global.spice",
                           combined / "continuous" / "parameters_fet_tt.spice"],
            "library": combined / "sky130.lib.spice"}


def typical_definitions(files):
    """The .param values of the kit's typical section and the files that it takes them from."""
    library = files["library"].read_text()
    section = re.search(r"^\.lib\s+tt\s*$(.*?)^\.endl", library, re.M | re.S)
    if not section:
        raise WellError(f"no .lib tt section in {files['library'].name}")
    return parameters(section.group(1), *(path.read_text() for path in files["parameters"]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--extraction", type=Path, required=True, help="Magic's netlist of the flat cell")
    parser.add_argument("--gds", type=Path, required=True)
    parser.add_argument("--schematic", type=Path, required=True)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        files = kit_files()
        for path in [args.extraction, args.schematic, files["models"], files["library"], *files["parameters"]]:
            if not path.is_file():
                raise WellError(f"{path} does not exist")
        values = card(files["models"].read_text(), typical_definitions(files))
        junctions = {}
        for net, (area, perimeter) in wells(args.gds).items():
            junctions[net] = (junction_farads(area, perimeter, values, REVERSE_VOLTS), area, perimeter)
        text = netlist(args.extraction.read_text(), subckt_ports(args.schematic.read_text()), junctions,
                       args.extraction.name)
    except (WellError, OSError) as error:
        args.out.unlink(missing_ok=True)
        print(f"well_junction: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    for net, (farads, area, perimeter) in junctions.items():
        print(f"{BODIES[net]} = {farads * 1e15:.3f} fF ({area:.4g} um2, {perimeter:.4g} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
