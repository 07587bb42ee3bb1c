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
