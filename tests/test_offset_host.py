import math
import re
import shutil
import subprocess

import pytest

SOURCES = ["rtl/sapcam_ctrl.sv", "rtl/sapcam_bist.sv", "benches/trip_search.sv", "benches/offset_host.sv",
           "benches/offset_traffic_host.sv",
           "tests/cases/offset_host_tb.sv"]


def run_host(tmp_path, trip_mv, swapped=0, silent=0, traffic=1):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    image = tmp_path / "host.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "offset_host_tb", "-o", str(image),
                    f"-Poffset_host_tb.TRIP_MV={trip_mv}", f"-Poffset_host_tb.SWAPPED={swapped}",
                    f"-Poffset_host_tb.SILENT={silent}", f"-Poffset_host_tb.TRAFFIC={traffic}", *SOURCES], check=True)
    text = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout
    counts = dict((name, int(value)) for name, value in re.findall(r"^(\w+) = (\d+)$", text, re.MULTILINE))
    for name in ("final_code", "hold_searches", "hold_test_searches", "hold_misses", "test_misses", "trips_in_test"):
        assert name in counts, text
    return counts


def final_code(tmp_path, trip_mv, swapped=0, silent=0):
    return run_host(tmp_path, trip_mv, swapped, silent)["final_code"]


def expected(trip_mv):
    """The highest code whose level lies below the trip, at 0.5 mV a code about code 256."""
    return math.ceil(trip_mv / 0.5 + 256) - 1


@pytest.mark.parametrize("trip_mv", [7.3, -20.2, 63.1])
def test_search_ends_below_the_trip(tmp_path, trip_mv):
    assert final_code(tmp_path, trip_mv) == expected(trip_mv)


@pytest.mark.parametrize("trip_mv, end", [(7.3, 0), (-20.2, 511)])
def test_swapped_outputs_run_to_an_end_of_the_range(tmp_path, trip_mv, end):
    assert final_code(tmp_path, trip_mv, swapped=1) == end


def test_no_decision_reads_as_misses(tmp_path):
    assert final_code(tmp_path, 7.3, silent=1) == 0


def test_hold_alternates_matches_and_misses_in_normal_mode(tmp_path):
    counts = run_host(tmp_path, 7.3)
    assert counts["hold_searches"] >= 18
    assert counts["hold_test_searches"] == 0
    assert abs(2 * counts["hold_misses"] - counts["hold_searches"]) <= 1
    assert counts["test_misses"] == 0


def test_trip_searches_run_in_test_mode(tmp_path):
    assert run_host(tmp_path, 7.3)["trips_in_test"] == 18


def test_without_traffic_the_row_never_misses(tmp_path):
    counts = run_host(tmp_path, 7.3, traffic=0)
    assert counts["hold_misses"] == 0
    assert counts["hold_test_searches"] == counts["hold_searches"]
    assert counts["trips_in_test"] == 18
    assert counts["final_code"] == expected(7.3)
