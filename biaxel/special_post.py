# ------------------------------------------------------------------------------
# special_post.py
# Figures of the special whole-channel testbenches
# ------------------------------------------------------------------------------

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from biaxel import measure, readings

CYCLE          = 100e-9
READ_CYCLE     = 2
TIME_TOLERANCE = 20e-9

# First cycle 0 and the length of every frame in clock cycles (20 + NINT).
SCHEDULES = {
    "overload":   (2.05e-6, [22, 120, 120, 120, 120]),
    "nint":       (2.05e-6, [22, 120, 120, 120, 70, 22, 22, 22, 22]),
    "powerup":    (3.05e-6, [22, 120, 120, 120, 120]),
    "long_frame": (2.05e-6, [22, 120, 120, 65555, 65555]),
}

EXTRAS = {
    "powerup": ["ramp_adc_max", "first_reset_adc_max"],
}


@dataclass
class Frames:
    tint: float
    time: np.ndarray
    current: np.ndarray
    adc: np.ndarray
    sho: np.ndarray
    extras: dict


def reading_times(start, cycles):
    """Instants at which ADC_SAMPLE falls for each frame, at cycle 2 of the next."""
    ends = start + CYCLE * np.cumsum(cycles)
    return ends + READ_CYCLE * CYCLE


# The long frame's deck writes each reading as a line as soon as it has it,
# so that a run cut short by its time-out keeps them. The others write one
# table at the end, with ten digits.
LINE_FORMAT = {"long_frame"}


def parse_line_format(text, cycles, extras):
    tint = None
    rows, values = {}, {}
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = readings.TINT_LINE.match(line)
        if match:
            tint = readings.number(match.group(1), line)
            continue
        match = readings.FRAME_LINE.match(line)
        if match:
            index = int(match.group(1))
            if index in rows:
                raise ValueError(f"frame {index} is read twice")
            rows[index] = [readings.number(value, line) for value in match.groups()[1:]]
            continue
        name, _, value = line.partition(" = ")
        if name not in extras or name in values:
            raise ValueError(f"unreadable line: {line!r}")
        values[name] = readings.number(value, line)

    if tint is None or tint <= 0:
        raise ValueError("integration time is missing")
    if sorted(rows) != list(range(1, len(cycles) + 1)):
        raise ValueError(f"expected frames 1 to {len(cycles)}, found {sorted(rows)}")
    if missing := [name for name in extras if name not in values]:
        raise ValueError(f"missing values: {missing}")
    return tint, np.array([rows[index] for index in range(1, len(cycles) + 1)]), values


def parse_table_format(text, cycles, extras):
    values, rows = readings.parse_table(text, readings.READING_COLUMNS, ["tint", *extras])
    readings.frame_numbers(rows[:, 0], 1, len(cycles))
    tint = values.pop("tint")
    if tint <= 0:
        raise ValueError("integration time must be positive")
    return tint, rows[:, 1:], values


def parse(text, start, cycles, extras=(), line_format=False):
    """Frame readings of a special bench, each checked against its schedule."""
    reader = parse_line_format if line_format else parse_table_format
    tint, table, values = reader(text, cycles, extras)

    expected = reading_times(start, cycles)
    late = np.abs(table[:, 0] - expected) > TIME_TOLERANCE
    if np.any(late):
        frame = int(np.argmax(late))
        raise ValueError(f"frame {frame + 1} was read at {table[frame, 0]:.5g} s, "
                         f"expected {expected[frame]:.5g} s")
    return Frames(tint, table[:, 0], table[:, 1], table[:, 2], table[:, 3], values)


def _expect_dark(data, frames):
    for frame in frames:
        if data.current[frame - 1] != 0:
            raise ValueError(f"frame {frame} must be dark")


def _expect_lit(data, frames):
    lit = data.current[[frame - 1 for frame in frames]]
    if np.any(lit <= 0) or np.unique(lit).size != 1:
        raise ValueError(f"frames {frames} must be lit at one current")
    return lit[0]


def _signal(data, frame, dark_frame):
    value = data.adc[frame - 1] - data.adc[dark_frame - 1]
    if value <= 0:
        raise ValueError(f"frame {frame} reads no higher than its dark frame {dark_frame}")
    return value


# ---------------------------------------------------------------- overload

def overload(data):
    _expect_dark(data, [2, 4, 5])
    _expect_lit(data, [3])
    dark = data.adc[1]
    after = data.adc[3:5] - dark
    return {
        "overload_recovery_mv": 1e3 * np.max(np.abs(after)),
        "recovery_first_mv": 1e3 * after[0],
        "recovery_second_mv": 1e3 * after[1],
        "dark_adc_v": dark,
        "overload_adc_v": data.adc[2],
        "overload_sho_v": data.sho[2],
    }


# ---------------------------------------------------------------- nint

def nint(data):
    _expect_dark(data, [2, 9])
    long_current = _expect_lit(data, [3, 4, 5])
    short_current = _expect_lit(data, [6, 7, 8])
    ratio = short_current / long_current

    before = _signal(data, 3, 2)
    changed = _signal(data, 4, 2)
    half = _signal(data, 5, 2)
    nint2 = data.adc[5] - data.adc[8]

    # The 50 cycles between NINT = 100 and 50 carry no taper, so their slope
    # gives the effective integration time of every frame.
    per_cycle = (before - half) / 50
    if per_cycle <= 0:
        raise ValueError("NINT = 50 reads no lower than NINT = 100")

    # NINT of 1 and 0 must read exactly as 2. The signal at NINT = 2 can be a
    # few mV, so it may come out at or below dark without failing the run, and
    # the difference is judged in volts rather than against the signal.
    clipped = data.adc[6:8] - data.adc[5]
    return {
        "nint_change_error_pct": 100 * abs(changed - before) / before,
        "nint_next_error_pct": 100 * abs(half - before / 2) / (before / 2),
        "nint_taper_ns": 1e9 * CYCLE * (100 - before / per_cycle),
        "nint2_tint_ns": 1e9 * CYCLE * nint2 / (per_cycle * ratio),
        "nint2_error_pct": 100 * (nint2 / (before * ratio * 2 / 100) - 1),
        "nint1_shift_mv": 1e3 * clipped[0],
        "nint0_shift_mv": 1e3 * clipped[1],
        "nint_clip_error_mv": 1e3 * np.max(np.abs(clipped)),
    }


# ---------------------------------------------------------------- powerup

def powerup(data):
    _expect_dark(data, [2, 4])
    current = _expect_lit(data, [3, 5])
    first = _signal(data, 3, 2)
    later = _signal(data, 5, 4)
    return {
        "powerup_signal_error_pct": 100 * abs(first - later) / later,
        "powerup_dark_shift_mv": 1e3 * abs(data.adc[1] - data.adc[3]),
        "powerup_gain_uv_per_e": measure.gain_uv_per_e(
            [current], [data.adc[2]], data.adc[1], data.tint, least=1),
        "powerup_dark_adc_v": data.adc[1],
        "first_reset_adc_max_v": data.extras["first_reset_adc_max"],
        "ramp_adc_max_v": data.extras["ramp_adc_max"],
    }


# ---------------------------------------------------------------- long frame

def long_frame(data):
    _expect_dark(data, [2, 4])
    short_current = _expect_lit(data, [3])
    long_current = _expect_lit(data, [5])
    drift = data.adc[3] - data.adc[1]
    short_signal = _signal(data, 3, 2)
    long_signal = _signal(data, 5, 4)

    # The frames at NINT = 100 give the conversion. The dark reference
    # integrates for 10 us of the long frame's 6553.5 us, so the drift covers
    # the difference. Positive leakage adds to the photocurrent.
    short_tint = 100 * CYCLE
    short_conversion = short_signal / (short_current * short_tint)
    long_conversion = long_signal / (long_current * data.tint)
    return {
        "long_dark_drift_mv": 1e3 * drift,
        "long_leakage_fa": 1e15 * drift / short_conversion / (data.tint - short_tint),
        "long_signal_v": long_signal,
        "long_gain_uv_per_e": measure.gain_uv_per_e(
            [long_current], [data.adc[4]], data.adc[3], data.tint, least=1),
        "long_gain_error_pct": 100 * (long_conversion / short_conversion - 1),
        "long_dark_adc_v": data.adc[3],
        "long_lit_adc_v": data.adc[4],
    }


BENCHES = {
    "overload": overload,
    "nint": nint,
    "powerup": powerup,
    "long_frame": long_frame,
}


def figures(bench, text):
    if bench not in BENCHES:
        raise ValueError(f"unknown bench {bench!r}, expected one of {sorted(BENCHES)}")
    start, cycles = SCHEDULES[bench]
    data = parse(text, start, cycles, EXTRAS.get(bench, ()), bench in LINE_FORMAT)
    return BENCHES[bench](data)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        raise SystemExit(f"usage: python3 -m biaxel.special_post {{{','.join(BENCHES)}}}")
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    values = figures(argv[0], (run_dir / "readings.txt").read_text())
    for name, value in values.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
