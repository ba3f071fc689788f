# ------------------------------------------------------------------------------
# cds.py
# Correlated double sampling figures of the channel bench
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from biaxel import measure, readings

COLUMNS = ("pulse", "frame", "current", "charge", "nint", "rise", "fall",
           "rise_label", "fall_label", "adc", "sho")
NAMES   = ("vdd_level", "vddd_level")

# ---------------------------------------------------------------- frames of the bench
FIRST_PULSE  = 12
FIRST_FRAME  = 12
LAST_FRAME   = 20
FIRST_START  = 124.45e-6
DARK         = 12
LIT          = (13, 14, 15)
PACKET       = 16
BRIGHT       = (17, 18)
RECOVERY     = 19
FLOOR        = 20
LONG_NINT    = 100

# ---------------------------------------------------------------- sequencer timing
CYCLE          = 100e-9
RESET_CYCLES   = 20
BASELINE_HELD  = 8
BASELINE_READ  = 9
SIGNAL_READ    = 1
NINT_FLOOR     = 15
TIME_TOLERANCE = 20e-9

# ---------------------------------------------------------------- judgement
# A signal conversion above VDD less this margin flags the pair as over
# range: 2.82 V at 3.0 V, 3.12 V at 3.3 V and 3.42 V at 3.6 V. Full scale
# (1.2 nA for 10 us at high gain) reads at most about 2.73 V, at ss_cold. A
# clipped signal reads about 45 mV below SHO, which clips at 2.94 V or more
# at 3.0 V and at VDD at 3.3 and 3.6 V.
OVER_RANGE_MARGIN = 0.18
LABEL_HIGH        = 0.7
LABEL_LOW         = 0.3


@dataclass
class Pairs:
    vdd: float
    frame: np.ndarray
    current: np.ndarray
    charge: np.ndarray
    nint: np.ndarray
    baseline: np.ndarray
    signal: np.ndarray

    def at(self, frame):
        return frame - FIRST_FRAME

    def difference(self, frame):
        return self.signal[self.at(frame)] - self.baseline[self.at(frame)]


def schedule(nint):
    """Rise and fall of the baseline and signal reads of each frame, in order."""
    edges = []
    start = FIRST_START
    for cycles in np.maximum(nint, NINT_FLOOR):
        released = start + RESET_CYCLES * CYCLE
        end = released + cycles * CYCLE
        edges.append((released + BASELINE_READ * CYCLE, released + (BASELINE_READ + 1) * CYCLE))
        edges.append((end + SIGNAL_READ * CYCLE, end + (SIGNAL_READ + 1) * CYCLE))
        start = end
    return np.array(edges)


def parse(text):
    """Baseline and signal reads of every CDS frame; a gap, a stray line, a
    failed measure, a misplaced pulse or a wrong ADC_BASELINE label fails."""
    values, table = readings.parse_table(text, COLUMNS, NAMES)
    column = dict(zip(COLUMNS, table.T))
    frames = LAST_FRAME - FIRST_FRAME + 1

    pulses = np.arange(FIRST_PULSE, FIRST_PULSE + 2 * frames)
    if column["pulse"].shape != pulses.shape or np.any(column["pulse"] != pulses):
        raise ValueError(f"expected ADC_SAMPLE pulses {pulses[0]} to {pulses[-1]}, "
                         f"found {list(column['pulse'])}")
    readings.frame_numbers(column["frame"][::2], FIRST_FRAME, frames)
    for name in ("frame", "current", "charge", "nint"):
        if np.any(column[name][::2] != column[name][1::2]):
            raise ValueError(f"the two reads of a frame differ in {name}")

    # Measures that failed keep the -1 that the deck set before them.
    for name in ("rise", "fall", "adc", "sho"):
        if np.any(column[name] <= 0):
            row = int(np.argmax(column[name] <= 0))
            raise ValueError(f"pulse {int(column['pulse'][row])} has no {name} reading")

    nint = column["nint"][::2]
    expected = schedule(nint)
    for index, edge in enumerate(("rise", "fall")):
        late = np.abs(column[edge] - expected[:, index]) > TIME_TOLERANCE
        if np.any(late):
            row = int(np.argmax(late))
            raise ValueError(f"pulse {int(column['pulse'][row])} has its {edge} at "
                             f"{column[edge][row]:.6g} s, expected {expected[row, index]:.6g} s")

    vddd = values["vddd_level"]
    for row in range(2 * frames):
        kind = "baseline" if row % 2 == 0 else "signal"
        for edge in ("rise", "fall"):
            label = column[f"{edge}_label"][row]
            if kind == "baseline":
                right = label > LABEL_HIGH * vddd
            else:
                right = abs(label) < LABEL_LOW * vddd
            if not right:
                raise ValueError(f"frame {int(column['frame'][row])}: ADC_BASELINE is "
                                 f"{label:.4g} V at the {edge} of the {kind} read")

    return Pairs(values["vdd_level"], column["frame"][::2], column["current"][::2],
                 column["charge"][::2], nint, column["adc"][::2], column["adc"][1::2])


def over_range(signal, vdd):
    """Pairs whose signal conversion lies above the top of the range."""
    return np.asarray(signal) > vdd - OVER_RANGE_MARGIN


def _check_frames(data):
    for frame in (DARK, PACKET, RECOVERY):
        if data.current[data.at(frame)] != 0:
            raise ValueError(f"frame {frame} must be dark")
    for frame in range(FIRST_FRAME, LAST_FRAME + 1):
        if (data.charge[data.at(frame)] > 0) != (frame == PACKET):
            raise ValueError(f"the charge packet must fall in frame {PACKET} alone")
        if (data.nint[data.at(frame)] == LONG_NINT) == (frame == FLOOR):
            raise ValueError(f"frame {FLOOR} alone must be shorter than NINT = {LONG_NINT}")
    lit = data.current[[data.at(frame) for frame in LIT]]
    if np.any(lit <= 0) or data.current[data.at(FLOOR)] <= 0:
        raise ValueError("a lit frame is dark")
    if np.any(data.current[[data.at(frame) for frame in BRIGHT]] <= np.max(lit)):
        raise ValueError("a bright frame is no brighter than the lit frames")


def figures(data):
    _check_frames(data)
    lit_currents = data.current[[data.at(frame) for frame in LIT]]
    lit = np.array([data.difference(frame) for frame in LIT])
    dark = data.difference(DARK)

    packet_shift = data.signal[data.at(PACKET)] - data.signal[data.at(DARK)]
    if packet_shift <= 0:
        raise ValueError("the charge packet does not raise the signal conversion")

    flagged = over_range(data.signal, data.vdd)
    bright = np.isin(data.frame, BRIGHT)
    misjudged = np.count_nonzero(bright & ~flagged) + np.count_nonzero(~bright & flagged)

    # The line through zero of the NINT = 100 frames, scaled to the floor
    # frame's window from the baseline hold to the end of integration.
    slope = np.dot(lit_currents, lit) / np.dot(lit_currents, lit_currents)
    window = (data.nint[data.at(FLOOR)] - BASELINE_HELD) / (LONG_NINT - BASELINE_HELD)
    expected_floor = slope * data.current[data.at(FLOOR)] * window
    if expected_floor <= 0:
        raise ValueError("the NINT = 100 line does not rise with current")

    return {
        "cds_function_pct": measure.prop_error_pct(lit_currents, lit, 0.0),
        "cds_dark_mv": 1e3 * abs(dark),
        "cds_rejection_pct": 100 * abs(data.difference(PACKET) - dark) / packet_shift,
        "cds_recovery_mv": 1e3 * abs(data.difference(RECOVERY) - dark),
        "cds_misjudged_pairs": misjudged,
        "cds_floor_pct": 100 * abs(data.difference(FLOOR) - expected_floor) / expected_floor,
        "cds_gain_uv_per_e": 1e6 * slope * measure.ELECTRON_CHARGE
                             / ((LONG_NINT - BASELINE_HELD) * CYCLE),
        "cds_packet_mv": 1e3 * packet_shift,
        "cds_over_range_v": data.vdd - OVER_RANGE_MARGIN,
        "cds_top_in_range_v": np.max(data.signal[~bright]),
        "cds_least_bright_v": np.min(data.signal[bright]),
    }
