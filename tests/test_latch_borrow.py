import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"
REPORT = (CASES / "latch_borrow.rpt").read_text()
BLOCKS = REPORT.split("\n\n\nStartpoint: ")


def share(tmp_path, text):
    report = tmp_path / "borrow.rpt"
    report.write_text(text)
    run = subprocess.run(["tclsh", str(CASES / "latch_borrow_share.tcl"), str(report)], capture_output=True,
                         text=True, check=False)
    if run.returncode != 0:
        raise RuntimeError(run.stderr.strip().splitlines()[0])
    return float(run.stdout)


def test_worst_share_of_the_case(tmp_path):
    # 1.00 of 4.00 ns and 2.00 of 5.00 ns; the reset's recovery check lends nothing
    assert share(tmp_path, REPORT) == pytest.approx(40.0, abs=0.01)


def test_worst_share_taken_in_either_order(tmp_path):
    reordered = "\n\n\nStartpoint: ".join([BLOCKS[0], BLOCKS[2], BLOCKS[1]])
    assert share(tmp_path, reordered) == pytest.approx(40.0, abs=0.01)


def test_share_is_borrow_over_lend_not_the_reverse(tmp_path):
    single = "\n\n\nStartpoint: ".join(BLOCKS[:2])
    assert share(tmp_path, single) == pytest.approx(25.0, abs=0.01)


def test_report_without_a_latch_path_fails(tmp_path):
    with pytest.raises(RuntimeError, match="no latch path"):
        share(tmp_path, BLOCKS[0])


def test_latch_path_without_its_borrow_figures_fails(tmp_path):
    garbled = REPORT.replace("actual time borrow                      2.00", "actual time borrow")
    with pytest.raises(RuntimeError, match="no borrow figures"):
        share(tmp_path, garbled)


def test_missing_report_fails(tmp_path):
    run = subprocess.run(["tclsh", str(CASES / "latch_borrow_share.tcl"), str(tmp_path / "none.rpt")],
                         capture_output=True, text=True, check=False)
    assert run.returncode != 0
