# ------------------------------------------------------------------------------
# readings.py
# Reader of the channel deck's frame readings
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass

import numpy as np

FRAME_LINE = re.compile(
    r"^frame (\d+) time = (\S+) current = (\S+) adc = (\S+) sho = (\S+)$")
TINT_LINE  = re.compile(r"^tint = (\S+)$")


@dataclass
class Readings:
    tint: float
    time: np.ndarray
    current: np.ndarray
    adc: np.ndarray
    sho: np.ndarray


def number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"not a number in line: {line!r}") from None
    if not np.isfinite(value):
        raise ValueError(f"value is not finite in line: {line!r}")
    return value


def parse_lines(text, pattern):
    """Integration time and the match of every other line; a stray line fails."""
    tint = None
    matches = []
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = TINT_LINE.match(line)
        if match:
            tint = number(match.group(1), line)
            continue
        match = pattern.match(line)
        if not match:
            raise ValueError(f"unreadable line: {line!r}")
        matches.append((match, line))
    if tint is None or tint <= 0:
        raise ValueError("integration time is missing")
    return tint, matches


def parse(text, frames, frame_period):
    """Frame readings in order; any gap, stray line or misplaced sample fails."""
    tint, matches = parse_lines(text, FRAME_LINE)
    rows = {}
    for match, line in matches:
        index = int(match.group(1))
        if index in rows:
            raise ValueError(f"frame {index} is read twice")
        rows[index] = [number(value, line) for value in match.groups()[1:]]
    if sorted(rows) != list(range(1, frames + 1)):
        raise ValueError(f"expected frames 1 to {frames}, found {sorted(rows)}")

    table = np.array([rows[index] for index in range(1, frames + 1)])
    time = table[:, 0]
    if np.any(time <= 0):
        raise ValueError("a sampling instant was not found")
    spacing = np.diff(time)
    if np.any(np.abs(spacing - frame_period) > 0.01 * frame_period):
        raise ValueError(f"samples are not one frame apart: {spacing}")
    return Readings(tint, time, table[:, 1], table[:, 2], table[:, 3])
