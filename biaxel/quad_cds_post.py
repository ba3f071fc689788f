# ------------------------------------------------------------------------------
# quad_cds_post.py
# CDS and over-range figures from the variant's read-out
# ------------------------------------------------------------------------------

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from biaxel import measure
from biaxel.readings import number

CHANNELS        = 4
CYCLE           = 100e-9
TIME_TOLERANCE  = 10e-9
RANGE_TOP_V     = 2.8

# frames as the testbench runs them, with the cycle 0 of each
FRAME_START     = {1: 2.05e-6, 2: 5.05e-6, 3: 17.05e-6, 4: 29.05e-6, 5: 41.05e-6,
                   6: 45.15e-6, 7: 57.15e-6, 8: 69.15e-6, 9: 73.25e-6}
SIGNAL, BASELINE = 0, 1
GROUPS          = ((1, SIGNAL), (2, SIGNAL), (3, SIGNAL), (4, SIGNAL),
                   (5, BASELINE), (5, SIGNAL), (6, BASELINE), (6, SIGNAL),
                   (7, BASELINE), (7, SIGNAL), (8, BASELINE), (8, SIGNAL))
READS           = CHANNELS * len(GROUPS)

DARK            = 2
OVER_RANGE      = 3
AFTER           = 4
CDS_DARK        = 5
CDS_LIT         = (6, 7)
CDS_FLOOR       = 8

# CDS windows, cycles
NINT_LIT        = 100
NINT_FLOOR      = 21
BASELINE_CYCLES = 8

HEADER = re.compile(r"^read (\d+) frame (\d+) kind (\d+) channel (\d+)$")
VALUE  = re.compile(r"^(\w+) = (\S+)$")
FIELDS = ("sample_time", "current", "adc",
          "rise_channel", "fall_channel", "rise_baseline", "fall_baseline")


@dataclass
class Frame:
    current: np.ndarray    # by channel, as are the rest
    signal: np.ndarray
    baseline: np.ndarray   # nan in normal mode


def expected_time(frame, kind, channel):
    """Fall of the ADC_SAMPLE pulse of one read."""
    if kind == BASELINE:
        return FRAME_START[frame] + (20 + 10 + 2 * channel) * CYCLE
    return FRAME_START[frame + 1] + (2 + 2 * channel) * CYCLE


def _records(text):
    counts, records, record = {}, [], None
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = HEADER.match(line)
        if match:
            record = {"key": tuple(int(group) for group in match.groups()), "line": line}
            records.append(record)
            continue
        match = VALUE.match(line)
        if not match:
            raise ValueError(f"unreadable line: {line!r}")
        name, value = match.group(1), number(match.group(2), line)
        if name in ("reads", "pulses"):
            if name in counts:
                raise ValueError(f"{name} is given twice")
            counts[name] = value
            record = None
        elif name in FIELDS and record is not None:
            if name in record:
                raise ValueError(f"{name} is given twice in {record['line']!r}")
            record[name] = value
        else:
            raise ValueError(f"unexpected line: {line!r}")
    return counts, records


def parse(text):
    """Frames of the read-out; a gap, a stray line, a wrong label at either
    edge of a pulse, a misplaced read or an extra pulse fails."""
    counts, records = _records(text)
    for name in ("reads", "pulses"):
        if counts.get(name) != READS:
            raise ValueError(f"{name} is {counts.get(name)}, expected {READS}")
    if len(records) != READS:
        raise ValueError(f"{len(records)} reads found, expected {READS}")

    frames = {}
    for index, record in enumerate(records):
        frame, kind = GROUPS[index // CHANNELS]
        channel = index % CHANNELS
        if record["key"] != (index + 1, frame, kind, channel):
            raise ValueError(f"read {index + 1} is not frame {frame} kind {kind} "
                             f"channel {channel}: {record['line']!r}")
        missing = [name for name in FIELDS if name not in record]
        if missing:
            raise ValueError(f"read {index + 1} lacks {missing}")
        for edge in ("rise", "fall"):
            if record[f"{edge}_channel"] != channel:
                raise ValueError(f"read {index + 1} of channel {channel} is labelled "
                                 f"{record[f'{edge}_channel']:g} at its {edge}")
            if record[f"{edge}_baseline"] != kind:
                raise ValueError(f"read {index + 1} has ADC_BASELINE "
                                 f"{record[f'{edge}_baseline']:g} at its {edge}, expected {kind}")
        expected = expected_time(frame, kind, channel)
        if abs(record["sample_time"] - expected) > TIME_TOLERANCE:
            raise ValueError(f"read {index + 1} sampled at {record['sample_time']:.9g} s, "
                             f"expected {expected:.9g} s")

        entry = frames.setdefault(frame, Frame(np.full(CHANNELS, np.nan),
                                               np.full(CHANNELS, np.nan),
                                               np.full(CHANNELS, np.nan)))
        if np.isnan(entry.current[channel]):
            entry.current[channel] = record["current"]
        elif entry.current[channel] != record["current"]:
            raise ValueError(f"frame {frame} channel {channel} has two currents")
        if kind == SIGNAL:
            entry.signal[channel] = record["adc"]
        else:
            entry.baseline[channel] = record["adc"]
    return frames


def figures(frames):
    """Each channel's figures and the worst channel's for the rows."""
    result = {}

    # over range in normal mode
    for frame in (DARK, AFTER):
        if np.any(frames[frame].current != 0):
            raise ValueError(f"frame {frame} must be dark")
    lit = frames[OVER_RANGE].current > 0
    if not (lit.any() and (~lit).any()):
        raise ValueError("the over-range frame needs lit and dark channels")
    clipped = frames[OVER_RANGE].signal[lit]
    if np.any(clipped < RANGE_TOP_V):
        raise ValueError(f"the over-range channel reads {clipped} V, within the range")
    result["over_range_v"] = float(np.min(clipped))
    residue = []
    for frame, dark in ((OVER_RANGE, ~lit), (AFTER, np.ones(CHANNELS, bool))):
        shift = 1e3 * (frames[frame].signal - frames[DARK].signal)
        for channel in np.flatnonzero(dark):
            result[f"over_range_mv_{frame}_{channel}"] = shift[channel]
            residue.append(abs(shift[channel]))
    result["over_range_mv"] = max(residue)

    # CDS differences
    difference = {frame: frames[frame].signal - frames[frame].baseline
                  for frame in (CDS_DARK, *CDS_LIT, CDS_FLOOR)}
    if np.any(frames[CDS_DARK].current != 0):
        raise ValueError(f"frame {CDS_DARK} must be dark")
    for frame in (*CDS_LIT, CDS_FLOOR):
        if np.any(frames[frame].current <= 0):
            raise ValueError(f"frame {frame} has a dark channel")

    window = (NINT_LIT - BASELINE_CYCLES) * CYCLE
    floor_scale = (NINT_FLOOR - BASELINE_CYCLES) / (NINT_LIT - BASELINE_CYCLES)
    prop, floor, gain = [], [], []
    for channel in range(CHANNELS):
        result[f"dark_mv_{channel}"] = 1e3 * difference[CDS_DARK][channel]
        currents = np.array([frames[frame].current[channel] for frame in (CDS_DARK, *CDS_LIT)])
        signal = np.array([difference[frame][channel] for frame in (CDS_DARK, *CDS_LIT)])
        prop.append(measure.prop_error_pct(currents, signal, 0.0))
        gain.append(measure.gain_uv_per_e(currents, signal, 0.0, window))
        slope = np.dot(currents, signal) / np.dot(currents, currents)
        predicted = slope * frames[CDS_FLOOR].current[channel] * floor_scale
        floor.append(100.0 * (difference[CDS_FLOOR][channel] - predicted) / predicted)
        result[f"prop_error_pct_{channel}"] = prop[-1]
        result[f"gain_uv_per_e_{channel}"] = gain[-1]
        result[f"floor_error_pct_{channel}"] = floor[-1]

    result["dark_mv"] = 1e3 * float(np.max(np.abs(difference[CDS_DARK])))
    result["prop_error_pct"] = max(prop)
    result["floor_error_pct"] = float(np.max(np.abs(floor)))
    return result


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    frames = parse((run_dir / "readings.txt").read_text())
    for name, value in figures(frames).items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
