import math

import numpy as np
import pytest

from sapcam import model, model_bench

VDD = 1.8


def flat_line(capacitance, current):
    volts = np.linspace(0, VDD, 19)
    return model.Line(volts, np.full(19, capacitance), np.full(19, current))


def quiet_offset(noise_sigma=1e-3, droop=0.0):
    return model.Offset(step=1e-6, droop=droop, untrained_sigma=1e-7, ktc_sigma=0.0, noise_sigma=noise_sigma)


# MODEL

def test_linear_discharge():
    line = flat_line(40e-15, 80e-6)
    assert model.discharge(line, VDD, 0.5e-9) == pytest.approx(0.8, abs=1e-4)


def test_keeper_holds_a_line():
    held = model.Line(np.array([0.0, VDD - 0.01, VDD, VDD + 0.01]), np.full(4, 40e-15),
                      np.array([1e-6, 1e-6, 0.0, -1e-6]))
    assert model.discharge(held, VDD, 1e-9) == pytest.approx(VDD, abs=1e-4)


def stack(edge_time, edge_volts):
    line_volts = np.linspace(0, VDD, 10)
    search_volts = np.linspace(0, VDD, 7)
    current = np.outer(search_volts / VDD, np.full(10, 80e-6))
    return model.PullDown(line_volts, search_volts, current, edge_time, edge_volts)


def test_stack_after_a_sharp_edge():
    sharp = stack(np.array([-0.2e-9, -1e-15, 1e-15, 1e-9]), np.array([0.0, 0.0, VDD, VDD]))
    line = flat_line(40e-15, 0.0)
    assert model.discharge(line, VDD, 0.5e-9, sharp) == pytest.approx(0.8, abs=2e-3)


def test_stack_current_follows_the_search_line():
    # A ramp symmetric about its 50% crossing, with the current linear in SL, removes the charge of a step.
    ramp = stack(np.array([-0.2e-9, -50e-12, 50e-12, 1e-9]), np.array([0.0, 0.0, VDD, VDD]))
    line = flat_line(40e-15, 0.0)
    assert model.discharge(line, VDD, 0.5e-9, ramp) == pytest.approx(0.8, abs=2e-3)
    # Before the edge's 50% crossing the first half of the ramp has drawn 80 uA x 12.5 ps, 25 mV on 40 fF.
    assert model.discharge(line, VDD, 0.0, ramp) == pytest.approx(VDD - 0.025, abs=1e-3)


def test_kick_raises_the_start():
    line = flat_line(40e-15, 80e-6)
    reference = flat_line(80e-15, 80e-6)
    kicked = model.predict(VDD, 0.5e-9, flat_line(40e-15, 0.0), line, reference, quiet_offset(),
                           line_kick=0.02, reference_kick=0.01)
    assert kicked.match_v == pytest.approx(VDD + 0.02, abs=1e-4)
    assert kicked.miss_v == pytest.approx(0.82, abs=1e-3)
    assert kicked.ref_v == pytest.approx(1.31, abs=1e-3)


def test_bad_stack_table_fails():
    with pytest.raises(ValueError):
        model.PullDown(np.linspace(0, VDD, 10), np.linspace(0, VDD, 7), np.zeros((10, 7)),
                       np.array([0.0, 1e-9]), np.array([0.0, VDD]))
    with pytest.raises(ValueError):
        model.PullDown(np.linspace(0, VDD, 10), np.linspace(0, VDD, 7), np.zeros((7, 10)),
                       np.array([1e-9, 0.0]), np.array([0.0, VDD]))


def test_gaussian_tail_rate():
    # Margin 3 sigma, no residual or droop: Q(3) = 1.3499e-3.
    rate = math.exp(model.log_error_rate(3e-3, quiet_offset()))
    assert rate == pytest.approx(1.3499e-3, rel=0.01)


def test_droop_counts_against_the_margin():
    rate = math.exp(model.log_error_rate(4e-3, quiet_offset(droop=1e-3)))
    assert rate == pytest.approx(1.3499e-3, rel=0.01)


def test_uniform_residual_rate():
    # Residual uniform on [-2, 2] mV with a tiny noise: the line errs when the residual exceeds the 1 mV
    # margin, a quarter of the time.
    offset = model.Offset(step=2e-3, droop=0.0, untrained_sigma=4e-3, ktc_sigma=0.0, noise_sigma=1e-6)
    assert math.exp(model.log_error_rate(1e-3, offset)) == pytest.approx(0.25, abs=0.01)


def test_far_tail_stays_finite():
    # Q(400): log10 is -400^2 / 2 / ln 10 - log10(400 sqrt(2 pi)) = -34746.6.
    assert model.log10(model.log_error_rate(0.4, quiet_offset())) == pytest.approx(-34746.6, abs=0.2)


def test_untrimmed_rows_count():
    # A trim range of 20 uV against a 4 mV untrained sigma leaves every row with its own offset, less 20 uV.
    offset = model.Offset(step=1e-6, droop=0.0, untrained_sigma=4e-3, ktc_sigma=0.0, noise_sigma=1e-6)
    assert math.exp(model.log_error_rate(4e-3 - 20e-6, offset)) == pytest.approx(0.1587, rel=0.02)


def test_macro_rate_of_sixteen_rows():
    assert math.exp(model.log_macro_rate(math.log(1e-3))) == pytest.approx(1 - (1 - 1e-3) ** 16, rel=1e-9)
    assert model.log_macro_rate(-5000.0) == pytest.approx(math.log(16) - 5000.0)


def test_swapped_sign_reads_the_wrong_side():
    offset = quiet_offset()
    match_line = flat_line(40e-15, 0.0)
    miss_line = flat_line(40e-15, 80e-6)
    reference = flat_line(80e-15, 80e-6)
    right = model.predict(VDD, 0.5e-9, match_line, miss_line, reference, offset)
    assert right.match_margin == pytest.approx(0.5, abs=1e-3)
    assert right.miss_margin == pytest.approx(0.5, abs=1e-3)
    assert right.ml_diff == pytest.approx(1.0, abs=1e-3)
    assert right.log_false_match_row < -1000
    # REF falling faster than a one-bit miss puts the miss above REF, which is then read as a match.
    swapped = model.predict(VDD, 0.5e-9, match_line, reference, miss_line, offset)
    assert swapped.miss_margin == pytest.approx(-0.5, abs=1e-3)
    assert math.exp(swapped.log_false_match_row) > 0.99


@pytest.mark.parametrize("mean, kick", [(0.497, 0.0), (0.0, -0.497), (0.5 + 0.497, 0.5)])
def test_positive_shift_counts_against_the_miss_margin(mean, kick):
    # Margins of 0.5 V each; a shift of 0.497 V leaves 3 mV, 3 sigma, on the miss side alone.
    offset = model.Offset(step=1e-6, droop=0.0, untrained_sigma=1e-7, ktc_sigma=0.0, noise_sigma=1e-3, mean=mean,
                          kick=kick)
    right = model.predict(VDD, 0.5e-9, flat_line(40e-15, 0.0), flat_line(40e-15, 80e-6), flat_line(80e-15, 80e-6),
                          offset)
    assert math.exp(right.log_false_match_row) == pytest.approx(1.3499e-3, rel=0.01)
    assert right.log_miss_row < -1000


def test_negative_shift_counts_against_the_match_margin():
    offset = model.Offset(step=1e-6, droop=0.0, untrained_sigma=1e-7, ktc_sigma=0.0, noise_sigma=1e-3, kick=0.497)
    right = model.predict(VDD, 0.5e-9, flat_line(40e-15, 0.0), flat_line(40e-15, 80e-6), flat_line(80e-15, 80e-6),
                          offset)
    assert math.exp(right.log_miss_row) == pytest.approx(1.3499e-3, rel=0.01)
    assert right.log_false_match_row < -1000


def test_pair_sigma_from_the_kit_coefficient():
    # 3.356 mV um / sqrt(2 um2) times 1.12, 1.02625 and 1.027, then sqrt(2) for the pair.
    assert model.pair_offset_sigma(4.0, 0.5) == pytest.approx(3.9616e-3, rel=1e-3)


def test_ktc():
    assert model.ktc_sigma(100e-15, 27.0) == pytest.approx(203.6e-6, rel=1e-3)


def test_bad_model_inputs_fail():
    with pytest.raises(ValueError):
        model.Line(np.array([0.0, 1.0]), np.array([40e-15, np.nan]), np.array([0.0, 0.0]))
    with pytest.raises(ValueError):
        model.Line(np.array([1.0, 0.0]), np.array([40e-15, 40e-15]), np.array([0.0, 0.0]))
    with pytest.raises(ValueError):
        model.Offset(step=0.0, droop=0.0, untrained_sigma=4e-3, ktc_sigma=0.0, noise_sigma=0.0)
    with pytest.raises(ValueError):
        model.Offset(step=1e-3, droop=float("nan"), untrained_sigma=4e-3, ktc_sigma=0.0, noise_sigma=0.0)
    with pytest.raises(ValueError):
        model.Offset(step=1e-3, droop=0.0, untrained_sigma=4e-3, ktc_sigma=0.0, noise_sigma=0.0, kick=float("inf"))


# BENCH MEASUREMENTS

def test_capacitance_of_a_linear_ramp():
    time = np.linspace(0, 3e-9, 3001)
    sink, capacitance = 60e-6, 40e-15
    volts = np.clip(VDD - sink / capacitance * np.clip(time - 1e-9, 0, None), 0, VDD)
    grid, table = model_bench.capacitance_table(time, volts, sink, np.array([0.0, VDD]), np.zeros(2), VDD, 1e-9)
    assert np.allclose(table, capacitance, rtol=0.02)
    assert grid[-1] == VDD


def test_capacitance_counts_the_leak():
    time = np.linspace(0, 3e-9, 3001)
    # 50 uA sink and 10 uA of leak drain 40 fF at 1.5 V/ns.
    volts = np.clip(VDD - 1.5e9 * np.clip(time - 1e-9, 0, None), 0, VDD)
    _, table = model_bench.capacitance_table(time, volts, 50e-6, np.array([0.0, VDD]), np.full(2, 10e-6), VDD, 1e-9)
    assert np.allclose(table, 40e-15, rtol=0.02)


def test_nested_sweep_is_reshaped():
    vdd = 1.8
    lines = np.linspace(0, vdd, model_bench.LINE_POINTS + 1)
    searches = np.linspace(0, vdd, model_bench.SEARCH_POINTS + 1)
    table = {"v-sweep": np.tile(lines, len(searches)),
             "i(vmiss)": np.concatenate([search * 1e-5 + lines * 1e-6 for search in searches])}
    volts, search_volts, stacks = model_bench.sweep_tables(table, vdd)
    assert np.allclose(volts, lines) and np.allclose(search_volts, searches)
    assert stacks["i(vmiss)"][3, 7] == pytest.approx(searches[3] * 1e-5 + lines[7] * 1e-6)
    table = {name: column[:-1] for name, column in table.items()}
    with pytest.raises(model_bench.BenchError):
        model_bench.sweep_tables(table, vdd)


def test_packet_step_in_both_orders():
    assert model_bench.packet_step(21e-3, 0.5e-3) == pytest.approx(21e-3)
    assert model_bench.packet_step(0.5e-3, 21e-3) == pytest.approx(21e-3)
    with pytest.raises(model_bench.BenchError):
        model_bench.packet_step(21e-3, 20e-3)


def test_pair_balance():
    gate = np.linspace(1.74, 1.80, 61)
    pair = {"v-sweep": gate, "i(vdrain_ref)": np.full(61, 3.5e-4),
            "i(vdrain_ml)": 3.5e-4 + 1e-3 * (gate - 1.7765)}
    assert model_bench.balance(pair) == pytest.approx(1.7765, abs=1e-6)
    pair["i(vdrain_ml)"] = 3.5e-4 - 1e-3 * (gate - 1.7765)
    assert model_bench.balance(pair) == pytest.approx(1.7765, abs=1e-6)


def test_missing_table_fails(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.read_table(tmp_path / "currents.txt")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "currents.txt"
    path.write_text(" v-sweep i(vmiss)\n 0.0 1e-6\n 0.01 nan\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_table(path)
    path.write_text(" v-sweep i(vmiss)\n 0.0 1e-6\n 0.01\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_table(path)
    path.write_text(" v-sweep i(vmiss)\n 0.0 1e-6\n 0.01 x2\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_table(path)


def test_unprinted_figure_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.printed("onoise_total = 1e-4\n", "inoise_total")
    assert model_bench.printed("inoise_total = 6.2e-04\n", "inoise_total") == pytest.approx(6.2e-4)


def test_simulator_errors_are_caught():
    assert model_bench.FAILURE.search("Error: unknown subckt: xclk clk_src sclk vdd 0 clock_buffer")
    assert model_bench.FAILURE.search("doAnalyses: TRAN:  Timestep too small; time = 1e-9")
    assert not model_bench.FAILURE.search("Warning: redefinition of .subckt sl_driver, ignored")


def test_bench_without_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main() == 1
