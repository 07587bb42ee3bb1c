import subprocess

import pytest

from pathlib import Path

CASE = Path(__file__).resolve().parent / "cases" / "input_hold.tcl"

# Two inputs that change 1.90 ns after the CLK edge: one with 0.10 ns of hold slack, one with 0.30 ns.
PATHS = ["test_ref 1.90 0.10", "wdata[1] 1.90 0.30"]


def hold(tmp_path, lines):
    paths = tmp_path / "paths.txt"
    paths.write_text("\n".join(lines) + "\n")
    run = subprocess.run(["tclsh", str(CASE), str(paths)], capture_output=True, text=True, check=False)
    if run.returncode != 0:
        raise RuntimeError(run.stderr.strip().splitlines()[0])
    return float(run.stdout)


def test_least_hold_is_the_latest_change_that_keeps_every_slack(tmp_path):
    # 1.90 - 0.10; the slack's sign reversed would give 2.00 or 2.20, the best path instead of the worst 1.60
    assert hold(tmp_path, PATHS) == pytest.approx(1.80, abs=1e-9)


def test_worst_taken_in_either_order(tmp_path):
    assert hold(tmp_path, list(reversed(PATHS))) == pytest.approx(1.80, abs=1e-9)


def test_negative_slack_asks_for_a_longer_hold(tmp_path):
    assert hold(tmp_path, ["kmask[3] 1.30 -0.12", "adr[2] 1.30 -0.03"]) == pytest.approx(1.42, abs=1e-9)


def test_inputs_changing_at_different_times(tmp_path):
    # 0.60 - 0.02 against 0.55 + 0.01
    assert hold(tmp_path, ["key[0] 0.60 0.02", "search 0.55 -0.01"]) == pytest.approx(0.58, abs=1e-9)


def test_no_path_fails(tmp_path):
    with pytest.raises(RuntimeError, match="no hold path"):
        hold(tmp_path, [])


def test_path_without_its_slack_fails(tmp_path):
    with pytest.raises(RuntimeError, match="not {input arrival slack}"):
        hold(tmp_path, ["test_ref 1.90"])


def test_unparsed_slack_fails(tmp_path):
    with pytest.raises(RuntimeError, match="no arrival or no slack"):
        hold(tmp_path, ["test_ref 1.90 INF"])


def test_missing_file_fails(tmp_path):
    run = subprocess.run(["tclsh", str(CASE), str(tmp_path / "none.txt")], capture_output=True, text=True,
                         check=False)
    assert run.returncode != 0
