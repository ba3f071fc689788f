# ------------------------------------------------------------------------------
# quad_post.py
# Four-channel figures from the deck's read-out
# ------------------------------------------------------------------------------

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from biaxel import measure, readings
from biaxel.readings import number

CHANNELS      = 4
FRAMES        = 7
FRAME_PERIOD  = 12e-6
READ_SPACING  = 200e-9
DARK          = 1
LIT           = slice(2, 6)
CROSSTALK     = 6
GAIN_CENTRE   = 15.2

# Each read is a header line and one line a value, because ngspice's print
# keeps nine digits where echo keeps six.
READ_HEADER = re.compile(r"^frame (\d+) channel (\d+)$")
READ_VALUE  = re.compile(r"^(\w+) = (\S+)$")
READ_FIELDS = ("label", "sample_time", "photocurrent", "adc", "sho")


@dataclass
class QuadReadings:
    tint: float
    time: np.ndarray       # frame by channel, as are the rest
    current: np.ndarray
    adc: np.ndarray
    sho: np.ndarray


def parse(text):
    """Reads of every frame and channel; a gap, a stray line, a wrong label or
    a misplaced sample fails."""
    tint = None
    rows, key = {}, None
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = readings.TINT_LINE.match(line)
        if match:
            tint = number(match.group(1), line)
            continue
        match = READ_HEADER.match(line)
        if match:
            key = (int(match.group(1)), int(match.group(2)))
            if key in rows:
                raise ValueError(f"frame {key[0]} channel {key[1]} is read twice")
            rows[key] = {}
            continue
        match = READ_VALUE.match(line)
        if not match or key is None or match.group(1) not in READ_FIELDS:
            raise ValueError(f"unreadable line: {line!r}")
        if match.group(1) in rows[key]:
            raise ValueError(f"{match.group(1)} is given twice for frame {key[0]} channel {key[1]}")
        rows[key][match.group(1)] = number(match.group(2), line)
    if tint is None or tint <= 0:
        raise ValueError("integration time is missing")

    expected = [(frame, channel) for frame in range(1, FRAMES + 1) for channel in range(CHANNELS)]
    if sorted(rows) != expected:
        missing = sorted(set(expected) - set(rows))
        stray = sorted(set(rows) - set(expected))
        raise ValueError(f"reads missing {missing}, not expected {stray}")
    for (frame, channel), fields in rows.items():
        if absent := [name for name in READ_FIELDS if name not in fields]:
            raise ValueError(f"frame {frame} channel {channel} is missing {absent}")
        if fields["label"] != channel:
            raise ValueError(f"channel {channel} of frame {frame} is labelled {fields['label']:g}")
    rows = {key: [fields[name] for name in READ_FIELDS[1:]] for key, fields in rows.items()}

    table = np.array([rows[key] for key in expected]).reshape(FRAMES, CHANNELS, 4)
    time = table[:, :, 0]
    if np.any(time <= 0):
        raise ValueError("a sampling instant was not found")
    within = np.diff(time, axis=1)
    if np.any(np.abs(within - READ_SPACING) > 0.05 * READ_SPACING):
        raise ValueError(f"reads of a frame are not two cycles apart: {within}")
    between = np.diff(time[:, 0])
    if np.any(np.abs(between - FRAME_PERIOD) > 0.01 * FRAME_PERIOD):
        raise ValueError(f"frames are not one frame period apart: {between}")
    return QuadReadings(tint, time, table[:, :, 1], table[:, :, 2], table[:, :, 3])


def figures(data):
    """Each channel's figures, the worst channel's for the rows, and crosstalk."""
    if np.any(data.current[DARK] != 0):
        raise ValueError("the all-dark frame is lit")
    lit = data.current[LIT]
    if np.any(lit <= 0):
        raise ValueError("a rotating frame has a dark channel")
    lit_crosstalk = data.current[CROSSTALK] > 0
    if not (lit_crosstalk.any() and (~lit_crosstalk).any()):
        raise ValueError("the crosstalk frame needs lit and dark channels")

    result = {}
    prop, gain, inl = [], [], []
    for channel in range(CHANNELS):
        currents = lit[:, channel]
        dark = data.adc[DARK, channel]
        adc = data.adc[LIT, channel]
        prop.append(measure.prop_error_pct(currents, adc, dark))
        gain.append(measure.gain_uv_per_e(currents, adc, dark, data.tint))
        inl.append(measure.inl_pct(currents, data.sho[LIT, channel]))
        result[f"prop_error_pct_{channel}"] = prop[-1]
        result[f"gain_uv_per_e_{channel}"] = gain[-1]
        result[f"inl_pct_{channel}"] = inl[-1]
        result[f"dark_adc_v_{channel}"] = dark

    shift = 1e3 * (data.adc[CROSSTALK] - data.adc[DARK])
    for channel in np.flatnonzero(~lit_crosstalk):
        result[f"crosstalk_mv_{channel}"] = shift[channel]

    result["prop_error_pct"] = max(prop)
    result["gain_uv_per_e"] = gain[int(np.argmax(np.abs(np.array(gain) - GAIN_CENTRE)))]
    result["inl_pct"] = max(inl)
    result["crosstalk_mv"] = float(np.max(np.abs(shift[~lit_crosstalk])))
    return result


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = parse((run_dir / "readings.txt").read_text())
    for name, value in figures(data).items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
