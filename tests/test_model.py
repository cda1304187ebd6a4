"""Model tests."""

import math

import numpy as np
import pytest

from glasense import model, model_bench


# regeneration
def test_regeneration_without_loop_pole_worked_by_hand():
    # tau 100 ps, A 3, G e^2: t = 100 ps * 2 / 2
    assert model.regeneration_time(100e-12, 3.0, math.e ** 2) == pytest.approx(100e-12, rel=1e-12)


def test_growth_rate_with_loop_pole_worked_by_hand():
    # (1 + rate)(1 + rate) = 4 gives rate 1
    assert model.growth_rate(1.0, 4.0, 1.0) == pytest.approx(1.0, rel=1e-12)


def test_loop_pole_slows_the_latch():
    assert model.regeneration_time(1e-9, 20, 20, 100e-12) > model.regeneration_time(1e-9, 20, 20)


def test_regeneration_catches_a_factor_of_two_in_tau():
    base = model.regeneration_time(2e-9, 21, 20)
    assert model.regeneration_time(4e-9, 21, 20) == pytest.approx(2 * base, rel=1e-12)
    assert base == pytest.approx(2e-9 * math.log(20) / 20, rel=1e-12)


def test_path_rate_weights_the_middle_by_simpson():
    # rates 1, 4 and 1 per ns: (1 + 16 + 1)/6 = 3
    assert model.path_rate(1e9, 4e9, 1e9) == pytest.approx(3e9, rel=1e-12)


def test_time_to_gain_from_a_path_catches_a_factor_of_two():
    # gain e^3 at a steady 3 per ns takes 1 ns, and halving every rate doubles it
    assert model.time_to_gain(math.e ** 3, model.path_rate(3e9, 3e9, 3e9)) == pytest.approx(1e-9, rel=1e-12)
    assert model.time_to_gain(math.e ** 3, model.path_rate(1.5e9, 1.5e9, 1.5e9)) == pytest.approx(2e-9, rel=1e-12)


def test_path_rate_depends_on_the_order_of_its_points():
    # the middle counts four times, so moving the slow point to the middle slows the path
    assert model.path_rate(1e9, 4e9, 4e9) == pytest.approx(3.5e9, rel=1e-12)
    assert model.path_rate(4e9, 1e9, 4e9) == pytest.approx(2e9, rel=1e-12)


@pytest.mark.parametrize("rates", [(0, 1e9, 1e9), (1e9, -1e9, 1e9), (1e9, 1e9, math.nan)])
def test_path_rate_refuses_a_latch_that_stops_growing(rates):
    with pytest.raises(model.ModelError):
        model.path_rate(*rates)


@pytest.mark.parametrize("tau, loop_gain, gain, pole", [
    (1e-9, 1.0, 10, 0), (1e-9, 0.5, 10, 0), (1e-9, 5, 1.0, 0), (0, 5, 10, 0), (-1e-9, 5, 10, 0),
    (1e-9, math.nan, 10, 0), (1e-9, 5, 10, -1e-12), (1e-9, 5, math.inf, 0)])
def test_regeneration_refuses_unphysical_parameters(tau, loop_gain, gain, pole):
    with pytest.raises(model.ModelError):
        model.regeneration_time(tau, loop_gain, gain, pole)


def test_sense_delay_adds_its_stages_and_error_is_relative():
    assert model.sense_delay(0.3e-9, 0.6e-9, 0.4e-9) == pytest.approx(1.3e-9)
    assert model.delay_error_pct(1.15, 1.0) == pytest.approx(15.0)
    assert model.delay_error_pct(0.85, 1.0) == pytest.approx(15.0)
    with pytest.raises(model.ModelError):
        model.delay_error_pct(1.0, 0.0)


def test_loop_parameters_from_conductances():
    tau, loop_gain = model.loop_parameters(20e-6, 400e-6, 60e-15)
    assert tau == pytest.approx(3e-9)
    assert loop_gain == pytest.approx(20.0)


def test_fit_recovers_a_known_half_latch():
    frequency = np.logspace(7, math.log10(3e9), 26)
    admittance = model.half_latch_admittance(frequency, 30e-6, 650e-6, 120e-12, 62e-15)
    transconductance, pole, capacitance = model.fit_half_latch(frequency, admittance, 30e-6)
    assert transconductance == pytest.approx(650e-6, rel=0.02)
    assert pole == pytest.approx(120e-12, rel=0.02)
    assert capacitance == pytest.approx(62e-15, rel=0.02)


def test_fit_refuses_garbled_admittance():
    frequency = np.logspace(7, 9, 10)
    admittance = model.half_latch_admittance(frequency, 30e-6, 650e-6, 120e-12, 62e-15)
    admittance[3] = np.nan
    with pytest.raises(model.ModelError):
        model.fit_half_latch(frequency, admittance, 30e-6)
    with pytest.raises(model.ModelError):
        model.fit_half_latch(frequency[:3], admittance[:3], 30e-6)


# residual offset
def test_gate_ratio_worked_by_hand():
    assert model.gate_ratio(30e-15, 10e-15) == pytest.approx(0.75)
    assert model.gate_capacitance(30e-15, 0.75) == pytest.approx(40e-15)


def test_residual_offset_worked_by_hand():
    # stored 4.8 mV * 0.2 = 0.96 mV; switched sqrt(2) 1e-17 C / 50 fF / 0.8 = 0.35355 mV
    residual = model.residual_offset(4.8e-3, 0.8, 1e-17, 40e-15)
    assert residual == pytest.approx(math.hypot(0.96e-3, 0.353553e-3), rel=1e-5)


def test_residual_offset_catches_one_unit_of_cl_missing():
    # half of CL with the same C_GL moves the ratio from 0.8 to 2/3 and the residual with it
    full = model.residual_offset(4.8e-3, model.gate_ratio(40e-15, 10e-15), 1e-17, 40e-15)
    half = model.residual_offset(4.8e-3, model.gate_ratio(20e-15, 10e-15), 1e-17, 20e-15)
    assert half > 1.5 * full


@pytest.mark.parametrize("ratio", [0.0, 1.0, 1.2, -0.1])
def test_residual_offset_refuses_a_ratio_outside_zero_to_one(ratio):
    with pytest.raises(model.ModelError):
        model.residual_offset(4.8e-3, ratio, 1e-17, 40e-15)


def test_threshold_and_switch_charge_by_hand():
    assert model.threshold_sigma(3.4e-3, 4.0, 0.25) == pytest.approx(3.4e-3)
    assert model.switch_charge_sigma(2e-15, 10e-3) == pytest.approx(1e-17)


# noise
def test_sampled_noise_worked_by_hand():
    # CL 50 fF at ratio 0.5 is a 100 fF node: sqrt(2 kT/100 fF)/0.5 at 27 C
    expected = math.sqrt(2 * 1.380649e-23 * 300.15 / 100e-15) / 0.5
    assert model.sampled_noise(50e-15, 0.5, 27.0) == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(0.5758e-3, rel=1e-3)


def test_regeneration_noise_of_white_current_matches_closed_form():
    # white S_i gives S_i/(4 rate C_d^2)
    rate, capacitance, density = 5e9, 60e-15, 1e-24
    frequency = np.logspace(math.log10(rate / 2 / math.pi) - 5, math.log10(rate / 2 / math.pi) + 5, 4001)
    estimate = model.regeneration_noise(frequency, np.full_like(frequency, density), capacitance, rate)
    assert estimate == pytest.approx(math.sqrt(density / (4 * rate * (capacitance / 2) ** 2)), rel=0.01)


def test_regeneration_noise_catches_a_factor_of_two_in_capacitance():
    frequency = np.logspace(5, 11, 61)
    density = np.full_like(frequency, 1e-24)
    one = model.regeneration_noise(frequency, density, 60e-15, 5e9)
    assert model.regeneration_noise(frequency, density, 120e-15, 5e9) == pytest.approx(one / 2, rel=1e-9)


@pytest.mark.parametrize("frequency, density", [
    ([1e6], [1e-24]), ([1e6, 1e5], [1e-24, 1e-24]), ([1e6, 1e7], [1e-24, -1e-24]), ([1e6, 1e7], [1e-24, math.nan])])
def test_regeneration_noise_refuses_a_garbled_spectrum(frequency, density):
    with pytest.raises(model.ModelError):
        model.regeneration_noise(frequency, density, 60e-15, 5e9)


# testbench inputs
def test_bench_fails_without_signoff_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main() == 2
    assert "not set" in capsys.readouterr().err


def test_bench_refuses_a_truncated_table(tmp_path):
    table = tmp_path / "loop.txt"
    table.write_text("1e7 1 2\n2e7 1\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_columns(table, 3)
    with pytest.raises(model_bench.BenchError):
        model_bench.read_columns(tmp_path / "missing.txt", 3)


def test_bench_reads_a_whole_table(tmp_path):
    table = tmp_path / "noise.txt"
    table.write_text("".join(f"{10 ** power:e} {1e-11:e}\n" for power in range(5, 10)))
    assert model_bench.read_columns(table, 2).shape == (5, 2)


def test_compose_takes_the_core_from_the_cells(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include $ROOT/cells/glasense_core.spice\n.include $ROOT/cells/glasense_column.spice\n.end\n")
    text = model_bench.compose(deck, {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice"}, tmp_path, "a=1")
    lines = text.splitlines()
    assert lines[:4] == ["title", ".include h.spice", ".include n.spice", ".param a=1"]
    assert "glasense_core.spice" not in text
    assert f".include {tmp_path}/cells/glasense_column.spice" in lines


def test_bench_refuses_a_missing_sense_run(tmp_path):
    with pytest.raises(model_bench.measure.MeasureError):
        model_bench.time_reads(tmp_path / "sense.raw", 1.8)
