import os
import re
from pathlib import Path

import pytest

from sapcam import controller_netlist

CASES = Path(__file__).parent / "cases" / "controller_netlist"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


@pytest.fixture(scope="module")
def kit():
    assert KIT_CELLS.is_file(), f"the kit's cell netlist is missing at {KIT_CELLS}"
    return KIT_CELLS.read_text()


def build(kit, verilog=None, spef=None):
    verilog = verilog if verilog is not None else (CASES / "gates.v").read_text()
    spef = spef if spef is not None else (CASES / "gates.spef").read_text()
    return controller_netlist.netlist(verilog, spef, kit)


def wire_caps(text):
    return {node: value for node, value in re.findall(r"^cw\d+ (\S+) VSS (\S+)f$", text, flags=re.M)}


def test_wire_from_spef_in_femtofarads(kit):
    text, summary = build(kit)
    caps = wire_caps(text)
    assert caps["clknet_0_clk"] == "12.5"
    assert caps["bist_step_1_"] == "2"
    assert summary["wire_ff"] == pytest.approx(12.5 + 2 + 4 + 0.5)
    assert summary["cells"] == 3


def test_femtofarad_spef_reads_alike(kit):
    spef = (CASES / "gates.spef").read_text().replace("*C_UNIT 1 PF", "*C_UNIT 1 FF")
    _, summary = build(kit, spef=spef)
    assert summary["wire_ff"] == pytest.approx((12.5 + 2 + 4 + 0.5) / 1000)


def test_instances_take_kit_pin_order_and_supplies(kit):
    text, _ = build(kit)
    flop = next(line for line in text.splitlines() if line.startswith("xbist_step_1___DFF_PN0_"))
    # CLK D RESET_B VGND VNB VPB VPWR Q
    assert flop.split()[1:] == ["clknet_0_clk", "key_3_", "rst_n", "VSS", "VSS", "VDD", "VDD", "bist_step_1_",
                                "sky130_fd_sc_hd__dfrtp_1"]


def test_assigned_ports_share_a_node(kit):
    text, _ = build(kit)
    header = next(line for line in text.splitlines() if line.startswith(".subckt sapcam_ctrl_routed"))
    pins = header.split()[2:]
    assert pins[:3] == ["VDD", "VSS", "clk"]
    order = controller_netlist.port_bits()
    assert pins[2 + order.index("ready")] == pins[2 + order.index("sclk")]


def test_transistors_get_junction_areas(kit):
    text, _ = build(kit)
    inverter = text.split(".subckt sky130_fd_sc_hd__inv_1 ")[1].split(".ends")[0]
    nfet = next(line for line in inverter.splitlines() if "nfet" in line)
    assert "w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88" in nfet


def test_missing_port_fails(kit):
    verilog = (CASES / "gates.v").read_text().replace(" input bist_start;\n", "")
    with pytest.raises(controller_netlist.NetlistError, match="bist_start"):
        build(kit, verilog=verilog)


def test_unknown_cell_fails(kit):
    verilog = (CASES / "gates.v").read_text().replace("sky130_fd_sc_hd__inv_1", "nokit_inv_1")
    with pytest.raises(controller_netlist.NetlistError, match="nokit_inv_1"):
        build(kit, verilog=verilog)


def test_garbled_inputs_fail(kit):
    with pytest.raises(controller_netlist.NetlistError):
        build(kit, spef=(CASES / "gates.spef").read_text().replace("*C_UNIT 1 PF\n", ""))
    with pytest.raises(controller_netlist.NetlistError):
        build(kit, spef="*SPEF\n*C_UNIT 1 PF\n")
    with pytest.raises(controller_netlist.NetlistError):
        build(kit, verilog=(CASES / "gates.v").read_text().replace(" wire clknet_0_clk;", " wire clknet_0_clk"))
    with pytest.raises(controller_netlist.NetlistError):
        controller_netlist.number("4.2e-7m")
