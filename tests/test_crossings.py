import pytest

from sapcam import crossings

ROWS = {"sense.ml_diff_mv": {"name": "ml_differential", "min": 120},
        "energy.search_pj": {"name": "energy", "max": 15}}


def test_limits_are_judged_on_both_sides():
    verdicts = {figure: meets for figure, _, _, meets in
                crossings.judge({"sense.ml_diff_mv": 119.0, "energy.search_pj": 14.0}, ROWS)}
    assert verdicts == {"sense.ml_diff_mv": False, "energy.search_pj": True}
    verdicts = {figure: meets for figure, _, _, meets in
                crossings.judge({"sense.ml_diff_mv": 121.0, "energy.search_pj": 16.0}, ROWS)}
    assert verdicts == {"sense.ml_diff_mv": True, "energy.search_pj": False}


def test_figure_without_a_row_is_printed_only():
    (verdict,) = crossings.judge({"sense.kick_mv": -40.0}, ROWS)
    assert verdict[2] == "printed" and verdict[3]


def test_header_takes_the_crossing_cards():
    crossing = crossings.Crossing("x", "ss", 1.98, -40, "low")
    text = "\n".join(crossings.header(crossing))
    assert "parameters_fet_ss.spice" in text and "parameters_res_low.spice" in text
    assert "res_low__cap_low.spice" in text and "parameters_fet_tt" not in text
    assert ".param vdd=1.98" in text and ".temp -40" in text


def test_every_crossing_differs_from_the_locked_corners():
    corners = {("tt", 1.8, 27, "nom"), ("ss", 1.62, -40, "high"), ("ff", 1.98, 85, "low"),
               ("sf", 1.98, 85, "low"), ("fs", 1.62, 85, "high")}
    for crossing in crossings.CROSSINGS:
        assert (crossing.process, crossing.vdd, crossing.temp, crossing.passives) not in corners


def test_unknown_crossing_is_refused():
    with pytest.raises(SystemExit):
        crossings.main(["--only", "nokit_corner", "--slice", "spice/sense_slice.spice"])


def test_missing_slice_netlist_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        crossings.main(["--slice", str(tmp_path / "none.spice")])


def test_simulation_errors_are_caught():
    assert crossings.simulation_failed("doAnalyses: TRAN:  Timestep too small; time = 1e-9")
    assert crossings.simulation_failed("Error: no such vector v(xslice.body_ref)")
    assert not crossings.simulation_failed("errors = 0\nNote: Simulation executed from .control section")
