import numpy as np
import pytest

from sapcam import search_check

VDD = 1.8
PERIOD = 8e-9
FIRST = 16e-9


def edge(index):
    return FIRST + PERIOD * index


def step(time, at, rising):
    share = np.clip((time - at) / 50e-12, 0, 1)
    return VDD * (share if rising else 1 - share)


def build(delays, match_after, sl_rise=0.3e-9, change_at=None, quiet=(), references=(1.60, 1.60), no_strobe=()):
    """Two searches at edges 2 and 3; delays[search][row] is the CLSA fall after the search-line edge.

    SEN rises 1 ns after each edge, where REF reaches references[search]; REF falls 100 mV more until SEN falls.
    """
    time = np.arange(0, edge(5), 10e-12)
    vectors = {"time": time, "v(vdd)": np.full_like(time, VDD)}
    searches = [2, 3]
    sen = np.zeros_like(time)
    points = [(0.0, VDD)]
    for cycle, level in zip(searches, references):
        strobe = edge(cycle) + 1e-9
        if cycle not in no_strobe:
            sen += step(time, strobe - 25e-12, True) - step(time, strobe + 1.2e-9, True)
        points += [(edge(cycle), VDD), (strobe, level), (strobe + 1.2e-9, level - 0.1),
                   (edge(cycle) + 4e-9, level - 0.1), (edge(cycle) + 4.2e-9, VDD)]
    vectors["v(xmacro.sen)"] = sen
    vectors["v(xmacro.ref)"] = np.interp(time, *zip(*points))
    for bit in range(16):
        line = np.zeros_like(time)
        for cycle in searches:
            if cycle in quiet:
                continue
            line += step(time, edge(cycle) + sl_rise, True) - step(time, edge(cycle) + 4e-9, True)
        vectors[f"v(xmacro.sl{bit})"] = line
        vectors[f"v(xmacro.slb{bit})"] = np.zeros_like(time)
    for row in range(16):
        out = np.full_like(time, VDD)
        outb = np.full_like(time, VDD)
        for index, cycle in enumerate(searches):
            fall = edge(cycle) + sl_rise + delays[index][row]
            target = outb if (match_after[index] >> row) & 1 else out
            target -= step(time, fall, True) - step(time, fall + 1e-9, True)
        vectors[f"v(xmacro.out{row})"] = out
        vectors[f"v(xmacro.outb{row})"] = outb
        level = np.zeros_like(time)
        previous = 0
        for index, cycle in enumerate(searches):
            value = (match_after[index] >> row) & 1
            level += (value - previous) * step(time, edge(cycle) + 1.5e-9, True)
            previous = value
        vectors[f"v(match{row})"] = level
    if change_at is not None:
        vectors["v(match5)"] = vectors["v(match5)"] + step(time, change_at, True)
        vectors["v(match5)"] = np.clip(vectors["v(match5)"], 0, VDD)
    description = {
        "period_ns": 8.0, "first_edge_ns": 16.0, "sample_before_edge_ns": 0.3,
        "operations": [{"edge": 1, "kind": "write", "address": 0, "value": 0, "mask": 0, "note": ""},
                       {"edge": 2, "kind": "search", "address": 0, "value": 1, "mask": 0, "note": "a"},
                       {"edge": 3, "kind": "search", "address": 0, "value": 2, "mask": 0, "note": "b"}],
        "match_after_cycle": [0, 0, match_after[0], match_after[1], match_after[1]],
    }
    return vectors, description


def test_known_delay_and_no_errors():
    delays = [[0.8e-9] * 16, [0.8e-9] * 16]
    delays[1][7] = 1.25e-9
    vectors, description = build(delays, [0x0001, 0x0002])
    errors, worst, unresolved, _ = search_check.check(vectors, description)
    assert errors == 0 and unresolved == 0
    # output at 10% of VDD is 90% through its 50 ps fall; the line is at 50% halfway through its rise
    assert worst == pytest.approx(1.25e-9 + 45e-12 - 25e-12, abs=3e-12)


def test_worst_is_found_in_either_order():
    first = [[1.4e-9] + [0.8e-9] * 15, [0.9e-9] * 16]
    second = [[0.9e-9] * 16, [1.4e-9] + [0.8e-9] * 15]
    for delays in (first, second):
        vectors, description = build(delays, [0x0001, 0x0002])
        _, worst, _, _ = search_check.check(vectors, description)
        assert worst == pytest.approx(1.4e-9 + 45e-12 - 25e-12, abs=3e-12)


def test_wrong_bit_is_counted():
    vectors, description = build([[0.8e-9] * 16] * 2, [0x0001, 0x0002])
    description["match_after_cycle"][3] = 0x0003
    errors, _, _, report = search_check.check(vectors, description)
    assert errors == 1
    assert any("1 wrong" in line for line in report)


def test_change_between_searches_is_an_error():
    vectors, description = build([[0.8e-9] * 16] * 2, [0x0001, 0x0002], change_at=edge(1) + 2e-9)
    errors, _, _, _ = search_check.check(vectors, description)
    assert errors >= 1


def test_unresolved_row_counts():
    vectors, description = build([[0.8e-9] * 16] * 2, [0x0001, 0x0002])
    vectors["v(xmacro.out3)"] = np.full_like(vectors["time"], VDD)
    vectors["v(xmacro.outb3)"] = np.full_like(vectors["time"], VDD)
    errors, _, unresolved, _ = search_check.check(vectors, description)
    assert unresolved == 2 and errors == 0


def test_missing_vector_fails():
    vectors, description = build([[0.8e-9] * 16] * 2, [0x0001, 0x0002])
    del vectors["v(match9)"]
    with pytest.raises(KeyError):
        search_check.check(vectors, description)


def masked_second_search(quiet):
    """The second search masks every key bit, so every row matches."""
    vectors, description = build([[0.8e-9] * 16, [0.6e-9] * 16], [0x0001, 0xFFFF], quiet=quiet)
    description["operations"][2]["mask"] = 0xFFFF
    return vectors, description


def test_all_masked_search_has_a_vector_and_no_delay():
    vectors, description = masked_second_search(quiet=(3,))
    errors, worst, unresolved, report = search_check.check(vectors, description)
    assert errors == 0 and unresolved == 0
    assert worst == pytest.approx(0.8e-9 + 45e-12 - 25e-12, abs=3e-12)
    assert any("every key bit masked, no search line" in line for line in report)


def test_all_masked_search_that_raises_a_line_is_an_error():
    vectors, description = masked_second_search(quiet=())
    errors, _, unresolved, _ = search_check.check(vectors, description)
    assert errors == 1 and unresolved == 0


def test_unmasked_search_with_no_line_is_unresolved():
    vectors, description = build([[0.8e-9] * 16] * 2, [0x0001, 0x0002], quiet=(3,))
    errors, worst, unresolved, _ = search_check.check(vectors, description)
    assert unresolved == 1 and errors == 0


def test_pattern_that_starts_with_a_search():
    vectors, description = build([[0.8e-9] * 16] * 2, [0x0001, 0x0002])
    description["operations"] = description["operations"][1:]
    errors, _, unresolved, _ = search_check.check(vectors, description)
    assert errors == 0 and unresolved == 0


def test_reference_at_each_strobe():
    vectors, description = build([[0.8e-9] * 16] * 2, [0x0001, 0x0002], references=(1.62, 1.58))
    assert search_check.strobe_references(vectors, description) == {2: pytest.approx(1.62, abs=2e-4),
                                                                    3: pytest.approx(1.58, abs=2e-4)}
    errors, _, _, report = search_check.check(vectors, description)
    assert errors == 0
    assert any("edge 2" in line and "REF at SEN 1.6200 V" in line for line in report)
    assert any("edge 3" in line and "REF at SEN 1.5800 V" in line for line in report)


@pytest.mark.parametrize("references", [(1.62, 1.58), (1.58, 1.62)])
def test_reference_spread_in_either_order(references):
    vectors, description = build([[0.8e-9] * 16] * 2, [0x0001, 0x0002], references=references)
    figures = search_check.reference_figures(search_check.strobe_references(vectors, description))
    assert figures["ref_at_sen_min_v"] == pytest.approx(1.58, abs=2e-4)
    assert figures["ref_at_sen_max_v"] == pytest.approx(1.62, abs=2e-4)
    assert figures["ref_spread_mv"] == pytest.approx(40, abs=0.3)


def test_all_masked_search_has_a_reference():
    vectors, description = masked_second_search(quiet=(3,))
    assert search_check.strobe_references(vectors, description)[3] == pytest.approx(1.60, abs=2e-4)


@pytest.mark.parametrize("cycle", [2, 3])
def test_search_without_a_strobe_is_an_error(cycle):
    vectors, description = build([[0.8e-9] * 16] * 2, [0x0001, 0x0002], no_strobe=(cycle,))
    levels = search_check.strobe_references(vectors, description)
    assert levels[cycle] is None
    assert search_check.reference_figures(levels) is None
    errors, _, _, report = search_check.check(vectors, description)
    assert errors == 1
    assert any(f"edge {cycle}" in line and "SEN did not rise" in line for line in report)


def test_missing_reference_vector_fails():
    vectors, description = build([[0.8e-9] * 16] * 2, [0x0001, 0x0002])
    del vectors["v(xmacro.ref)"]
    with pytest.raises(KeyError):
        search_check.check(vectors, description)



def trained(ref_steps, ml_steps, kick=-0.015, start=(0.0, 0.0)):
    """Bodies over a power-up training that begins at edge 1: DISCHARGE at edges 1 and 2, phase A at 3, phase B at 4.

    Row r's REF body rises by ref_steps[r] mV in phase A and its ML body by ml_steps[r] mV in phase B. Both bodies
    take the strobe's kick in the first TRAIN cycle and start from the levels in start.
    """
    time = np.arange(0, edge(6), 10e-12)
    vectors = {"time": time, "v(vdd)": np.full_like(time, VDD)}

    def ramp(at, width):
        return np.clip((time - at) / width, 0, 1)

    for row in range(16):
        kick = kick * ramp(edge(3) + 0.5e-9, 100e-12)
        vectors[f"v(xmacro.xsense{row}.body_ref)"] = (start[0] + kick
                                                      + 1e-3 * ref_steps[row] * ramp(edge(3) + 1.5e-9, 300e-12))
        vectors[f"v(xmacro.xsense{row}.body_ml)"] = (start[1] + kick
                                                     + 1e-3 * ml_steps[row] * ramp(edge(4) + 1.5e-9, 300e-12))
    description = {"period_ns": 8.0, "first_edge_ns": 16.0, "sample_before_edge_ns": 0.3, "trainings": [1]}
    return vectors, description


def test_training_step_known_answer():
    ref_steps = [22.0 - row / 4 if row % 2 else 0.0 for row in range(16)]
    ml_steps = [0.0 if row % 2 else 17.0 + row / 8 for row in range(16)]
    vectors, description = trained(ref_steps, ml_steps)
    found = search_check.training_steps(vectors, description)
    assert found == pytest.approx([max(pair) for pair in zip(ref_steps, ml_steps)], abs=0.01)
    assert min(found) == pytest.approx(17.0, abs=0.01)


def test_training_step_of_slices_that_stepped_on_both_sides():
    vectors, description = trained([21.0] * 16, [19.0] * 16, start=(0.004, -0.002))
    assert search_check.training_steps(vectors, description) == pytest.approx([21.0] * 16, abs=0.01)


def test_slice_that_did_not_step_reads_zero_despite_the_kick():
    ref_steps = [20.0] * 16
    ref_steps[9] = 0.0
    vectors, description = trained(ref_steps, [0.0] * 16)
    found = search_check.training_steps(vectors, description)
    assert min(found) == pytest.approx(0.0, abs=0.01)
    assert found.index(min(found)) == 9


def test_missing_body_vector_fails():
    vectors, description = trained([20.0] * 16, [0.0] * 16)
    del vectors["v(xmacro.xsense11.body_ml)"]
    with pytest.raises(KeyError):
        search_check.training_steps(vectors, description)


def test_run_that_stops_inside_the_training_fails():
    vectors, description = trained([20.0] * 16, [0.0] * 16)
    keep = vectors["time"] < edge(4)
    vectors = {name: wave[keep] for name, wave in vectors.items()}
    with pytest.raises(ValueError):
        search_check.training_steps(vectors, description)


def test_pattern_without_a_training_fails():
    vectors, description = trained([20.0] * 16, [0.0] * 16)
    description["trainings"] = []
    with pytest.raises(ValueError):
        search_check.training_steps(vectors, description)
