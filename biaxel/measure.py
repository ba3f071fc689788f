# ------------------------------------------------------------------------------
# measure.py
# Linearity and gain figures of channel readings
# ------------------------------------------------------------------------------

import numpy as np

ELECTRON_CHARGE = 1.602176634e-19
SPAN_V          = 1.2


def _as_arrays(currents, volts, least=3):
    currents = np.asarray(currents, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if currents.ndim != 1 or currents.shape != volts.shape:
        raise ValueError("currents and readings must be equal-length vectors")
    if currents.size < least:
        raise ValueError(f"at least {least} lit frames are needed")
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(volts))):
        raise ValueError("readings contain a value that is not finite")
    if np.unique(currents).size != currents.size:
        raise ValueError("each lit frame needs its own current")
    return currents, volts


def inl_pct(currents, volts, span=SPAN_V):
    """Largest deviation from the least-squares line, in % of span."""
    currents, volts = _as_arrays(currents, volts)
    slope, offset = np.polyfit(currents, volts, 1)
    deviation = volts - (slope * currents + offset)
    return 100.0 * np.max(np.abs(deviation)) / span


def _line_through_zero(currents, signal):
    return np.dot(currents, signal) / np.dot(currents, currents)


def prop_error_pct(currents, volts, dark):
    """Largest deviation of readings less dark from a line through zero,
    in % of the reading at the largest current."""
    currents, volts = _as_arrays(currents, volts)
    if not np.isfinite(dark):
        raise ValueError("dark reading is not finite")
    signal = volts - dark
    slope = _line_through_zero(currents, signal)
    full_scale = signal[np.argmax(currents)]
    if full_scale == 0:
        raise ValueError("reading at the largest current equals the dark reading")
    deviation = signal - slope * currents
    return 100.0 * np.max(np.abs(deviation)) / abs(full_scale)


def point_error_pct(currents, volts, dark, current, volt):
    """Deviation of one reading less dark from the line through zero of the
    others, in % of the reading at the largest of the others."""
    currents, volts = _as_arrays(currents, volts)
    if not (np.isfinite(dark) and np.isfinite(current) and np.isfinite(volt)):
        raise ValueError("a reading is not finite")
    signal = volts - dark
    full_scale = signal[np.argmax(currents)]
    if full_scale == 0:
        raise ValueError("reading at the largest current equals the dark reading")
    deviation = (volt - dark) - _line_through_zero(currents, signal) * current
    return 100.0 * abs(deviation) / abs(full_scale)


def gain_uv_per_e(currents, volts, dark, tint, least=3):
    """Conversion gain from the line through zero, in uV per electron."""
    currents, volts = _as_arrays(currents, volts, least)
    if not (np.isfinite(tint) and tint > 0):
        raise ValueError("integration time must be positive")
    slope = _line_through_zero(currents, volts - dark)
    return 1e6 * slope * ELECTRON_CHARGE / tint
