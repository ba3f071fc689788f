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


def test_low_gain_island():
    # C1 of 190 fF and C2 of 500 fF join DET in low gain
    assert model.low_gain_island(170e-15, 290e-15, 980e-15) == pytest.approx(860e-15)
    with pytest.raises(ValueError):
        model.low_gain_island(170e-15, 980e-15, 290e-15)
    with pytest.raises(ValueError):
        model.low_gain_island(0.0, 290e-15, 980e-15)
    with pytest.raises(ValueError):
        model.low_gain_island(170e-15, float("nan"), 980e-15)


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

def test_settle_time_slewing_main_and_tail():
    # 0.5 V left after slewing, 5 ns down to 10 mV, 20 ns from there to 1 mV
    expected = (1.2 - 0.5) / 100e6 + 5e-9 * math.log(50) + 20e-9 * math.log(10)
    assert model.settle_time(1.2, 100e6, 5e-9, 20e-9, 10e-3) == pytest.approx(expected)
    assert model.settle_time(1.2, 100e6, 5e-9, 20e-9, 10e-3, delay=3e-9) == pytest.approx(expected + 3e-9)
    one_pole = (1.2 - 0.5) / 100e6 + 5e-9 * math.log(500)
    assert model.settle_time(1.2, 100e6, 5e-9, 5e-9, 10e-3) == pytest.approx(one_pole)
    assert model.settle_time(0.1, 100e6, 5e-9, 5e-9, 10e-3) == pytest.approx(5e-9 * math.log(100))
    with pytest.raises(ValueError):
        model.settle_time(1.2, 0, 5e-9, 5e-9, 10e-3)
    with pytest.raises(ValueError):
        model.settle_time(1.2, 100e6, 5e-9, 5e-9, 0)


def test_settle_error_keeps_its_sign():
    assert model.settle_error_pct(55e-9, 50e-9) == pytest.approx(10.0)
    assert model.settle_error_pct(45e-9, 50e-9) == pytest.approx(-10.0)
    with pytest.raises(ValueError):
        model.settle_error_pct(45e-9, 0)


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


# ---------------------------------------------------------------- read steps

DT = 0.05e-9


def read_edge(time, start, level, step, slew_rate, tau_main, tail=0.0, tau_tail=1e-9):
    """ADC input after a read edge: slewing, then the main pole, less a tail
    that overshoots by about tail volts."""
    linear = slew_rate * tau_main
    t = time - start
    t_lin = (abs(step) - linear) / slew_rate
    after = np.maximum(t - t_lin, 0.0)
    error = np.where(t < t_lin, abs(step) - slew_rate * t,
                     (linear + tail) * np.exp(-after / tau_main) - tail * np.exp(-after / tau_tail))
    error = np.where(t < 0, abs(step), error)
    return level + np.sign(step) * (abs(step) - error)


def read_steps(first, second):
    time = np.arange(0, 4.5e-6, DT)
    read = np.where(((time >= 3e-6) & (time < 3.5e-6)) | ((time >= 4e-6) & (time < 4.5e-6)), 1.2, 0.0)
    adc = np.where(time < 4e-6, read_edge(time, 3e-6, 0.6, 1.2, *first),
                   read_edge(time, 4e-6, 1.8, -1.2, *second))
    return time, adc, read


def one_pole_settle(step, slew_rate, tau):
    return (step - slew_rate * tau) / slew_rate + tau * math.log(slew_rate * tau / 1e-3)


def test_step_edges_one_pole_known_answer():
    edges = model_bench.step_edges(*read_steps((100e6, 5e-9), (50e6, 10e-9)))
    for edge, slew_rate, tau in zip(edges, (100e6, 50e6), (5e-9, 10e-9)):
        assert edge["step"] == pytest.approx(1.2, abs=1e-3)
        assert edge["slew_rate"] == pytest.approx(slew_rate, rel=0.02)
        assert edge["tau_main"] == pytest.approx(tau, rel=0.03)
        assert edge["tau_tail"] == pytest.approx(tau, rel=0.03)
        assert edge["knee"] == pytest.approx(model_bench.KNEE_V)
        assert edge["settle"] == pytest.approx(one_pole_settle(1.2, slew_rate, tau), abs=0.2e-9)
        assert edge["model_settle"] == pytest.approx(edge["settle"], rel=0.02)


def overshoot_peak(linear, tail, tau_main, tau_tail):
    """Largest error after the crossing of linear e^(-t/tau_main) less tail e^(-t/tau_tail)."""
    first = linear + tail
    peak = math.log(first * tau_tail / (tail * tau_main)) / (1 / tau_main - 1 / tau_tail)
    return tail * math.exp(-peak / tau_tail) - first * math.exp(-peak / tau_main)


def test_step_edges_overshoot_sets_knee_and_tail():
    edges = model_bench.step_edges(*read_steps((100e6, 2e-9, 0.1, 8e-9), (100e6, 2e-9)))
    overshoot = edges[0]
    assert overshoot["knee"] == pytest.approx(overshoot_peak(0.2, 0.1, 2e-9, 8e-9), rel=0.01)
    assert overshoot["tau_tail"] == pytest.approx(8e-9, rel=0.1)
    assert overshoot["tau_main"] < 3e-9
    assert overshoot["model_settle"] == pytest.approx(overshoot["settle"], rel=0.1)
    assert overshoot["settle"] > 1.5 * edges[1]["settle"]


def test_slowest_edge_in_either_order():
    fast, slow = (100e6, 5e-9), (50e6, 10e-9)
    for pair in ((fast, slow), (slow, fast)):
        edges = model_bench.step_edges(*read_steps(*pair))
        assert model_bench.slowest(edges)["settle"] == pytest.approx(one_pole_settle(1.2, 50e6, 10e-9), abs=0.2e-9)


def test_step_edges_refuse_missing_and_garbled():
    time, adc, read = read_steps((100e6, 5e-9), (50e6, 10e-9))
    with pytest.raises(model_bench.SimulationError):
        model_bench.step_edges(time, adc, np.where(time < 4e-6, read, 0.0))
    with pytest.raises(model_bench.SimulationError):
        model_bench.step_edges(time, np.where(time > 3.01e-6, np.nan, adc), read)
    with pytest.raises(model_bench.SimulationError):
        model_bench.step_edges(time[time < 4.2e-6], adc[time < 4.2e-6], read[time < 4.2e-6])
    with pytest.raises(model_bench.SimulationError):
        model_bench.step_edges(time, adc[:-1], read)


# ---------------------------------------------------------------- CDS mode

def test_cds_window_starts_eight_cycles_after_reset():
    assert model.cds_window(10e-6) == pytest.approx(9.2e-6)
    assert model.cds_window(1.5e-6) == pytest.approx(0.7e-6)
    with pytest.raises(ValueError):
        model.cds_window(0.8e-6)


def test_flicker_extension_below_the_listing():
    freq, density = model.flicker_extended([1e3, 1e6], [1e-6, 1e-7], 10.0)
    assert freq[0] == pytest.approx(10.0)
    # 1/f power: a hundred times lower in frequency is ten times the density
    assert density[0] == pytest.approx(1e-5)
    assert list(freq[-2:]) == [1e3, 1e6]
    same_freq, same_density = model.flicker_extended([1e3, 1e6], [1e-6, 1e-7], 2e3)
    assert list(same_freq) == [1e3, 1e6] and list(same_density) == [1e-6, 1e-7]


def test_cds_noise_terms_drop_reset_and_double_the_rest():
    state = {"cf": 10e-15, "c_island": 175e-15, "k_az": 1.0, "vn_reset_ota": 1e-3,
             "vn_az_inm": 1e-3, "vn_read_vout": 1e-4, "read_gain": 0.5,
             "freq": list(np.geomspace(1e3, 1e9, 121)), "hold_density": [1e-8] * 121}
    terms = model.cds_noise_terms(state, 10e-6, 1.602176634e-15)
    assert set(terms) == {"sample", "read", "dark_shot"}
    # white noise to 1 GHz sampled twice: sqrt(2 S B)
    sample_v = math.sqrt(2 * 1e-16 * (1e9 - 1e3))
    assert terms["sample"] == pytest.approx(sample_v * 10e-15 / model.ELECTRON_CHARGE, rel=5e-3)
    single_read = 2e-4 * 10e-15 / model.ELECTRON_CHARGE
    assert terms["read"] == pytest.approx(math.sqrt(2) * single_read)
    # 1.6 fA over the 9.2 us window is 0.092 electron on average
    assert terms["dark_shot"] == pytest.approx(math.sqrt(0.092))
