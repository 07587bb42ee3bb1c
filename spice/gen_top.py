"""Writes sapcam.spice, the macro top: controller, periphery, array, replica and sense slices."""

from pathlib import Path

ROWS = 16
COLUMNS = 16
WIRE_FF_PER_UM = 0.15     # met1/met2 with neighbours, our estimate
ARRAY_WIDTH_UM = 120.0
ARRAY_HEIGHT_UM = 64.0


def bus(name, width):
    return [f"{name}{bit}" for bit in range(width)]


def pins():
    names = ["VDD", "VSS", "CLK", "RST_N", "SEARCH", "WRITE", "TRAIN_OFF", "TEST_REF", "BIST_START", "VREF_EXT"]
    names += bus("KEY", COLUMNS) + bus("KMASK", COLUMNS) + bus("ADDR", 4) + bus("WDATA", COLUMNS) + bus("WMASK", COLUMNS)
    names += bus("MATCH", ROWS) + ["READY", "BIST_DONE", "BIST_PASS"]
    return names


def wrap(head, words, width=10):
    lines = [head + " " + " ".join(words[:width])]
    for start in range(width, len(words), width):
        lines.append("+ " + " ".join(words[start:start + width]))
    return lines


def wire(name, net, length_um, what):
    return f"c{name} {net} VSS {length_um * WIRE_FF_PER_UM:g}f ; {what}, {length_um:g} um"


def netlist():
    lines = ["* Written by spice/gen_top.py; edit the generator, not this file", ""]
    lines += wrap(".subckt sapcam", pins())
    lines.append("")

    lines.append("* CONTROLLER")
    logic_ports = ["VDD", "VSS", "CLK", "RST_N", "SEARCH", "WRITE", "TRAIN_OFF", "TEST_REF", "BIST_START"]
    logic_ports += bus("KEY", COLUMNS) + bus("KMASK", COLUMNS) + bus("ADDR", 4) + bus("WDATA", COLUMNS) + bus("WMASK", COLUMNS)
    logic_ports += bus("MATCH", ROWS)
    logic_ports += ["READY", "sclk", "wclk", "tstrobe", "chg", "park", "dis", "pha", "phb", "test_en",
                    "BIST_DONE", "BIST_PASS"]
    logic_ports += bus("keyl", COLUMNS) + bus("kmaskl", COLUMNS) + bus("addrl", 4) + bus("wdatal", COLUMNS) + bus("wmaskl", COLUMNS)
    lines += wrap("xlogic", logic_ports + ["sapcam_logic"])
    lines.append("")

    lines.append("* SEARCH PATH")
    lines.append("xprecharge sclk pre_b VDD VSS clock_buffer")
    lines.append(wire("pre_b", "pre_b", ARRAY_HEIGHT_UM + 10, "precharge gates down the sense column"))
    lines.append(wire("sclk", "sclk", ARRAY_WIDTH_UM + ARRAY_HEIGHT_UM, "search clock to key gates and latches"))
    for column in range(COLUMNS):
        lines.append(f"xkey{column} sclk keyl{column} kmaskl{column} sl_in{column} slb_in{column} VDD VSS key_gate")
    for column in range(COLUMNS):
        lines.append(f"xsl{column} sl_in{column} sl{column} VDD VSS sl_driver")
        lines.append(f"xslb{column} slb_in{column} slb{column} VDD VSS sl_driver")
    lines.append("xkey_replica sclk VDD VSS slr_in slr_unused VDD VSS key_gate")
    lines.append("xreplica slr_in test_en pre_b ref sen tstrobe VDD VSS replica")
    lines.append("")

    lines.append("* WRITE PATH")
    lines += wrap("xdecoder", ["wclk"] + bus("addrl", 4) + bus("wl", ROWS) + ["VDD", "VSS", "wl_decoder"])
    for column in range(COLUMNS):
        lines.append(f"xbl{column} wdatal{column} wmaskl{column} bl0_{column} blb0_{column} bl1_{column} "
                     f"blb1_{column} VDD VSS bl_driver")
    lines.append("")

    lines.append("* ARRAY")
    array_ports = ["VDD", "VSS"] + bus("wl", ROWS)
    for column in range(COLUMNS):
        array_ports += [f"bl0_{column}", f"blb0_{column}", f"bl1_{column}", f"blb1_{column}"]
    array_ports += bus("sl", COLUMNS) + bus("slb", COLUMNS) + bus("ml", ROWS)
    lines += wrap("xarray", array_ports + ["tcam_array"])
    lines.append("")

    lines.append("* SENSE COLUMN")
    for row in range(ROWS):
        lines.append(f"xsense{row} ml{row} ref sen dis chg park step_ref step_ml pre_b out{row} outb{row} VDD VSS "
                     "sense_slice")
    lines.append("xstep sen pha phb step_ref step_ml VDD VSS step_pulse")
    # The step lines carry their wire inside step_pulse.
    for net, what in (("ref", "reference trunk"), ("sen", "sense strobe"), ("dis", "body discharge"),
                      ("chg", "packet charge"), ("park", "packet park")):
        lines.append(wire(net, net, ARRAY_HEIGHT_UM + 10, what + " down the sense column"))
    lines.append("xtest VREF_EXT ref test_en VDD VSS test_gate")
    lines.append("")

    lines.append("* MATCH LATCHES")
    for row in range(ROWS):
        lines.append(f"xmatch{row} out{row} outb{row} sclk RST_N MATCH{row} VDD VSS match_latch")
    lines.append(".ends sapcam")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    Path(__file__).with_name("sapcam.spice").write_text(netlist())
