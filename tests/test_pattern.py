import pytest

from sapcam import pattern
from sapcam.tcam import ENTRIES, FULL, Tcam


def searched(plan):
    return [op for _, op in sorted(plan.edges.items()) if op.kind == "search"]


def test_every_entry_gets_full_match_one_bit_miss_and_wildcard():
    plan = pattern.schedule()
    table = pattern.entries()
    tcam = Tcam()
    for row, (value, mask) in enumerate(table):
        tcam.write(row, value, mask)
    full, one_miss, wildcard = set(), {}, set()
    for op in searched(plan):
        for row, entry in enumerate(tcam.entries):
            if entry.matches(op.value, op.mask):
                (wildcard if op.mask else full).add(row)
            elif op.mask == 0 and entry.misses(op.value) == 1:
                bit = ((entry.value ^ op.value) & ~entry.mask & FULL).bit_length() - 1
                one_miss.setdefault(row, set()).add(bit)
    assert full == set(range(ENTRIES))
    assert wildcard == set(range(ENTRIES))
    assert set(one_miss) == set(range(ENTRIES))
    # a different bit in each row: row r misses on bit r - 1, row 0 on bit 15
    chosen = {row: (row - 1) % ENTRIES for row in range(ENTRIES)}
    assert all(chosen[row] in one_miss[row] for row in range(ENTRIES))
    assert len(set(chosen.values())) == ENTRIES


def test_entries_are_distinct_with_x_bits():
    table = pattern.entries()
    assert len(set(table)) == ENTRIES
    assert all(bin(mask).count("1") == 2 for _, mask in table)


def test_requests_avoid_training_windows():
    plan = pattern.schedule()
    for start in plan.trainings:
        for edge in plan.edges:
            assert not start - 1 <= edge <= start + pattern.TRAINING_CYCLES, edge
    edges = sorted(plan.edges)
    searches = [edge for edge in edges if plan.edges[edge].kind == "search"]
    second = plan.trainings[1]
    assert any(edge < second for edge in searches) and any(edge > second for edge in searches)


def test_expected_vector_holds_between_searches():
    plan = pattern.schedule()
    vectors = pattern.expected(plan)
    write_search = [edge for edge, op in plan.edges.items() if op.kind == "write_search"]
    assert write_search and vectors[write_search[0]] == vectors[write_search[0] - 1]
    first_search = min(edge for edge, op in plan.edges.items() if op.kind == "search")
    assert vectors[first_search] == 0b1


def test_inputs_change_just_after_the_edge():
    plan = pattern.schedule()
    waves = pattern.waveforms(plan)
    edge = min(plan.edges)
    rise = pattern.edge_time(edge - 1)
    times = [t for t, _ in waves["write"].points]
    assert pytest.approx(rise + pattern.HOLD_NS) in times


def test_short_period_is_refused():
    with pytest.raises(ValueError):
        pattern.schedule(period=25)


def test_waveform_rejects_edges_out_of_order():
    wave = pattern.Waveform()
    wave.set(5.0, 1)
    with pytest.raises(ValueError):
        wave.set(4.0, 0)


def test_preloaded_runs_assert_reset_with_a_falling_edge():
    release = pattern.edge_time(pattern.RESET_RELEASE_EDGE) - pattern.PERIOD_NS / 4
    preloaded = pattern.waveforms(pattern.sense_plan())["rst_n"].points
    assert preloaded[0] == (0.0, 1)
    assert preloaded[1:3] == [(pattern.RESET_ASSERT_NS, 1), (pattern.RESET_ASSERT_NS + pattern.EDGE_NS, 0)]
    assert preloaded[3:] == [(release, 0), (pytest.approx(release + pattern.EDGE_NS), 1)]
    # a run that ramps VDD holds RST_N low from the start, so the assertion edge is not there
    ramped = pattern.waveforms(pattern.schedule())["rst_n"].points
    assert ramped == [(0.0, 0), (release, 0), (pytest.approx(release + pattern.EDGE_NS), 1)]


def test_start_levels_follow_each_pin_and_its_two_inverters():
    text = pattern.start_levels(pattern.sense_plan())
    values = dict(word.split("=") for line in text.splitlines() if line.startswith(".ic")
                  for word in line.split()[1:])
    assert values["v(vdd)"] == "{vdd}"
    # CLK starts low: the first inverter's output is high, the buffer's output low
    assert (values["v(clk)"], values["v(xmacro.xlogic.xin_clk.mid)"], values["v(xmacro.xlogic.clk_buf)"]) \
        == ("0", "{vdd}", "0")
    # TRAIN_OFF and RST_N start high in the sense run
    for pin in ("train_off", "rst_n"):
        assert (values[f"v({pin})"], values[f"v(xmacro.xlogic.xin_{pin}.mid)"],
                values[f"v(xmacro.xlogic.{pin}_buf)"]) == ("{vdd}", "0", "{vdd}")
    # every logic input of the macro is there, bus bits included
    for pin in ("search", "write", "test_ref", "bist_start", "key15", "kmask0", "addr3", "wdata7", "wmask12"):
        assert f"v(xmacro.xlogic.{pin}_buf)" in values


def test_start_levels_follow_a_changed_first_level():
    plan = pattern.sense_plan()
    plan.train_off = False
    text = pattern.start_levels(plan)
    assert "v(xmacro.xlogic.train_off_buf)=0" in text
    assert "v(xmacro.xlogic.xin_train_off.mid)={vdd}" in text


def test_extreme_keys_are_searched():
    keys = {(op.value, op.mask) for op in searched(pattern.schedule())}
    assert {(FULL, 0), (0, 0), (0, FULL)} <= keys
    assert pattern.expected(pattern.schedule())[-1] == FULL


def test_wildcards_with_several_matches_follow_a_search_on_both_sides_of_the_training():
    plan = pattern.schedule()
    vectors = pattern.expected(plan)
    following = []
    for edge, op in plan.edges.items():
        before = plan.edges.get(edge - 1)
        if op.kind == "search" and 0 < op.mask < FULL and before is not None and before.kind == "search":
            if bin(vectors[edge]).count("1") >= 3:
                following.append(edge)
    second = plan.trainings[1]
    assert any(edge < second for edge in following) and any(edge > second for edge in following)


def test_sense_plan_writes_then_searches_back_to_back():
    plan = pattern.sense_plan()
    edges = sorted(plan.edges)
    assert [plan.edges[edge].kind for edge in edges] == ["write", "search", "search"]
    assert edges == list(range(edges[0], edges[0] + 3))
    assert plan.last_edge == edges[-1] + 1
    written = plan.edges[edges[0]]
    assert (written.value, written.mask) == pattern.sense_entries()[written.address]
    vectors = pattern.expected(plan, pattern.sense_entries())
    assert vectors[edges[1]] == vectors[edges[2]] == 0x00FF
