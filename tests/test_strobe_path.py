from sapcam import strobe_path

LOG = """vos_on_mv = -1.92481e+00
vos_off_mv = 1.148327e+01
stray_trainings = 0.000000e+00
vbs_min_v = -6.85120e-02
vbs_max_v = 9.825660e-02
"""


def test_figures_are_read():
    figures = strobe_path.figures_of(LOG)
    assert figures["vos_on_mv"] == -1.92481
    assert figures["vos_off_mv"] == 11.48327


def test_a_run_missing_a_figure_gives_none():
    assert strobe_path.figures_of(LOG.replace("vos_off_mv", "offset bench: search 1 found no miss\nx")) is None


def test_a_garbled_value_gives_none():
    assert strobe_path.figures_of(LOG.replace("-1.92481e+00", "nan?")) is None


def test_mismatch_decks_carry_the_seed(tmp_path):
    netlist = tmp_path / "slice.spice"
    netlist.write_text("* slice\n")
    deck = strobe_path.deck(strobe_path.Path.cwd(), strobe_path.CORNERS[0], "product", netlist, seed=3)
    assert ".param MC_MM_SWITCH=1" in deck and ".option seed=3" in deck
    assert ".param MC_MM_SWITCH=0" not in deck


STROBES = """trip strobe: 0 0 -5.0 0 1
trip strobe: 0 1 60.0 1 0
trip strobe: 0 2 30.0 1 0
trip strobe: 0 3 14.0 1 0
trip strobe: 0 4 6.0 1 0
trip strobe: 0 5 1.0 0 1
trip strobe: 0 6 3.0 1 0
trip strobe: 0 7 1.5 0 1
trip strobe: 0 8 2.5 1 0
trip strobe: 1 0 0.0 1 0
trip strobe: 1 1 -64.0 0 1
trip strobe: 1 2 -32.0 0 1
trip strobe: 1 3 -16.0 0 1
trip strobe: 1 4 -8.0 1 0
trip strobe: 1 5 -12.0 0 1
trip strobe: 1 6 -10.0 0 1
trip strobe: 1 7 -9.0 0 1
trip strobe: 1 8 -8.5 1 0
offset bench: run checks passed
stray_trainings = 0.000000e+00
vbs_min_v = -6.85120e-02
vbs_max_v = 9.825660e-02
"""


def test_trips_of_a_deck_that_prints_its_strobes():
    figures = strobe_path.figures_of(STROBES)
    assert figures["vos_on_mv"] == 2.0
    assert figures["vos_off_mv"] == -8.75


def test_strobes_out_of_order_give_none():
    assert strobe_path.figures_of(STROBES.replace("trip strobe: 0 7 1.5 0 1", "trip strobe: 0 7 3.5 0 1")) is None
