import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from sapcam import rawfile

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def rc_runs(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is needed for the raw-file tests")
    folder = tmp_path_factory.mktemp("rc")
    shutil.copy(CASES / "rc_step.cir", folder)
    subprocess.run(["ngspice", "-b", "rc_step.cir"], cwd=folder, check=True, capture_output=True)
    return folder


@pytest.mark.parametrize("name", ["rc_step_binary.raw", "rc_step_ascii.raw"])
def test_rc_step_known_answer(rc_runs, name):
    vectors = rawfile.read(rc_runs / name)
    time, out = vectors["time"], vectors["v(out)"]
    # one time constant (1 ns) after the step the output is at 1 - 1/e
    at = float(np.interp(2.001e-9, time, out))
    assert at == pytest.approx(1 - np.exp(-1), abs=0.01)
    assert float(np.interp(0.9e-9, time, vectors["v(in)"])) == pytest.approx(0, abs=1e-6)


def test_truncated_binary_fails(rc_runs, tmp_path):
    data = (rc_runs / "rc_step_binary.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: len(data) - 100])
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(cut)


def test_garbled_header_fails(tmp_path):
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: nothing\nNo. Points: 3\n")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(garbled)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        rawfile.read(tmp_path / "none.raw")
