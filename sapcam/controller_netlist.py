"""Transistor netlist of the routed controller: the flow's gate netlist on the kit's cells, each net with its
routed wire capacitance from the flow's SPEF."""

import argparse
import re
import sys
from pathlib import Path

# Port order of the subcircuit, as the energy bench wires it; each bus from bit 0 up.
BUSES = [("clk", 1), ("rst_n", 1), ("search", 1), ("write", 1), ("train_off", 1), ("test_ref", 1),
         ("bist_start", 1), ("key", 16), ("kmask", 16), ("addr", 4), ("wdata", 16), ("wmask", 16), ("match", 16),
         ("ready", 1), ("sclk", 1), ("wclk", 1), ("tstrobe", 1), ("chg", 1), ("park", 1), ("dis", 1), ("pha", 1),
         ("phb", 1), ("test_en", 1), ("bist_done", 1), ("bist_pass", 1), ("key_l", 16), ("kmask_l", 16),
         ("addr_l", 4), ("wdata_l", 16), ("wmask_l", 16)]
SUPPLY_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
# Diffusion beside each gate, as the project's own netlists draw it: 0.29 um long, both sides.
DIFFUSION_UM = 0.29
SUBCIRCUIT = "sapcam_ctrl_routed"


class NetlistError(RuntimeError):
    pass


def port_bits():
    bits = []
    for name, width in BUSES:
        bits += [name] if width == 1 else [f"{name}[{bit}]" for bit in range(width)]
    return bits


def plain(name):
    """A net's name without Verilog or SPEF escapes."""
    name = name.strip()
    if name.startswith("\\"):
        name = name[1:]
    return name.replace("\\", "")


# GATE NETLIST

def read_verilog(text):
    """Ports, and each instance as (cell, name, {pin: net}), of the one module of a flat gate netlist."""
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    modules = re.findall(r"\bmodule\s+(\S+)\s*\((.*?)\);(.*?)\bendmodule", text, flags=re.S)
    if len(modules) != 1:
        raise NetlistError(f"the gate netlist holds {len(modules)} modules, not one")
    _, _, body = modules[0]
    widths = {}
    assigns = []
    instances = []
    for statement in body.split(";"):
        words = statement.strip()
        if not words:
            continue
        declaration = re.match(r"(input|output|inout|wire)\s+(\[(\d+):(\d+)\]\s*)?(.*)$", words, flags=re.S)
        if declaration:
            kind, _, high, low, names = declaration.groups()
            for name in names.split(","):
                name = plain(name)
                if not re.fullmatch(r"[^\s()]+", name):
                    raise NetlistError(f"unparsed declaration in the gate netlist: {words[:80]}")
                if kind != "wire":
                    widths[name] = (int(high), int(low)) if high is not None else None
            continue
        assign = re.match(r"assign\s+(.+?)\s*=\s*(.+)$", words, flags=re.S)
        if assign:
            assigns.append((plain(assign.group(1)), plain(assign.group(2))))
            continue
        instance = re.match(r"(\S+)\s+(\\\S+|\S+)\s*\((.*)\)$", words, flags=re.S)
        if not instance:
            raise NetlistError(f"unparsed statement in the gate netlist: {words[:80]}")
        cell, name, connections = instance.groups()
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*(\\\S+\s|[^()]*?)\s*\)", connections):
            if net.strip():
                pins[pin] = plain(net)
        instances.append((cell, plain(name), pins))
    ports = []
    for name, width in widths.items():
        if width is None:
            ports.append(name)
        else:
            high, low = width
            ports += [f"{name}[{bit}]" for bit in range(min(high, low), max(high, low) + 1)]
    return ports, assigns, instances


# WIRING

def read_spef(text):
    """Total capacitance of every net in farads, by the net's plain name."""
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\w+)", text, flags=re.M)
    if not unit:
        raise NetlistError("the SPEF has no *C_UNIT")
    scale = float(unit.group(1)) * {"PF": 1e-12, "FF": 1e-15}[unit.group(2).upper()]
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", text.split("*PORTS")[0].split("*NAME_MAP")[-1], flags=re.M)) \
        if "*NAME_MAP" in text else {}
    caps = {}
    for net, total in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, flags=re.M):
        caps[plain(names.get(net, net))] = float(total) * scale
    if not caps:
        raise NetlistError("the SPEF holds no net")
    return caps


# CELLS

def number(word):
    """A kit netlist value such as 420000u or 1e+06u, in the microns that the models take."""
    match = re.fullmatch(r"([-+0-9.eE]+)(u?)", word)
    if not match:
        raise NetlistError(f"unreadable device size {word}")
    return float(match.group(1)) * (1e-6 if match.group(2) else 1.0)


def read_cells(text):
    """Each subcircuit of the kit's cell netlist: its pins and its body lines."""
    cells = {}
    for name, pins, body in re.findall(r"^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends", text, flags=re.S | re.M | re.I):
        cells[name] = (pins.split(), [line for line in body.splitlines() if line.strip() and line[0] != "*"])
    return cells


def device_line(line):
    """A transistor of a kit cell with the junction areas and perimeters that the kit's netlist leaves out; a
    tie cell's resistor as it is, in microns."""
    words = line.split()
    model = next((index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")), None)
    if model is None or not words[0].upper().startswith("X"):
        raise NetlistError(f"unexpected device line in a kit cell: {line}")
    sizes = dict(word.split("=", 1) for word in words[model + 1:] if "=" in word)
    if set(sizes) != {"w", "l"} or len(words) != model + 3:
        raise NetlistError(f"unexpected device line in a kit cell: {line}")
    width, length = number(sizes["w"]), number(sizes["l"])
    if "fet" not in words[model]:
        return " ".join(words[:model + 1]) + f" w={width:.4g} l={length:.4g}"
    if model != 5:
        raise NetlistError(f"a transistor without four terminals in a kit cell: {line}")
    area = width * DIFFUSION_UM
    perimeter = 2 * (width + DIFFUSION_UM)
    return (" ".join(words[:6]) + f" w={width:.4g} l={length:.4g} ad={area:.4g} as={area:.4g}"
            f" pd={perimeter:.4g} ps={perimeter:.4g}")


def cell_netlist(name, cells):
    pins, body = cells[name]
    return [f".subckt {name} {' '.join(pins)}"] + [device_line(line) for line in body] + [f".ends {name}"]


# NETLIST

def node(name, nodes):
    """A SPICE node for a net: word characters only, and one net a node."""
    if name not in nodes:
        base = re.sub(r"\W", "_", name)
        candidate = base
        while candidate in nodes.values() or candidate.upper() in ("VDD", "VSS", "0"):
            candidate += "_"
        nodes[name] = candidate
    return nodes[name]


def netlist(verilog, spef, kit_cells):
    ports, assigns, instances = read_verilog(verilog)
    wanted = port_bits()
    if sorted(ports) != sorted(wanted):
        missing = sorted(set(wanted) - set(ports))
        extra = sorted(set(ports) - set(wanted))
        raise NetlistError(f"the routed controller's ports differ: missing {missing}, extra {extra}")
    caps = read_spef(spef)
    cells = read_cells(kit_cells)

    nodes = {}
    for bit in wanted:
        node(bit, nodes)
    # An assign joins two nets into one node, the output port taking its driver's name.
    for target, source in assigns:
        if source in ("1'b0", "1'h0"):
            nodes[target] = "VSS"
        elif source in ("1'b1", "1'h1"):
            nodes[target] = "VDD"
        else:
            nodes[source] = node(target, nodes)

    used = sorted({cell for cell, _, _ in instances})
    unknown = [cell for cell in used if cell not in cells]
    if unknown:
        raise NetlistError(f"cells missing from the kit's netlist: {unknown}")

    lines = ["* Written by sapcam/controller_netlist.py from the flow's routed netlist and SPEF", "", "* KIT CELLS"]
    for cell in used:
        lines += cell_netlist(cell, cells)
    lines += ["", "* ROUTED CONTROLLER"]
    pins = ["VDD", "VSS"] + [nodes[bit] for bit in wanted]
    lines.append(f".subckt {SUBCIRCUIT} " + " ".join(pins))
    devices = 0
    open_pins = 0
    for cell, name, connections in instances:
        words = []
        for pin in cells[cell][0]:
            if pin in SUPPLY_PINS:
                words.append(SUPPLY_PINS[pin])
            elif pin in connections:
                words.append(node(connections[pin], nodes))
            else:
                open_pins += 1
                words.append(f"open{open_pins}")
        lines.append(f"x{re.sub(chr(92) + 'W', '_', name)} {' '.join(words)} {cell}")
        devices += len(cells[cell][1])

    lines += ["", "* ROUTED WIRE"]
    wired = 0
    total = 0.0
    for net, farads in sorted(caps.items()):
        if net not in nodes or farads <= 0 or nodes[net] in ("VDD", "VSS"):
            continue
        wired += 1
        total += farads
        lines.append(f"cw{wired} {nodes[net]} VSS {farads * 1e15:.4g}f")
    unwired = [net for net in nodes if net not in caps and nodes[net] not in ("VDD", "VSS")]
    lines.append(f".ends {SUBCIRCUIT}")
    summary = {"cells": len(instances), "transistors": devices, "wired_nets": wired, "wire_ff": total * 1e15,
               "nets_without_wire": len(unwired)}
    return "\n".join(lines) + "\n", summary


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--verilog", type=Path, required=True, help="the flow's routed gate netlist")
    parser.add_argument("--spef", type=Path, required=True, help="the flow's SPEF of the routed nets")
    parser.add_argument("--cells", type=Path, required=True, help="the kit's SPICE netlist of its standard cells")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    for path in (args.verilog, args.spef, args.cells):
        if not path.is_file():
            parser.error(f"no file at {path}")
    try:
        text, summary = netlist(args.verilog.read_text(), args.spef.read_text(), args.cells.read_text())
    except NetlistError as error:
        print(f"controller netlist: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    for key, value in summary.items():
        print(f"{key} = {value:.1f}" if isinstance(value, float) else f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
