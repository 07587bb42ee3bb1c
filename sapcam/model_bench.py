"""Parameters of the error-and-noise model from block runs, and the transistor figure that it is held to."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import model, rawfile, sense_check, waves

WIDTH = 16
KEY = 0x5A3D                # bit 0 is 1, so the missing bit is a cared 0 under a raised SL
MISS_BIT = 0
LINE_POINTS = 90
SEARCH_POINTS = 18
SINK_AMPS = 60e-6           # about a one-bit miss, so the line sweeps its range in under 1 ns
REFERENCE_LINES = 8
TRUNK_FF = 11.1             # reference trunk down the sense column, as in the macro
ROW_WIRE_FF = 18.0          # matchline wire, as in the array
SENSE_WIRE_FF = 11.1
PAIR_WIDTH_UM = 4.0         # input pair of the sense slice
PAIR_LENGTH_UM = 0.5
BODY_PROBE_VOLTS = 0.02
TRAINED_BODY_VOLTS = 0.15   # a body in the middle of its trained range
DROOP_SECONDS = 10e-6
NOISE_BAND = (1e5, 5e9)     # training period to the CLSA's integration time of about 100 ps
CLOCK_EDGE_NS = 2.0

FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|simulation\(s\) aborted|"
                     r"singular matrix|no such vector", re.M | re.I)
SPICEINIT = "set ng_nomodcheck\nset num_threads=1\nset ngbehavior=hsa\nset norefvalue\n"


class BenchError(RuntimeError):
    pass


# DECK PIECES

def head(title, env, periphery=False):
    lines = [f"Sapcam model bench: {title}", f".include {env['header']}", f".include {env['netlist']}"]
    if periphery:
        lines += [f".include {env['root']}/spice/gates.spice", f".include {env['root']}/spice/periphery.spice"]
    return lines + [f"vsupply vdd 0 {env['vdd']:g}", ""]


def key_bit(bit):
    return (KEY >> bit) & 1


def storage(cell, stored_one, vdd):
    """Node sets for a cell holding a cared 1 (D1) or a cared 0 (D0)."""
    d0, d1 = (0.0, vdd) if stored_one else (vdd, 0.0)
    return (f"v({cell}.d0)={d0:g} v({cell}.d0b)={vdd - d0:g} "
            f"v({cell}.d1)={d1:g} v({cell}.d1b)={vdd - d1:g}")


def row(name, line, stored, search_lines, vdd):
    """A row of 16 cells on a line, word line low, bit lines at VDD; returns (cell lines, node settings)."""
    cells, nodes = [], []
    for bit in range(WIDTH):
        sl, slb = search_lines[bit]
        cell = f"x{name}_{bit}"
        cells.append(f"{cell} 0 vdd vdd vdd vdd {sl} {slb} {line} vdd 0 tcam_cell")
        nodes.append(storage(cell, (stored >> bit) & 1, vdd))
    return cells, nodes


def static_search_lines():
    return [("vdd", "0") if key_bit(bit) else ("0", "vdd") for bit in range(WIDTH)]


def slice_line(name, ml, ref, sen="0", dis="0", chg="0", park="vdd", step_ref="0", step_ml="0", pre_b="vdd"):
    return (f"x{name} {ml} {ref} {sen} {dis} {chg} {park} {step_ref} {step_ml} {pre_b} "
            f"{name}_out {name}_outb vdd 0 sense_slice")


def line_step(vdd):
    return vdd / LINE_POINTS


def search_step(vdd):
    return vdd / SEARCH_POINTS


def currents_deck(env):
    vdd = env["vdd"]
    lines = head("pull-down currents against line and search-line voltage, and the pair's body sensitivity", env)
    lines += ["* SWEPT LINE AND SEARCH LINE", f"vline line 0 {vdd:g}", f"vsearch search 0 {vdd:g}", ""]

    lines += ["* ONE-BIT MISS", "* One cell storing a cared 0 under a raised SL, as the missing bit of a row.",
              "vmiss line ml_miss 0", "xmiss 0 vdd vdd vdd vdd search 0 ml_miss vdd 0 tcam_cell", ""]

    lines += ["* REFERENCE LINE WITH ITS MISS ENABLED", "vrefline line ref_line 0",
              "xrefline ref_line search vdd 0 vdd vdd 0 replica_line", ""]

    # The pair's balance with one body raised gives the gate-referred value of a body step.
    lines += ["* INPUT PAIR BODY SENSITIVITY",
              f"vgate_ref gate_ref 0 {vdd:g}", f"vgate_ml gate_ml 0 {vdd:g}",
              f"vbody_ml body_ml 0 {BODY_PROBE_VOLTS:g}",
              "vdrain_ref vdd drain_ref 0", "vdrain_ml vdd drain_ml 0",
              f"xpair_ref drain_ref gate_ref tail 0 sky130_fd_pr__nfet_01v8 w={PAIR_WIDTH_UM:g} l={PAIR_LENGTH_UM:g} "
              "ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the slice's input pair",
              f"xpair_ml drain_ml gate_ml tail body_ml sky130_fd_pr__nfet_01v8 w={PAIR_WIDTH_UM:g} "
              f"l={PAIR_LENGTH_UM:g} ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the slice's input pair",
              "xpair_tail tail vdd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 "
              "$ as the slice's tail", ""]

    lines += [".nodeset " + storage("xmiss", 0, vdd), "",
              ".control", "set wr_singlescale", "set wr_vecnames",
              f"dc vline 0 {vdd:.6g} {line_step(vdd):.6g} vsearch 0 {vdd:.6g} {search_step(vdd):.6g}",
              "wrdata currents.txt i(vmiss) i(vrefline)",
              f"dc vgate_ml {vdd - 3 * BODY_PROBE_VOLTS:g} {vdd:g} 0.001",
              "wrdata pair.txt i(vdrain_ref) i(vdrain_ml)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def row_deck(env):
    vdd = env["vdd"]
    lines = head("leakage of a full-match row against matchline voltage", env)
    cells, nodes = row("match", "ml_row", KEY, static_search_lines(), vdd)
    lines += ["* FULL MATCH ROW, EVERY STACK OFF", f"vline line 0 {vdd:g}", "vrow line ml_row 0", *cells, "",
              ".nodeset " + " ".join(nodes), "",
              ".control", "set wr_singlescale", "set wr_vecnames",
              f"dc vline 0 {vdd:.6g} {line_step(vdd):.6g}", "wrdata row.txt i(vrow)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def keeper_deck(env):
    """The slice alone, since its latch slows every point of a sweep that it shares with the array."""
    vdd = env["vdd"]
    lines = head("sense slice current against matchline voltage", env)
    lines += ["* SENSE SLICE ON THE LINE, PRECHARGE OFF", f"vline line 0 {vdd:g}", "vslice line ml_slice 0",
              slice_line("keep", "ml_slice", "vdd", dis="vdd"), "",
              ".control", "set wr_singlescale", "set wr_vecnames",
              f"dc vline 0 {vdd:.6g} {line_step(vdd):.6g}", "wrdata keeper.txt i(vslice)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def blocks_deck(env):
    vdd = env["vdd"]
    edge = CLOCK_EDGE_NS
    lines = head("line capacitances and strobe time", env, periphery=True)

    lines += ["* PRECHARGE PULSE", f"vpre pre_src 0 pwl(0 0 1n 0 1.1n {vdd:g})", "rpre pre_src pre 500 $ periphery buffer", ""]

    cells, nodes = row("cap", "ml_cap", KEY, static_search_lines(), vdd)
    lines += ["* MATCHLINE CAPACITANCE", "* A full-match row, its wire and its slice, drained by a constant current.",
              *cells, f"cml_cap ml_cap 0 {ROW_WIRE_FF:g}f $ matchline wire",
              slice_line("capslice", "ml_cap", "vdd", pre_b="pre"),
              f"iml_cap ml_cap 0 pwl(0 0 2n 0 2.02n {SINK_AMPS:g})", ""]

    lines += ["* REFERENCE LINE CAPACITANCE",
              "* One of the eight lines with the two CLSA reference gates that it carries and its share of the trunk.",
              "xref_cap ref_cap 0 pre 0 0 vdd 0 replica_line",
              slice_line("refload0", "vdd", "ref_cap"), slice_line("refload1", "vdd", "ref_cap"),
              f"cref_trunk ref_cap 0 {TRUNK_FF / REFERENCE_LINES:g}f $ share of the reference trunk",
              f"iref_cap ref_cap 0 pwl(0 0 2n 0 2.02n {2 * SINK_AMPS:g})", ""]

    lines += ["* STROBE TIMING", "* The replica behind its key gate and the precharge buffer, loaded by 16 slices.",
              f"vclk clk_src 0 pwl(0 0 {edge:g}n 0 {edge + 0.1:g}n {vdd:g})",
              "xclk clk_src sclk vdd 0 clock_buffer", "csclk sclk 0 27.6f $ search clock wire",
              "xprecharge sclk pre_b vdd 0 clock_buffer", "cpre_b pre_b 0 11.1f $ precharge gates down the sense column",
              "xkey_replica sclk vdd 0 slr_in slr_unused vdd 0 key_gate",
              "xreplica slr_in 0 pre_b ref sen 0 vdd 0 replica",
              f"cref ref 0 {TRUNK_FF:g}f $ reference trunk", f"csen sen 0 {SENSE_WIRE_FF:g}f $ sense strobe wire",
              "xstep sen 0 0 step_ref step_ml vdd 0 step_pulse"]
    lines += [slice_line(f"load{index}", "vdd", "ref", sen="sen", step_ref="step_ref", step_ml="step_ml", pre_b="pre_b")
              for index in range(WIDTH)]
    lines += [""]

    lines += [".ic " + " ".join(nodes), "",
              ".save v(ml_cap) v(ref_cap) v(xreplica.slr) v(sen) v(pre_b) v(ref)",
              ".tran 5p 4n 0 20p", "",
              ".control", "set filetype=binary", "run", "write blocks.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def trim_deck(env):
    vdd = env["vdd"]
    lines = head("trim step and body capacitance of the sense slice", env)
    # Both inputs sit apart by far more than the slice's offset, and both step pulses fire; only the losing
    # side's AND gate passes its packet.
    lines += ["* TRIM STEP",
              f"vml_trim ml_trim_src 0 {vdd - 0.06:g}", "rml_trim ml_trim_src ml_trim 100 $ source impedance",
              f"vref_trim ref_trim_src 0 {vdd:g}", "rref_trim ref_trim_src ref_trim 100 $ source impedance",
              f"vdis_trim dis_trim 0 pwl(0 {vdd:g} 2n {vdd:g} 2.1n 0)",
              f"vchg_trim chg_trim 0 pwl(0 0 0.5n 0 0.6n {vdd:g} 3n {vdd:g} 3.1n 0)",
              f"vsen_trim sen_trim_src 0 pwl(0 0 4n 0 4.1n {vdd:g})",
              "rsen_trim sen_trim_src sen_trim 200 $ SEN buffer",
              f"vstep_trim step_trim_src 0 pwl(0 0 5n 0 5.1n {vdd:g} 6n {vdd:g} 6.1n 0)",
              "rstep_trim step_trim_src step_trim 500 $ step pulse driver",
              slice_line("trim", "ml_trim", "ref_trim", sen="sen_trim", dis="dis_trim", chg="chg_trim", park="0",
                         step_ref="step_trim", step_ml="step_trim"), ""]

    lines += ["* BODY CAPACITANCE", "* A known charge on one body of an idle slice.",
              slice_line("bodycap", "vdd", "vdd"),
              "ibody 0 xbodycap.body_ref pwl(0 0 2n 0 2.02n 1u 6n 1u 6.02n 0)", ""]

    lines += [".ic v(xbodycap.body_ref)=0", "",
              ".save v(xtrim.body_ref) v(xtrim.body_ml) v(xbodycap.body_ref)",
              ".tran 5p 7n 0 20p", "",
              ".control", "set filetype=binary", "run", "write trim.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def droop_deck(env):
    vdd = env["vdd"]
    lines = head("body droop of a trained slice with the clock stopped", env)
    lines += ["* STOPPED SLICE", "* Clock low: precharge on, SEN low, packets parked.",
              slice_line("droop", "vdd", "vdd", pre_b="0"), "",
              f".ic v(xdroop.body_ref)={TRAINED_BODY_VOLTS:g} v(xdroop.body_ml)=0",
              ".save v(xdroop.body_ref) v(xdroop.body_ml)",
              f".tran 10n {DROOP_SECONDS * 1e6:g}u", "",
              ".control", "set filetype=binary", "run", "write droop.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_deck(env, ref_volts):
    vdd = env["vdd"]
    lines = head("CLSA input noise at the decision point", env)
    # When SEN rises the pair's drains sit near VDD and the latch has not yet moved, so the pair alone sets
    # the noise that the latch integrates. Each drain current is read as a voltage across a unit CCVS.
    lines += ["* INPUT PAIR AT THE STROBE",
              f"vin gate_ml 0 dc {ref_volts:g} ac 1", f"vgate_ref gate_ref 0 {ref_volts:g}",
              "vdrain_ref vdd drain_ref 0", "vdrain_ml vdd drain_ml 0",
              f"xin_ref drain_ref gate_ref tail 0 sky130_fd_pr__nfet_01v8 w={PAIR_WIDTH_UM:g} l={PAIR_LENGTH_UM:g} "
              "ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the slice's input pair",
              f"xin_ml drain_ml gate_ml tail 0 sky130_fd_pr__nfet_01v8 w={PAIR_WIDTH_UM:g} l={PAIR_LENGTH_UM:g} "
              "ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the slice's input pair",
              "xtail tail vdd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the slice's tail",
              "hcurrent_ref out_ref 0 vdrain_ref 1", "hcurrent_ml out_ml 0 vdrain_ml 1", "",
              f".noise v(out_ml, out_ref) vin dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}", "",
              ".control", "run", "setplot noise2", "print inoise_total onoise_total", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def reference_deck(env):
    """Two rows of the array (a full match and a one-bit miss) on the product's search and sense path."""
    vdd = env["vdd"]
    edge = CLOCK_EDGE_NS
    miss_word = KEY ^ (1 << MISS_BIT)
    lines = head("transistor reference, a full match and a one-bit miss at the strobe", env, periphery=True)

    lines += ["* SEARCH CLOCK", f"vclk clk_src 0 pwl(0 0 {edge:g}n 0 {edge + 0.1:g}n {vdd:g})",
              "xclk clk_src sclk vdd 0 clock_buffer", "csclk sclk 0 27.6f $ search clock to key gates and latches",
              "xprecharge sclk pre_b vdd 0 clock_buffer", "cpre_b pre_b 0 11.1f $ precharge gates down the sense column",
              ""]

    lines += ["* KEY GATES AND SEARCH LINES",
              "* Each search line carries the two rows here and one lumped gate for the 14 rows left out."]
    search_lines = []
    for bit in range(WIDTH):
        level = "vdd" if key_bit(bit) else "0"
        lines += [f"xkey{bit} sclk {level} 0 sl_in{bit} slb_in{bit} vdd 0 key_gate",
                  f"xsl{bit} sl_in{bit} sl{bit} vdd 0 sl_driver", f"xslb{bit} slb_in{bit} slb{bit} vdd 0 sl_driver"]
        for name in (f"sl{bit}", f"slb{bit}"):
            lines += [f"c{name} {name} 0 9.6f $ 64 um column wire",
                      f"xgates_{name} 0 {name} 0 0 sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.7052 as=1.7052 "
                      "pd=19.88 ps=19.88 $ 14 compare gates"]
        search_lines.append((f"sl{bit}", f"slb{bit}"))
    lines += [""]

    nodes = []
    for name, line, word in (("match", "ml0", KEY), ("miss", "ml1", miss_word)):
        cells, cell_nodes = row(name, line, word, search_lines, vdd)
        lines += [f"* ROW {name.upper()}", *cells, f"c{line} {line} 0 {ROW_WIRE_FF:g}f $ matchline wire", ""]
        nodes += cell_nodes

    lines += ["* REPLICA AND SENSE COLUMN", "xkey_replica sclk vdd 0 slr_in slr_unused vdd 0 key_gate",
              "xreplica slr_in 0 pre_b ref sen 0 vdd 0 replica",
              f"cref ref 0 {TRUNK_FF:g}f $ reference trunk", f"csen sen 0 {SENSE_WIRE_FF:g}f $ sense strobe wire",
              f"vdis dis_src 0 pwl(0 {vdd:g} 1n {vdd:g} 1.1n 0)", "rdis dis_src dis 500 $ periphery buffer",
              "xstep sen 0 0 step_ref step_ml vdd 0 step_pulse"]
    for index in range(WIDTH):
        line = f"ml{index}" if index < 2 else "vdd"
        lines.append(slice_line(f"sense{index}", line, "ref", sen="sen", dis="dis", step_ref="step_ref",
                                step_ml="step_ml", pre_b="pre_b"))
    lines += ["", ".ic " + " ".join(nodes), "",
              ".save v(ml0) v(ml1) v(ref) v(sen) v(sl0) v(pre_b)",
              f".tran 5p {edge + 1.6:g}n 0 20p", "",
              ".control", "set filetype=binary", "run", "write reference.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# RUNS

def simulate(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    output = log.read_text()
    used = os.times()
    print(f"{name}: ngspice done ({used.children_user + used.children_system:.1f} s of CPU in runs so far)")
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    if FAILURE.search(output):
        raise BenchError(f"{name}: ngspice reported an error, see {log}")
    return output


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    rows = path.read_text().split("\n")
    names = rows[0].split()
    if len(names) < 2:
        raise BenchError(f"{path}: no column names")
    values = []
    for text in rows[1:]:
        if not text.strip():
            continue
        fields = text.split()
        if len(fields) != len(names):
            raise BenchError(f"{path}: a row has {len(fields)} fields, not {len(names)}")
        try:
            values.append([float(field) for field in fields])
        except ValueError as error:
            raise BenchError(f"{path}: {error}") from None
    if len(values) < 2:
        raise BenchError(f"{path}: fewer than two rows")
    table = np.array(values)
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: a value is not a number")
    return {name.lower(): table[:, column] for column, name in enumerate(names)}


def printed(output, name):
    match = re.search(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", output, re.M)
    if not match:
        raise BenchError(f"{name} was not printed")
    value = float(match.group(1))
    if not math.isfinite(value):
        raise BenchError(f"{name} is not a number")
    return value


def rising(time, signal, level, start, what):
    at = waves.crossing(time, signal, level, True, start, time[-1])
    if at is None:
        raise BenchError(f"{what} did not rise through {level:.3f} V")
    return at


def falling(time, signal, level, start, what):
    at = waves.crossing(time, signal, level, False, start, time[-1])
    if at is None:
        raise BenchError(f"{what} did not fall through {level:.3f} V")
    return at


def capacitance_table(time, volts, sink, leak_volts, leak_current, vdd, start):
    """C(V) of a line drained by a known current: C = (I_sink + I_leak(V)) / (-dV/dt)."""
    begin = np.searchsorted(time, start + 50e-12)
    stop = np.nonzero((time > time[begin]) & (volts < 0.1 * vdd))[0]
    if stop.size == 0:
        raise BenchError("the capacitance run did not drain its line")
    t = time[begin:stop[0]]
    v = volts[begin:stop[0]]
    slope = np.gradient(v, t)
    if np.any(slope >= 0):
        raise BenchError("a drained line rose during the capacitance run")
    c = (sink + np.interp(v, leak_volts, leak_current)) / -slope
    order = np.argsort(v)
    grid = np.arange(0.1 * vdd, vdd - 0.02, 0.02)
    table = np.interp(grid, v[order], c[order])
    # Smooth the numerical derivative over 60 mV.
    kernel = np.ones(3) / 3
    smooth = np.convolve(np.pad(table, 1, mode="edge"), kernel, mode="valid")
    return np.append(grid, vdd), np.append(smooth, smooth[-1])


def sweep_tables(table, vdd):
    """Line voltages, search-line voltages and one current table a stack, from a nested sweep."""
    lines, searches = LINE_POINTS + 1, SEARCH_POINTS + 1
    volts = table["v-sweep"]
    if len(volts) != lines * searches:
        raise BenchError(f"the nested sweep has {len(volts)} points, not {lines * searches}")
    volts = volts[:lines]
    if abs(volts[-1] - vdd) > 1e-6 or abs(volts[0]) > 1e-9:
        raise BenchError("the line sweep does not run from 0 to VDD")
    search_volts = np.linspace(0, vdd, searches)
    stacks = {name: column.reshape(searches, lines) for name, column in table.items() if name != "v-sweep"}
    return volts, search_volts, stacks


def matching_sweep(table, volts):
    if len(table["v-sweep"]) != len(volts) or not np.allclose(table["v-sweep"], volts):
        raise BenchError("two line sweeps differ")
    return table


def packet_step(ref_move, ml_move):
    """Body step of the losing side; the winning side must stay put."""
    small, large = sorted((ref_move, ml_move))
    if large < 1e-3 or abs(small) > 0.2 * large:
        raise BenchError(f"the trim run moved the bodies by {ref_move * 1e3:.2f} and {ml_move * 1e3:.2f} mV")
    return large


def balance(pair):
    """Gate voltage at which the pair with one body raised carries equal currents."""
    gate = pair["v-sweep"]
    difference = pair["i(vdrain_ml)"] - pair["i(vdrain_ref)"]
    signs = np.nonzero(np.diff(np.sign(difference)))[0]
    if signs.size != 1:
        raise BenchError("the pair did not balance in its sweep")
    k = signs[0]
    return gate[k] - difference[k] * (gate[k + 1] - gate[k]) / (difference[k + 1] - difference[k])


def environment():
    names = {"dir": "SIGNOFF_DIR", "header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST",
             "vdd": "SIGNOFF_VDD", "temp": "SIGNOFF_TEMP", "corner": "SIGNOFF_CORNER"}
    env = {}
    for key, name in names.items():
        value = os.environ.get(name)
        if not value:
            raise BenchError(f"{name} is not set")
        env[key] = value
    env["root"] = str(Path.cwd().resolve())
    env["vdd"] = float(env["vdd"])
    env["temp"] = float(env["temp"])
    for key in ("header", "netlist"):
        if not Path(env[key]).is_file():
            raise BenchError(f"{env[key]} is missing")
    return env


def run(env):
    folder = Path(env["dir"])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    vdd = env["vdd"]

    # LINE CURRENTS
    simulate(folder, "currents", currents_deck(env))
    volts, search_volts, stacks = sweep_tables(read_table(folder / "currents.txt"), vdd)
    simulate(folder, "row", row_deck(env))
    i_row = matching_sweep(read_table(folder / "row.txt"), volts)["i(vrow)"]
    simulate(folder, "keeper", keeper_deck(env))
    i_slice = matching_sweep(read_table(folder / "keeper.txt"), volts)["i(vslice)"]
    if stacks["i(vmiss)"][-1][-1] < 1e-6:
        raise BenchError("the miss cell does not pull its line down")
    if i_row[-1] > 1e-6:
        raise BenchError("a cell of the full-match row pulls its line down")
    ratio = (vdd - balance(read_table(folder / "pair.txt"))) / BODY_PROBE_VOLTS
    if not 0.02 < ratio < 1:
        raise BenchError(f"body-to-gate ratio {ratio:.3f} is out of range")

    # BLOCK TRANSIENTS
    simulate(folder, "blocks", blocks_deck(env))
    waves_ = rawfile.read(folder / "blocks.raw")
    time = waves_["time"]
    c_volts, c_line = capacitance_table(time, waves_["v(ml_cap)"], SINK_AMPS, volts, i_row + i_slice, vdd, 2e-9)
    # The sink run holds the reference miss off, so only the keepers and dummies (search line low) count.
    r_volts, c_ref = capacitance_table(time, waves_["v(ref_cap)"], 2 * SINK_AMPS, volts, stacks["i(vrefline)"][0],
                                       vdd, 2e-9)
    # The precharge lets go at 1.1 ns and the sinks start at 2 ns.
    line_kick = waves.sample(time, waves_["v(ml_cap)"], 1.95e-9) - vdd
    reference_kick = waves.sample(time, waves_["v(ref_cap)"], 1.95e-9) - vdd
    edge = CLOCK_EDGE_NS * 1e-9
    slr = waves_["v(xreplica.slr)"]
    t_sl = rising(time, slr, vdd / 2, edge, "the replica search line")
    t_sen = rising(time, waves_["v(sen)"], vdd / 2, edge, "SEN")
    t_pre = rising(time, waves_["v(pre_b)"], vdd / 2, edge, "PRE_B")
    strobe = t_sen - t_sl
    after_edge = time >= edge
    search_edge = (time[after_edge] - t_sl, slr[after_edge])

    # TRIM STEP
    simulate(folder, "trim", trim_deck(env))
    trim = rawfile.read(folder / "trim.raw")
    t_trim = trim["time"]
    body_before = [waves.sample(t_trim, trim[f"v(xtrim.body_{side})"], 4.95e-9) for side in ("ref", "ml")]
    body_after = [waves.sample(t_trim, trim[f"v(xtrim.body_{side})"], 6.6e-9) for side in ("ref", "ml")]
    body_step = packet_step(*(after - before for before, after in zip(body_before, body_after)))
    charge = 1e-6 * 4e-9
    body_rise = (waves.sample(t_trim, trim["v(xbodycap.body_ref)"], 6.5e-9)
                 - waves.sample(t_trim, trim["v(xbodycap.body_ref)"], 2e-9))
    if body_rise <= 0:
        raise BenchError("the body did not charge")
    c_body = charge / body_rise

    # DROOP
    simulate(folder, "droop", droop_deck(env))
    droop_waves = rawfile.read(folder / "droop.raw")
    t_droop = droop_waves["time"]
    shifts = [droop_waves[f"v(xdroop.body_{side})"][-1] - droop_waves[f"v(xdroop.body_{side})"][0]
              for side in ("ref", "ml")]
    if t_droop[-1] < DROOP_SECONDS * 0.999:
        raise BenchError("the droop run ended early")
    droop_body = abs(shifts[0] - shifts[1])

    # MODEL LINES
    # The miss cell's table holds its off stack too, so the miss line counts 15 cells of the row's leakage.
    c_ml = np.interp(volts, c_volts, c_line)
    match_line = model.Line(volts, c_ml, i_row + i_slice)
    miss_line = model.Line(volts, c_ml, i_row * (WIDTH - 1) / WIDTH + i_slice)
    reference_line = model.Line(volts, np.interp(volts, r_volts, c_ref), np.zeros_like(volts))
    miss_stack = model.PullDown(volts, search_volts, stacks["i(vmiss)"], *search_edge)
    reference_stack = model.PullDown(volts, search_volts, stacks["i(vrefline)"], *search_edge)
    top = len(volts) - 1
    print(f"one-miss current at VDD: {stacks['i(vmiss)'][-1][top] * 1e6:.2f} uA; "
          f"keeper at VDD - 0.3 V: {-np.interp(vdd - 0.3, volts, i_slice) * 1e9:.1f} nA")

    # NOISE
    ref_guess = model.discharge(reference_line, vdd + reference_kick, strobe, reference_stack)
    noise_output = simulate(folder, "noise", noise_deck(env, ref_guess))
    noise = printed(noise_output, "inoise_total")

    # TRANSISTOR REFERENCE
    simulate(folder, "reference", reference_deck(env))
    reference = rawfile.read(folder / "reference.raw")
    rtime = reference["time"]
    r_sen = rising(rtime, reference["v(sen)"], vdd / 2, edge, "SEN in the reference")
    r_sl = rising(rtime, reference[f"v(sl{MISS_BIT})"], vdd / 2, edge, "the missing bit's search line")
    levels = {name: waves.sample(rtime, reference[f"v({name})"], r_sen) for name in ("ml0", "ml1", "ref")}
    sen_kick = (sense_check.kick(rtime, reference["v(ref)"], r_sen)
                - sense_check.kick(rtime, reference["v(ml0)"], r_sen))

    # The ML side steps last in a training and stops as soon as it overtakes REF, so the trained trip leans
    # toward ML by half a step on average.
    step = ratio * body_step
    offset = model.Offset(step=step, droop=ratio * droop_body,
                          untrained_sigma=model.pair_offset_sigma(PAIR_WIDTH_UM, PAIR_LENGTH_UM),
                          ktc_sigma=ratio * math.sqrt(2) * model.ktc_sigma(c_body, env["temp"]),
                          noise_sigma=noise, mean=step / 2, kick=sen_kick)
    prediction = model.predict(vdd, strobe, match_line, miss_line, reference_line, offset, miss_stack,
                               reference_stack, line_kick, reference_kick)

    transistor_diff = levels["ml0"] - levels["ml1"]
    if transistor_diff <= 0:
        raise BenchError("the reference's full match is not above its one-bit miss")
    error = abs(prediction.ml_diff - transistor_diff) / transistor_diff * 100

    figures = {
        "sl_to_sen_ns": strobe * 1e9,
        "sl_to_pre_b_ns": (t_pre - t_sl) * 1e9,
        "precharge_kick_mv": line_kick * 1e3,
        "reference_kick_mv": reference_kick * 1e3,
        "ml_capacitance_ff": np.interp(vdd - 0.4, volts, c_ml) * 1e15,
        "ref_capacitance_ff": REFERENCE_LINES * np.interp(vdd - 0.4, volts, reference_line.capacitance) * 1e15,
        "line_to_matchline_ratio": (np.interp(vdd - 0.4, volts, reference_line.capacitance)
                                    / np.interp(vdd - 0.4, volts, c_ml)),
        "one_miss_current_ua": miss_stack.at(vdd - 0.4, search_edge[0][-1]) * 1e6,
        "keeper_current_ua": -np.interp(vdd - 0.4, volts, i_slice) * 1e6,
        "row_leakage_na": i_row[top] * 1e9,
        "body_step_mv": body_step * 1e3,
        "body_to_gate": ratio,
        "trim_step_mv": offset.step * 1e3,
        "body_droop_mv": droop_body * 1e3,
        "droop_gate_mv": offset.droop * 1e3,
        "body_capacitance_ff": c_body * 1e15,
        "untrained_sigma_mv": offset.untrained_sigma * 1e3,
        "ktc_sigma_mv": offset.ktc_sigma * 1e3,
        "noise_sigma_mv": offset.noise_sigma * 1e3,
        "trained_mean_mv": offset.mean * 1e3,
        "sen_kick_mv": offset.kick * 1e3,
        "match_v_model": prediction.match_v,
        "miss_v_model": prediction.miss_v,
        "ref_v_model": prediction.ref_v,
        "match_margin_model_mv": prediction.match_margin * 1e3,
        "miss_margin_model_mv": prediction.miss_margin * 1e3,
        "miss_rate_row_log10": model.log10(prediction.log_miss_row),
        "miss_rate_macro_log10": model.log10(prediction.log_miss_macro),
        "false_match_rate_row_log10": model.log10(prediction.log_false_match_row),
        "false_match_rate_macro_log10": model.log10(prediction.log_false_match_macro),
        "sl_to_sen_transistor_ns": (r_sen - r_sl) * 1e9,
        "match_v_transistor": levels["ml0"],
        "miss_v_transistor": levels["ml1"],
        "ref_v_transistor": levels["ref"],
        "match_margin_transistor_mv": (levels["ml0"] - levels["ref"]) * 1e3,
        "miss_margin_transistor_mv": (levels["ref"] - levels["ml1"]) * 1e3,
        "ml_diff_model_mv": prediction.ml_diff * 1e3,
        "ml_diff_transistor_mv": transistor_diff * 1e3,
        "ml_diff_error_pct": error,
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not a number")
    return figures


def main():
    try:
        figures = run(environment())
    except (BenchError, rawfile.RawFileError, ValueError, RuntimeError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    print("Model and transistor reference on the netlists that signoff gives at this corner. The CLSA noise is an "
          "estimate from .noise of the input pair at its strobe bias, since ngspice devices are silent in transient.")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
