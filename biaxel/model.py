# ------------------------------------------------------------------------------
# model.py
# Error and noise model of the channel
# ------------------------------------------------------------------------------

import math

import numpy as np
from scipy.optimize import brentq

from biaxel.noise import cds_rms, ktc_electrons, shot_electrons, voltage_to_electrons

ELECTRON_CHARGE = 1.602176634e-19
SHUNT_OHM       = 1e15
SETTLE_ERROR_V  = 1e-3
CLOCK_PERIOD    = 100e-9
BASELINE_CYCLES = 8


# ---------------------------------------------------------------- integrator

def feedback_factor(cf, c_island, k_az):
    """Share of OUT that reaches INM: Cf over the island at DET, then C_az
    against the OTA input."""
    if cf <= 0 or c_island <= cf or not 0 < k_az <= 1:
        raise ValueError("feedback factor needs 0 < Cf < island and 0 < k_az <= 1")
    return k_az * cf / c_island


def low_gain_island(c_island_high, grounded_high, grounded_low):
    """Island plus Cf in low gain: the high-gain one plus what the gain switch
    adds at DET, which is C1 and the shunt C2.

    In low-gain integration OUT carries only Ch, so the island that .ac reads
    at DET holds C1 in series with OUT's load, and at 500 MHz C2 hides behind
    its switch. DET's capacitance with OUT at AC ground, read at 1 MHz in each
    gain, counts both in full."""
    values = (c_island_high, grounded_high, grounded_low)
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise ValueError("low-gain island needs positive, finite capacitances")
    if grounded_low <= grounded_high:
        raise ValueError("low-gain island needs DET's low-gain capacitance above its high-gain one")
    return c_island_high + (grounded_low - grounded_high)


def finite_gain_factor(a0, beta):
    """Closed-loop integrator gain against an ideal one, 1 / (1 + 1/(A0 beta))."""
    if a0 <= 0 or beta <= 0:
        raise ValueError("open-loop gain and feedback factor must be positive")
    return 1.0 / (1.0 + 1.0 / (a0 * beta))


def secant_gain(x, y, low, high):
    """Large-signal gain dy/dx between two levels of a monotonic sweep."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise ValueError("sweep needs two equal-length vectors")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("sweep holds a value that is not finite")
    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0):
        raise ValueError("sweep is not strictly monotonic")
    if not (x[0] <= min(low, high) and max(low, high) <= x[-1]) or low == high:
        raise ValueError("levels lie outside the sweep")
    return float((np.interp(high, x, y) - np.interp(low, x, y)) / (high - low))


def open_loop_gain(out, inm, low, high):
    """OTA gain between two OUT levels, from a sweep of OUT against INM."""
    slope = secant_gain(out, inm, low, high)
    if slope >= 0:
        raise ValueError("INM must fall as OUT rises")
    return -1.0 / slope


# ---------------------------------------------------------------- timing and charge

def effective_time(delta_out, delta_slope):
    """Integration time seen by the signal: the lit step at the sample instant
    over the lit ramp's slope, both less dark."""
    if delta_slope <= 0 or delta_out <= 0:
        raise ValueError("a lit ramp must rise above the dark one")
    return delta_out / delta_slope


def ramp_current(cf, slope):
    """Current that a ramp of OUT stands for, charge on Cf per second."""
    if cf <= 0:
        raise ValueError("Cf must be positive")
    return cf * slope


def dark_current(v_det, leakage, shunt=SHUNT_OHM):
    """Current leaving DET with no light: detector shunt and the node's own leakage."""
    return v_det / shunt + leakage


def conversion_gain_uv_per_e(cf, a0, beta, t_eff, t_int, a_sample, a_follower, a_buffer):
    """High-gain ADC-input volts per electron collected over the nominal
    integration time, in uV."""
    if cf <= 0 or t_eff <= 0 or t_int <= 0:
        raise ValueError("Cf and times must be positive")
    return (1e6 * ELECTRON_CHARGE / cf * finite_gain_factor(a0, beta)
            * (t_eff / t_int) * a_sample * a_follower * a_buffer)


def gain_error_pct(model_gain, transistor_gain):
    if transistor_gain == 0 or not (math.isfinite(model_gain) and math.isfinite(transistor_gain)):
        raise ValueError("gains must be finite and the transistors' nonzero")
    return 100.0 * (model_gain - transistor_gain) / transistor_gain


def out_for_charge(charge, cf, c_island, k_az, out, inm, out_start):
    """OUT after a charge leaves DET, with the OTA's large-signal curve.

    DET moves by the OTA input change over k_az, which falls as OUT rises, so
    charge = Cf (OUT - start) - C_island dINM / k_az.
    """
    out = np.asarray(out, dtype=float)
    inm = np.asarray(inm, dtype=float)
    if out.ndim != 1 or out.shape != inm.shape or np.any(np.diff(out) <= 0):
        raise ValueError("OTA curve must be equal-length vectors with OUT rising")
    inm_start = np.interp(out_start, out, inm)

    def residual(level):
        return cf * (level - out_start) - c_island * (np.interp(level, out, inm) - inm_start) / k_az - charge

    top = out.max()
    if residual(top) < 0:
        raise ValueError("the charge drives OUT past the end of the sweep")
    return brentq(residual, out_start, top, xtol=1e-9)


# ---------------------------------------------------------------- buffer settling

def settle_time(step, slew_rate, tau_main, tau_tail, knee, error=SETTLE_ERROR_V, delay=0.0):
    """Slewing until the error equals slew rate times the main time constant,
    then the main time constant down to the knee, then the tail's.

    The buffer's last millivolts follow a slower pole and zero pair than its
    main loop, and the knee is the error at which that tail takes over.
    """
    if min(step, slew_rate, tau_main, tau_tail, error, knee) <= 0:
        raise ValueError("step, slew rate, time constants, knee and error must be positive")
    linear_start = min(step, slew_rate * tau_main)
    slewing = (step - linear_start) / slew_rate
    tail_start = min(knee, linear_start)
    main = tau_main * math.log(linear_start / tail_start)
    tail = tau_tail * math.log(tail_start / error) if tail_start > error else 0.0
    return delay + slewing + main + tail


def settle_error_pct(model_settle, measured_settle):
    if model_settle <= 0 or measured_settle <= 0:
        raise ValueError("settling times must be positive")
    return 100.0 * (model_settle - measured_settle) / measured_settle


# ---------------------------------------------------------------- noise

def band_noise(freq, density, low):
    """rms of a noise density integrated from low to the end of the listing.

    Below the first listed frequency the power density is taken as flicker,
    falling as 1/f from its first value, because the bench's DC paths flatten
    the listing there.
    """
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or freq.size < 2:
        raise ValueError("spectrum needs two equal-length vectors")
    if np.any(np.diff(freq) <= 0) or np.any(density < 0) or freq[0] <= 0:
        raise ValueError("spectrum must rise in frequency from above zero and be non-negative")
    if not 0 < low < freq[-1]:
        raise ValueError("lower band edge lies outside the spectrum")
    below = 0.0
    if low < freq[0]:
        below = density[0] ** 2 * freq[0] * math.log(freq[0] / low)
        low = freq[0]
    grid = np.concatenate(([low], freq[freq > low]))
    power = np.interp(grid, freq, density ** 2)
    return math.sqrt(below + np.trapezoid(power, grid))


def noise_terms(state, temp_c, t_int, i_dark):
    """Electrons rms at the input, hard reset, for one gain.

    state holds cf, c_island, the OTA's reset noise at DET less the reset
    switch, the integration noise spectrum at HOLD, the auto-zero noise at INM
    and the read noise at VOUT with the read gain.
    """
    cf = state["cf"]
    low = 1.0 / (2 * math.pi * t_int)
    return {
        "reset_switch": ktc_electrons(state["c_island"], temp_c),
        "reset_ota": voltage_to_electrons(state["vn_reset_ota"], state["c_island"]),
        "sample": voltage_to_electrons(band_noise(state["freq"], state["hold_density"], low), cf),
        "autozero": voltage_to_electrons(state["vn_az_inm"], cf),
        "read": voltage_to_electrons(state["vn_read_vout"] / state["read_gain"], cf),
        "dark_shot": shot_electrons(i_dark, t_int),
    }


# ---------------------------------------------------------------- CDS mode

def cds_window(t_int):
    """Time from the baseline sample, eight cycles after reset falls, to the
    signal sample."""
    window = t_int - BASELINE_CYCLES * CLOCK_PERIOD
    if window <= 0:
        raise ValueError("the integration ends before the baseline is sampled")
    return window


def flicker_extended(freq, density, low):
    """The listing with its first density carried down to low as flicker."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or freq.size < 2 or freq[0] <= 0:
        raise ValueError("spectrum needs two equal-length vectors from above zero")
    if low >= freq[0]:
        return freq, density
    below = np.geomspace(low, freq[0], 20, endpoint=False)
    return (np.concatenate((below, freq)),
            np.concatenate((density[0] * np.sqrt(freq[0] / below), density)))


def cds_noise_terms(state, t_int, i_dark):
    """Electrons rms at the input in CDS mode, for one gain.

    The reset switch, the OTA noise frozen at release and the auto-zero sample
    stay on the island for the whole frame and cancel. HOLD is sampled twice,
    the window apart, and the read counts twice.
    """
    cf = state["cf"]
    window = cds_window(t_int)
    freq, density = flicker_extended(state["freq"], state["hold_density"], 0.01 / window)
    return {
        "sample": voltage_to_electrons(cds_rms(freq, density, window), cf),
        "read": math.sqrt(2.0) * voltage_to_electrons(state["vn_read_vout"] / state["read_gain"], cf),
        "dark_shot": shot_electrons(i_dark, window),
    }


def total_noise(terms):
    return math.sqrt(sum(value * value for value in terms.values()))


def dynamic_range_db(full_scale_e, noise_e):
    if full_scale_e <= 0 or noise_e <= 0:
        raise ValueError("full scale and noise must be positive")
    return 20.0 * math.log10(full_scale_e / noise_e)
