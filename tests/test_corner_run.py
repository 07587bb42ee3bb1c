import tomllib
from pathlib import Path

import pytest

from sapcam import corner_run

ROOT = Path(__file__).resolve().parents[1]


def test_corners_are_the_locked_corners():
    locked = tomllib.loads((ROOT / "signoff" / "sapcam.limits.toml").read_text())["corner"]
    passives = {"high": "high", "low": "low", None: "nom"}
    expected = {(row["name"], row["process"], row["vdd"], row["temp"], passives[row.get("res")]) for row in locked}
    for row in locked:
        assert row.get("res") == row.get("cap")
    assert {(c.name, c.process, c.vdd, c.temp, c.passives) for c in corner_run.CORNERS} == expected


def test_crossings_are_found_by_name():
    assert corner_run.corner("ss_cold_high_vdd").vdd == 1.98
    with pytest.raises(KeyError):
        corner_run.corner("nokit_corner")


def test_deck_takes_the_corner_cells_and_root(tmp_path):
    source = tmp_path / "deck.sp"
    source.write_text("Title line\n.include $ROOT/spice/gates.spice\n.end\n")
    text = corner_run.deck(Path("/project"), corner_run.corner("fs_hot"), source, Path("/slice.spice"))
    lines = text.splitlines()
    assert lines[0] == "Title line"
    assert ".include /project/spice/gates.spice" in lines and ".include /slice.spice" in lines
    assert ".include /project/spice/replica.spice" in lines
    assert any("parameters_fet_fs.spice" in line for line in lines) and ".temp 85" in lines
    assert "$ROOT" not in text


def test_missing_deck_is_refused():
    with pytest.raises(SystemExit):
        corner_run.main(["--deck", "benches/nokit.sp", "--out", "build/none", "--slice", "spice/sense_slice.spice"])
