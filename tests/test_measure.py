# ------------------------------------------------------------------------------
# test_measure.py
# Known answers for the linearity and gain figures
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from biaxel import measure

CURRENTS = np.array([0.3e-9, 0.6e-9, 0.9e-9, 1.2e-9])
SLOPE    = 1e9
OFFSET   = 0.9

# Patterns orthogonal to a constant and a line over four equal steps, so the
# least-squares line through readings plus either one is the line itself.
QUADRATIC = np.array([1.0, -1.0, -1.0, 1.0])
CUBIC     = np.array([-1.0, 3.0, -3.0, 1.0])


def test_inl_known_bow():
    volts = SLOPE * CURRENTS + OFFSET + 6e-3 * QUADRATIC
    assert measure.inl_pct(CURRENTS, volts) == pytest.approx(0.5, rel=1e-6)


def test_inl_picks_largest_magnitude_in_either_order():
    deviation = 3e-3 * QUADRATIC + 1e-3 * CUBIC
    assert np.max(np.abs(deviation)) == pytest.approx(6e-3)
    volts = SLOPE * CURRENTS + OFFSET + deviation
    forward = measure.inl_pct(CURRENTS, volts)
    backward = measure.inl_pct(CURRENTS[::-1], volts[::-1])
    assert forward == pytest.approx(0.5, rel=1e-6)
    assert backward == pytest.approx(forward, rel=1e-12)


def test_inl_of_straight_line_is_zero():
    assert measure.inl_pct(CURRENTS, SLOPE * CURRENTS + OFFSET) == pytest.approx(0, abs=1e-9)


def test_prop_error_known_answer():
    dark = 1.1
    # Orthogonal to the currents, so the line through zero keeps SLOPE.
    deviation = np.array([2e-3, -1e-3, 0.0, 0.0])
    volts = dark + SLOPE * CURRENTS + deviation
    assert measure.prop_error_pct(CURRENTS, volts, dark) == pytest.approx(100 * 2e-3 / 1.2, rel=1e-6)


def test_prop_error_sees_an_offset_that_inl_forgives():
    dark = 1.1
    volts = dark + SLOPE * CURRENTS + 0.05
    assert measure.inl_pct(CURRENTS, volts) == pytest.approx(0, abs=1e-9)
    assert measure.prop_error_pct(CURRENTS, volts, dark) > 1.0


def test_prop_error_in_either_order():
    dark = 1.1
    volts = dark + SLOPE * CURRENTS + np.array([2e-3, -1e-3, 0.0, 0.0])
    assert measure.prop_error_pct(CURRENTS[::-1], volts[::-1], dark) == pytest.approx(
        measure.prop_error_pct(CURRENTS, volts, dark), rel=1e-12)


def test_gain_known_answer():
    # 16 uV per electron over 10 us is 1.6e-19 / 10e-6 * 16e-6 V/A.
    gain = 16e-6
    slope = gain * 10e-6 / measure.ELECTRON_CHARGE
    volts = 1.1 + slope * CURRENTS
    assert measure.gain_uv_per_e(CURRENTS, volts, 1.1, 10e-6) == pytest.approx(16.0, rel=1e-9)


def test_gain_keeps_its_sign():
    volts = 1.1 - 1e9 * CURRENTS
    assert measure.gain_uv_per_e(CURRENTS, volts, 1.1, 10e-6) < 0


def test_gain_follows_integration_time():
    volts = 1.1 + 1e9 * CURRENTS
    assert measure.gain_uv_per_e(CURRENTS, volts, 1.1, 5e-6) == pytest.approx(
        2 * measure.gain_uv_per_e(CURRENTS, volts, 1.1, 10e-6))


@pytest.mark.parametrize("currents, volts", [
    (CURRENTS[:3], np.ones(4)),
    (CURRENTS[:2], np.ones(2)),
    (CURRENTS, np.array([1.0, np.nan, 1.2, 1.3])),
    (np.array([0.3e-9, 0.3e-9, 0.9e-9, 1.2e-9]), np.ones(4)),
])
def test_bad_readings_fail(currents, volts):
    with pytest.raises(ValueError):
        measure.inl_pct(currents, volts)
    with pytest.raises(ValueError):
        measure.prop_error_pct(currents, volts, 1.0)


def test_point_error_known_answer():
    dark = 1.1
    volts = dark + SLOPE * CURRENTS
    # 12 mV above the line at 0.6 nA, of a 1.2 V reading at 1.2 nA.
    point = dark + SLOPE * 0.6e-9 + 12e-3
    assert measure.point_error_pct(CURRENTS, volts, dark, 0.6e-9, point) == pytest.approx(1.0, rel=1e-6)


def test_point_error_sees_a_reading_at_twenty_times_less_gain():
    dark = 1.1
    volts = dark + SLOPE * CURRENTS
    point = dark + SLOPE * 0.6e-9 / 20
    assert measure.point_error_pct(CURRENTS, volts, dark, 0.6e-9, point) == pytest.approx(47.5, rel=1e-6)


def test_point_error_in_either_order_and_sign():
    dark = 1.1
    volts = dark + SLOPE * CURRENTS
    above = measure.point_error_pct(CURRENTS, volts, dark, 0.6e-9, dark + 0.612)
    below = measure.point_error_pct(CURRENTS[::-1], volts[::-1], dark, 0.6e-9, dark + 0.588)
    assert above == pytest.approx(below, rel=1e-9)


@pytest.mark.parametrize("current, volt", [(np.nan, 1.7), (0.6e-9, np.nan)])
def test_point_error_bad_reading_fails(current, volt):
    with pytest.raises(ValueError):
        measure.point_error_pct(CURRENTS, 1.1 + SLOPE * CURRENTS, 1.1, current, volt)


def test_two_frame_gain_known_answer():
    # Low gain: 0.8 uV per electron from two lit frames.
    currents = np.array([1.2e-9, 6e-9])
    slope = 0.8e-6 * 10e-6 / measure.ELECTRON_CHARGE
    volts = 1.0 + slope * currents
    assert measure.gain_uv_per_e(currents, volts, 1.0, 10e-6, least=2) == pytest.approx(0.8, rel=1e-9)
    with pytest.raises(ValueError):
        measure.gain_uv_per_e(currents, volts, 1.0, 10e-6)
    with pytest.raises(ValueError):
        measure.gain_uv_per_e(currents[:1], volts[:1], 1.0, 10e-6, least=2)


def test_zero_integration_time_fails():
    with pytest.raises(ValueError):
        measure.gain_uv_per_e(CURRENTS, 1 + 1e9 * CURRENTS, 1.0, 0.0)
