import math
import re
import shutil
import subprocess

import pytest

SOURCES = ["rtl/sapcam_ctrl.sv", "rtl/sapcam_bist.sv", "benches/offset_host.sv", "tests/cases/offset_host_tb.sv"]


def final_code(tmp_path, trip_mv, swapped=0, silent=0):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    image = tmp_path / "host.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "offset_host_tb", "-o", str(image),
                    f"-Poffset_host_tb.TRIP_MV={trip_mv}", f"-Poffset_host_tb.SWAPPED={swapped}",
                    f"-Poffset_host_tb.SILENT={silent}", *SOURCES], check=True)
    text = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout
    found = re.search(r"final_code = (\d+)", text)
    assert found, text
    return int(found.group(1))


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
