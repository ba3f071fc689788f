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

# The channel deck writes its readings as a table with wrdata, because echo
# prints only six digits.
READING_COLUMNS = ("frame", "time", "current", "adc", "sho")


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


def parse_table(text, columns, names):
    """Named values and the rows under one header line naming the columns.
    A stray, repeated or missing line fails."""
    values = {}
    header = False
    rows = []
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            if words[0] not in names or words[0] in values:
                raise ValueError(f"unreadable line: {line!r}")
            values[words[0]] = number(words[2], line)
            continue
        if tuple(words) == tuple(columns):
            if header:
                raise ValueError("the table header appears twice")
            header = True
            continue
        if not header or len(words) != len(columns):
            raise ValueError(f"unreadable line: {line!r}")
        rows.append([number(word, line) for word in words])
    if missing := [name for name in names if name not in values]:
        raise ValueError(f"missing values: {missing}")
    if not rows:
        raise ValueError("the table has no rows")
    return values, np.array(rows)


def frame_numbers(column, first, count):
    """Checks that a table's frame column runs from first in steps of one."""
    expected = np.arange(first, first + count)
    if column.shape != expected.shape or np.any(column != expected):
        raise ValueError(f"expected frames {first} to {first + count - 1}, found {list(column)}")


def parse(text, frames, frame_period):
    """Frame readings in order; any gap, stray line or misplaced sample fails."""
    values, table = parse_table(text, READING_COLUMNS, ["tint"])
    tint = values["tint"]
    if tint <= 0:
        raise ValueError("integration time must be positive")
    frame_numbers(table[:, 0], 1, frames)

    time = table[:, 1]
    if np.any(time <= 0):
        raise ValueError("a sampling instant was not found")
    spacing = np.diff(time)
    if np.any(np.abs(spacing - frame_period) > 0.01 * frame_period):
        raise ValueError(f"samples are not one frame apart: {spacing}")
    return Readings(tint, time, table[:, 2], table[:, 3], table[:, 4])
