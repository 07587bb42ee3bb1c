from pathlib import Path

import pytest

from sapcam import mirror_caps

CASE = Path(__file__).parent / "cases" / "mirror_caps_slice.spice"

# (pair, quantity): (REF side fF, ML side fF), summed by hand from the case's capacitors
KNOWN = {
    ("REF/ML", "total"): (1.665, 3.25),
    ("REF/ML", "to PARK"): (0.4, 0.7),
    ("REF/ML", "to CHG"): (0.065, 0.0),
    ("REF/ML", "to SEN"): (0.0, 0.05),
    ("xref/xml", "total"): (1.1, 1.3),
    ("OUT/OUTB", "total"): (6.2, 6.09),
    ("OUT/OUTB", "to PARK"): (2.3, 0.3),
    ("OUT/OUTB", "to DIS"): (0.27, 2.29),
    ("OUT/OUTB", "to own STEP"): (0.62, 0.5),
    ("OUT/OUTB", "to other STEP"): (0.01, 0.0),
    ("body_ref/body_ml", "total"): (13.6, 12.08),
    ("body_ref/body_ml", "to chg_b"): (0.6, 0.08),
}


def test_known_answer():
    rows = {(pair, what): (ref, ml) for pair, what, ref, ml in mirror_caps.table(CASE.read_text())}
    for key, (ref, ml) in KNOWN.items():
        assert rows[key][0] * 1e15 == pytest.approx(ref, abs=1e-9), key
        assert rows[key][1] * 1e15 == pytest.approx(ml, abs=1e-9), key


def test_printed_table(capsys):
    assert mirror_caps.main(["--extraction", str(CASE)]) == 0
    lines = capsys.readouterr().out.splitlines()
    total = next(line for line in lines if line.startswith("REF/ML") and "total" in line)
    assert total.split()[-3:] == ["1.665", "3.250", "-1.585"]


def garble(tmp_path, old, new):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "garbled.spice"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new", [
    ("C2 REF PARK 0.3f", "C2 REF PARK 0.3q"),
    ("C2 REF PARK 0.3f", "C2 REF PARK"),
    ("C13 body_ref VSS 13.0f", "C13 body_ref VSS thirteen"),
    (".ends", ""),
    (".subckt sense_slice", ".subckt other_cell"),
    ("X0 a_10_20# REF", "X0 a_10_20# ML"),
    ("body_ml", "body_b"),
    ("C20 REF CHG 0.065f", "G20 REF CHG 0.065f"),
])
def test_garbled_extraction_fails(tmp_path, capsys, old, new):
    assert mirror_caps.main(["--extraction", str(garble(tmp_path, old, new))]) != 0
    assert capsys.readouterr().out == ""


def test_missing_or_empty_extraction_fails(tmp_path, capsys):
    assert mirror_caps.main(["--extraction", str(tmp_path / "absent.spice")]) != 0
    empty = tmp_path / "empty.spice"
    empty.write_text("")
    assert mirror_caps.main(["--extraction", str(empty)]) != 0
    binary = tmp_path / "binary.spice"
    binary.write_bytes(bytes(range(256)))
    assert mirror_caps.main(["--extraction", str(binary)]) != 0
    assert capsys.readouterr().out == ""
