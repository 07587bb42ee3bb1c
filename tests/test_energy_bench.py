from pathlib import Path

import pytest

from sapcam import energy_bench

RUN_LOG = """
  Measurements for Transient Analysis

supply_charge       =   -6.77485e-12 from=  1.28000e-07 to=  1.36000e-07
search_pj           =  1.21947e+01
"""


def test_reads_the_search_energy():
    assert energy_bench.search_energy(RUN_LOG) == pytest.approx(12.1947)


def test_sums_macro_and_controller():
    lines = energy_bench.figures({"macro": 12.19, "controller": 3.5})
    assert lines == ["macro_pj = 12.1900", "controller_pj = 3.5000", "search_pj = 15.6900"]
    with pytest.raises(energy_bench.BenchError):
        energy_bench.figures({"controller": 3.5, "macro": 12.19})
    with pytest.raises(energy_bench.BenchError):
        energy_bench.figures({"macro": 12.19})


@pytest.mark.parametrize("log", [
    "",
    RUN_LOG + "search_pj           =  1.3e+01\n",
    RUN_LOG.replace("1.21947e+01", "failed"),
    RUN_LOG.replace("1.21947e+01", "-1.21947e+01"),
    RUN_LOG.replace("1.21947e+01", "1.21947e-11"),
    "Error: no such vector i(v_supply)\n" + RUN_LOG,
])
def test_missing_or_garbled_runs_fail(log):
    with pytest.raises(energy_bench.BenchError):
        energy_bench.search_energy(log)


def test_deck_takes_signoff_models_and_cells(tmp_path):
    source = tmp_path / "bench.sp"
    source.write_text("Title line\n.include $ROOT/spice/gates.spice\n.end\n")
    env = {"header": "/run/header.spice", "netlist": "/run/cells.spice"}
    text = energy_bench.deck(source, env, Path("/project"))
    assert text.splitlines() == ["Title line", ".include /run/header.spice", ".include /run/cells.spice",
                                 ".include /project/spice/gates.spice", ".end"]


def test_every_deck_is_there():
    root = Path(__file__).parent.parent
    for _, deck in energy_bench.DECKS:
        assert (root / deck).is_file()
