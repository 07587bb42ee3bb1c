"""Writes tcam_array.spice, the 16 x 16 array of tcam_cell with its estimated wire loads."""

from pathlib import Path

ROWS = 16
COLUMNS = 16
CELL_WIDTH_UM = 7.5
CELL_HEIGHT_UM = 4.0
WIRE_FF_PER_UM = 0.15     # met1/met2 with neighbours, our estimate


def ports():
    # Supplies first: ngspice left VDD unconnected when it closed a .subckt line of 130 ports.
    names = ["VDD", "VSS"] + [f"WL{row}" for row in range(ROWS)]
    for column in range(COLUMNS):
        names += [f"BL0_{column}", f"BLB0_{column}", f"BL1_{column}", f"BLB1_{column}"]
    names += [f"SL{column}" for column in range(COLUMNS)]
    names += [f"SLB{column}" for column in range(COLUMNS)]
    names += [f"ML{row}" for row in range(ROWS)]
    return names


def netlist():
    row_wire = COLUMNS * CELL_WIDTH_UM
    column_wire = ROWS * CELL_HEIGHT_UM
    row_ff = row_wire * WIRE_FF_PER_UM
    column_ff = column_wire * WIRE_FF_PER_UM
    lines = ["* Written by spice/gen_array.py; edit the generator, not this file", ""]
    words = ports()
    lines.append(".subckt tcam_array " + " ".join(words[:8]))
    for start in range(8, len(words), 8):
        lines.append("+ " + " ".join(words[start:start + 8]))
    lines.append("")
    lines.append("* CELLS")
    for row in range(ROWS):
        for column in range(COLUMNS):
            lines.append(f"x{row}_{column} WL{row} BL0_{column} BLB0_{column} BL1_{column} BLB1_{column} "
                         f"SL{column} SLB{column} ML{row} VDD VSS tcam_cell")
    lines.append("")
    # Word-line and bit-line wires sit in their drivers' netlists.
    lines.append(f"* MATCHLINE WIRES, {row_wire:g} um each")
    for row in range(ROWS):
        lines.append(f"cml{row} ML{row} VSS {row_ff:g}f")
    lines.append("")
    lines.append(f"* SEARCH LINE WIRES, {column_wire:g} um each")
    for column in range(COLUMNS):
        for name in (f"SL{column}", f"SLB{column}"):
            lines.append(f"c{name.lower()} {name} VSS {column_ff:g}f")
    lines.append(".ends tcam_array")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    Path(__file__).with_name("tcam_array.spice").write_text(netlist())
