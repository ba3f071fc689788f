# ------------------------------------------------------------------------------
# test_cds.py
# Known answers for the CDS figures of the channel bench
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from biaxel import cds

CASES = Path(__file__).parent / "cases"
GOOD  = (CASES / "cds_good.txt").read_text()


def figures(text):
    return cds.figures(cds.parse(text))


def edit(text, pulse, column, value):
    """Set one reading of one ADC_SAMPLE pulse, keeping the rest of the table."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0] == f"{pulse:.9e}":
            words[cds.COLUMNS.index(column)] = f"{value:.9e}"
            lines[index] = " ".join(words)
            return "\n".join(lines)
    raise KeyError(pulse)


def baseline_pulse(frame):
    return cds.FIRST_PULSE + 2 * (frame - cds.FIRST_FRAME)


def signal_pulse(frame):
    return baseline_pulse(frame) + 1


# ---------------------------------------------------------------- figures

def test_known_answer():
    # Differences of 0.2645, 0.524 and 1.05 V at 0.3, 0.6 and 1.2 nA: 2 mV off
    # a line of 0.875 V per nA, over 9.2 us from the baseline hold.
    values = figures(GOOD)
    assert values["cds_function_pct"] == pytest.approx(100 * 2e-3 / 1.05, rel=1e-6)
    assert values["cds_gain_uv_per_e"] == pytest.approx(15.238093, rel=1e-6)
    assert values["cds_dark_mv"] == pytest.approx(0.5, rel=1e-6)
    # The packet raises the signal by 30.6 mV and the difference by 0.6 mV.
    assert values["cds_packet_mv"] == pytest.approx(30.6, rel=1e-6)
    assert values["cds_rejection_pct"] == pytest.approx(100 * 0.6 / 30.6, rel=1e-6)
    # Dark reads -1.0 mV after the bright frames and +0.5 mV before.
    assert values["cds_recovery_mv"] == pytest.approx(1.5, rel=1e-6)
    assert values["cds_misjudged_pairs"] == 0
    # 1.01 times 7/92 of the 1.05 V line at NINT = 15.
    assert values["cds_floor_pct"] == pytest.approx(1.0, rel=1e-6)
    assert values["cds_over_range_v"] == pytest.approx(3.12)
    assert values["cds_top_in_range_v"] == pytest.approx(2.35)
    assert values["cds_least_bright_v"] == pytest.approx(3.25)


def test_function_worst_on_either_frame():
    # Deviations of 0, +2 and -1 mV, again orthogonal to the currents.
    text = edit(GOOD, signal_pulse(cds.LIT[0]), "adc", 1.5625)
    text = edit(text, signal_pulse(cds.LIT[1]), "adc", 1.827)
    text = edit(text, signal_pulse(cds.LIT[2]), "adc", 2.349)
    assert figures(text)["cds_function_pct"] == pytest.approx(100 * 2e-3 / 1.049, rel=1e-6)


def test_recovery_and_dark_in_either_direction():
    text = edit(GOOD, baseline_pulse(cds.RECOVERY), "adc", 1.299)
    values = figures(text)
    assert values["cds_recovery_mv"] == pytest.approx(0.5, rel=1e-6)
    text = edit(GOOD, signal_pulse(cds.DARK), "adc", 1.2995)
    values = figures(text)
    assert values["cds_dark_mv"] == pytest.approx(0.5, rel=1e-6)
    assert values["cds_recovery_mv"] == pytest.approx(0.5, rel=1e-6)


def test_floor_below_the_line():
    text = edit(GOOD, signal_pulse(cds.FLOOR), "adc", 1.3 + 0.99 * 1.05 * 7 / 92)
    assert figures(text)["cds_floor_pct"] == pytest.approx(1.0, rel=1e-6)


def test_baseline_and_signal_swapped_fails():
    text = GOOD
    for frame in range(cds.FIRST_FRAME, cds.LAST_FRAME + 1):
        data = cds.parse(GOOD)
        text = edit(text, baseline_pulse(frame), "adc", data.signal[data.at(frame)])
        text = edit(text, signal_pulse(frame), "adc", data.baseline[data.at(frame)])
    with pytest.raises(ValueError):
        figures(text)


def test_packet_that_does_not_raise_the_signal_fails():
    with pytest.raises(ValueError, match="packet"):
        figures(edit(GOOD, signal_pulse(cds.PACKET), "adc", 1.3))


# ---------------------------------------------------------------- over range

def test_over_range_threshold():
    assert list(cds.over_range([3.119, 3.121], 3.3)) == [False, True]
    assert list(cds.over_range([2.819, 2.821], 3.0)) == [False, True]
    assert list(cds.over_range([3.419, 3.421], 3.6)) == [False, True]


@pytest.mark.parametrize("frame", cds.BRIGHT)
def test_bright_frame_not_flagged_counts(frame):
    text = edit(GOOD, signal_pulse(frame), "adc", 3.1)
    assert figures(text)["cds_misjudged_pairs"] == 1


@pytest.mark.parametrize("frame", [cds.LIT[0], cds.RECOVERY, cds.FLOOR])
def test_frame_in_range_flagged_counts(frame):
    text = edit(GOOD, signal_pulse(frame), "adc", 3.16)
    assert figures(text)["cds_misjudged_pairs"] == 1


def test_misjudged_pairs_add_up():
    text = edit(GOOD, signal_pulse(cds.BRIGHT[0]), "adc", 3.1)
    text = edit(text, signal_pulse(cds.RECOVERY), "adc", 3.16)
    assert figures(text)["cds_misjudged_pairs"] == 2


# ---------------------------------------------------------------- labels and timing

@pytest.mark.parametrize("read", ["baseline", "signal"])
@pytest.mark.parametrize("edge", ["rise_label", "fall_label"])
@pytest.mark.parametrize("frame", [cds.DARK, cds.FLOOR])
def test_wrong_label_at_either_edge_fails(read, edge, frame):
    pulse = baseline_pulse(frame) if read == "baseline" else signal_pulse(frame)
    wrong = 0.0 if read == "baseline" else 1.2
    with pytest.raises(ValueError, match="ADC_BASELINE"):
        cds.parse(edit(GOOD, pulse, edge, wrong))


def test_label_halfway_fails():
    with pytest.raises(ValueError, match="ADC_BASELINE"):
        cds.parse(edit(GOOD, baseline_pulse(cds.LIT[2]), "rise_label", 0.6))


def test_rise_and_fall_swapped_fails():
    frame = cds.LIT[1]
    row = 2 * (frame - cds.FIRST_FRAME)
    edges = cds.schedule(np.full(9, 100))
    text = edit(GOOD, baseline_pulse(frame), "rise", edges[row, 1])
    text = edit(text, baseline_pulse(frame), "fall", edges[row, 0])
    with pytest.raises(ValueError, match=f"pulse {baseline_pulse(frame)}"):
        cds.parse(text)


def test_pulse_one_cycle_late_fails():
    data = cds.parse(GOOD)
    late = cds.schedule(data.nint)[-1] + cds.CYCLE
    text = edit(GOOD, signal_pulse(cds.FLOOR), "rise", late[0])
    text = edit(text, signal_pulse(cds.FLOOR), "fall", late[1])
    with pytest.raises(ValueError, match=f"pulse {signal_pulse(cds.FLOOR)}"):
        cds.parse(text)


def test_schedule_of_the_floor_frame():
    # Frame 20 starts at 220.45 us and integrates 15 cycles from 222.45 us.
    edges = cds.schedule(np.array([100] * 8 + [15]))
    assert edges[-2] == pytest.approx([223.35e-6, 223.45e-6])
    assert edges[-1] == pytest.approx([224.05e-6, 224.15e-6])


# ---------------------------------------------------------------- bad input

@pytest.mark.parametrize("name", [
    "cds_missing_pulse.txt",
    "cds_failed_measure.txt",
    "cds_garbled.txt",
    "cds_no_vdd.txt",
    "cds_wrong_label.txt",
])
def test_bad_case_fails(name):
    with pytest.raises(ValueError):
        cds.parse((CASES / name).read_text())


def test_empty_readings_fail():
    with pytest.raises(ValueError):
        cds.parse("")


def test_packet_in_the_wrong_frame_fails():
    text = edit(GOOD, baseline_pulse(cds.DARK), "charge", 3.2e-16)
    text = edit(text, signal_pulse(cds.DARK), "charge", 3.2e-16)
    with pytest.raises(ValueError, match="packet"):
        figures(text)


def test_lit_dark_frame_fails():
    text = edit(GOOD, baseline_pulse(cds.RECOVERY), "current", 1e-9)
    text = edit(text, signal_pulse(cds.RECOVERY), "current", 1e-9)
    with pytest.raises(ValueError, match=f"frame {cds.RECOVERY}"):
        figures(text)


def test_reads_of_one_frame_that_disagree_fail():
    with pytest.raises(ValueError, match="current"):
        cds.parse(edit(GOOD, signal_pulse(cds.LIT[0]), "current", 0.6e-9))
