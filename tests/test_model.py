# ------------------------------------------------------------------------------
# test_model.py
# Known answers of the channel model
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from biaxel import model, model_bench

Q = model.ELECTRON_CHARGE


# ---------------------------------------------------------------- integrator

def test_feedback_factor():
    assert model.feedback_factor(10e-15, 200e-15, 0.9) == pytest.approx(0.045)
    with pytest.raises(ValueError):
        model.feedback_factor(200e-15, 10e-15, 0.9)
    with pytest.raises(ValueError):
        model.feedback_factor(10e-15, 200e-15, 1.5)


def test_finite_gain_factor():
    assert model.finite_gain_factor(1000, 0.05) == pytest.approx(50 / 51)
    assert model.finite_gain_factor(2000, 0.05) == pytest.approx(100 / 101)
    with pytest.raises(ValueError):
        model.finite_gain_factor(-1000, 0.05)


def test_secant_gain_either_order_and_unsorted():
    x = np.linspace(0, 1, 11)[::-1]
    y = 2 * x + 1
    assert model.secant_gain(x, y, 0.2, 0.8) == pytest.approx(2.0)
    assert model.secant_gain(x, y, 0.8, 0.2) == pytest.approx(2.0)


@pytest.mark.parametrize("x, y, low, high", [
    ([0, 1], [0, 1, 2], 0.2, 0.8),
    ([0, float("nan")], [0, 1], 0.2, 0.8),
    ([0, 1], [0, 1], -0.5, 0.8),
    ([0, 0, 1], [0, 1, 2], 0.2, 0.8),
    ([0, 1], [0, 1], 0.5, 0.5),
])
def test_secant_gain_refuses_bad_sweeps(x, y, low, high):
    with pytest.raises(ValueError):
        model.secant_gain(x, y, low, high)


def test_open_loop_gain_and_sign():
    out = np.linspace(0.5, 2.3, 181)
    inm = 0.5 - (out - 0.5) / 5000
    assert model.open_loop_gain(out, inm, 0.55, 1.65) == pytest.approx(5000)
    with pytest.raises(ValueError):
        model.open_loop_gain(out, 0.5 + (out - 0.5) / 5000, 0.55, 1.65)


# ---------------------------------------------------------------- timing and charge

def test_effective_time():
    assert model.effective_time(1.1, 1.1e5) == pytest.approx(10e-6)
    with pytest.raises(ValueError):
        model.effective_time(1.1, -1.1e5)
    with pytest.raises(ValueError):
        model.effective_time(-1.1, 1.1e5)


def test_ramp_current_keeps_its_sign():
    assert model.ramp_current(10e-15, 2.5) == pytest.approx(25e-15)
    assert model.ramp_current(10e-15, -0.5) == pytest.approx(-5e-15)
    with pytest.raises(ValueError):
        model.ramp_current(0, 2.5)


def test_dark_current_adds_shunt_and_leakage():
    assert model.dark_current(0.5, 2e-15) == pytest.approx(2.5e-15)
    assert model.dark_current(0.5, 2e-15, shunt=1e14) == pytest.approx(7e-15)


def test_conversion_gain():
    ideal = model.conversion_gain_uv_per_e(10e-15, 1e12, 0.05, 10e-6, 10e-6, 1, 1, 1)
    assert ideal == pytest.approx(1e6 * Q / 10e-15)
    assert ideal == pytest.approx(16.02, abs=0.01)
    real = model.conversion_gain_uv_per_e(20e-15, 1000, 0.05, 9.8e-6, 10e-6, 1, 0.99, 0.995)
    assert real == pytest.approx(ideal / 2 * 50 / 51 * 0.98 * 0.99 * 0.995)


def test_gain_error_sign():
    assert model.gain_error_pct(103, 100) == pytest.approx(3.0)
    assert model.gain_error_pct(97, 100) == pytest.approx(-3.0)
    with pytest.raises(ValueError):
        model.gain_error_pct(100, 0)


def test_out_for_charge_ideal_and_finite_gain():
    out = np.linspace(0.5, 2.3, 181)
    flat = np.full_like(out, 0.5)
    charge = 10e-15 * 1.0
    assert model.out_for_charge(charge, 10e-15, 165e-15, 0.97, out, flat, 0.55) == pytest.approx(1.55)
    gain = 1000
    inm = 0.5 - (out - 0.5) / gain
    step = model.out_for_charge(charge, 10e-15, 165e-15, 0.97, out, inm, 0.55) - 0.55
    assert step == pytest.approx(charge / (10e-15 + 165e-15 / (gain * 0.97)), rel=1e-6)
    with pytest.raises(ValueError):
        model.out_for_charge(100 * charge, 10e-15, 165e-15, 0.97, out, inm, 0.55)


# ---------------------------------------------------------------- settling

def test_settle_time_slewing_then_linear():
    expected = (1.2 - 0.5) / 100e6 + 5e-9 * math.log(500)
    assert model.settle_time(1.2, 100e6, 5e-9) == pytest.approx(expected)
    assert model.settle_time(1.2, 100e6, 5e-9, delay=3e-9) == pytest.approx(expected + 3e-9)
    assert model.settle_time(0.1, 100e6, 5e-9) == pytest.approx(5e-9 * math.log(100))
    with pytest.raises(ValueError):
        model.settle_time(1.2, 0, 5e-9)


# ---------------------------------------------------------------- noise

def test_ktc_electrons():
    assert model.ktc_electrons(10e-15, 26.85) == pytest.approx(40.18, abs=0.05)
    assert model.ktc_electrons(40e-15, 26.85) == pytest.approx(2 * 40.18, abs=0.1)
    with pytest.raises(ValueError):
        model.ktc_electrons(0, 27)


def test_band_noise_flat_and_flicker_extension():
    freq = np.linspace(1e3, 1e6, 1000)
    density = np.full_like(freq, 1e-6)
    assert model.band_noise(freq, density, 1e3) == pytest.approx(math.sqrt(1e-12 * 999e3))
    below = 1e-12 * 1e3 * math.log(10)
    assert model.band_noise(freq, density, 100) == pytest.approx(math.sqrt(below + 1e-12 * 999e3))
    with pytest.raises(ValueError):
        model.band_noise(freq[::-1], density, 1e3)
    with pytest.raises(ValueError):
        model.band_noise(freq, density, 2e6)


def test_noise_terms_and_total():
    state = {"cf": 10e-15, "c_island": 160e-15, "vn_reset_ota": 0.0, "freq": [1e3, 1e9],
             "hold_density": [0.0, 0.0], "vn_az_inm": 160e-6, "vn_read_vout": 0.0, "read_gain": 1.0}
    terms = model.noise_terms(state, 26.85, 10e-6, 1.602176634e-12)
    assert terms["reset_switch"] == pytest.approx(4 * 40.18, abs=0.2)
    assert terms["autozero"] == pytest.approx(160e-6 * 10e-15 / Q)
    assert terms["dark_shot"] == pytest.approx(10.0)
    assert model.total_noise({"a": 3.0, "b": 4.0}) == pytest.approx(5.0)


def test_dynamic_range():
    assert model.dynamic_range_db(1e5, 100) == pytest.approx(60.0)
    with pytest.raises(ValueError):
        model.dynamic_range_db(1e5, 0)


# ---------------------------------------------------------------- bench readers

def test_read_values_needs_done_and_numbers():
    assert model_bench.read_values("cf = 1e-14\ndone = 1\n", "deck")["cf"] == 1e-14
    with pytest.raises(model_bench.SimulationError):
        model_bench.read_values("cf = 1e-14\n", "deck")
    with pytest.raises(model_bench.SimulationError):
        model_bench.read_values("cf = abc\ndone = 1\n", "deck")
    with pytest.raises(model_bench.SimulationError):
        model_bench.read_values("cf is 1\ndone = 1\n", "deck")


def test_check_log_finds_errors():
    model_bench.check_log("Note: all is well\nNo. of Data Rows : 1\n", "deck")
    with pytest.raises(model_bench.SimulationError):
        model_bench.check_log("Error: no such vector onoise_spectrum\n", "deck")
    with pytest.raises(model_bench.SimulationError):
        model_bench.check_log("doAnalyses: Timestep too small\n", "deck")


def edge_line(start, step, t10, t50, coarse, fine, settle):
    return (f"edge start = {start} step = {step} t10 = {t10} t50 = {t50} "
            f"t_coarse = {coarse} t_fine = {fine} settle = {settle}")


def test_buffer_edges_known_answer_and_worst():
    tau = 5e-9
    # 1.2 V at 100 V/us from 3 us: 10% at 1.2 ns, 50% at 6 ns
    fast = edge_line(3e-6, 1.2, 3e-6 + 1.2e-9, 3e-6 + 6e-9, 3e-6 + 20e-9,
                     3e-6 + 20e-9 + tau * math.log(5), 35e-9)
    slow = edge_line(4e-6, 1.2, 4e-6 + 2.4e-9, 4e-6 + 12e-9, 4e-6 + 30e-9,
                     4e-6 + 30e-9 + 2 * tau * math.log(5), 60e-9)
    edges = model_bench.buffer_edges(fast + "\n" + slow + "\n")
    assert edges[0]["slew_rate"] == pytest.approx(100e6)
    assert edges[0]["tau"] == pytest.approx(tau)
    assert edges[0]["delay"] == pytest.approx(0, abs=1e-15)
    assert edges[1]["slew_rate"] == pytest.approx(50e6)
    assert edges[1]["tau"] == pytest.approx(2 * tau)
    reversed_edges = model_bench.buffer_edges(slow + "\n" + fast + "\n")
    assert max(edge["settle"] for edge in reversed_edges) == pytest.approx(60e-9)


def test_buffer_edges_refuse_missing_and_garbled():
    good = edge_line(3e-6, 1.2, 3.0012e-6, 3.006e-6, 3.02e-6, 3.028e-6, 35e-9)
    with pytest.raises(model_bench.SimulationError):
        model_bench.buffer_edges(good + "\n")
    with pytest.raises(model_bench.SimulationError):
        model_bench.buffer_edges(good + "\nedge start = 4e-6 step = 1.2 t10 =  t50 =\n")
    swapped = edge_line(3e-6, 1.2, 3.006e-6, 3.0012e-6, 3.02e-6, 3.028e-6, 35e-9)
    with pytest.raises(model_bench.SimulationError):
        model_bench.buffer_edges(good + "\n" + swapped + "\n")
