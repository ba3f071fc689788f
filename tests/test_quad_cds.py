# ------------------------------------------------------------------------------
# test_quad_cds.py
# CDS and over-range read-out parser and figures
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from biaxel import quad_cds_post as post

CASES = Path(__file__).parent / "cases"

# 15.2 uV per electron over the 92-cycle CDS window, in volts per ampere
SLOPE     = 15.2e-6 * 9.2e-6 / 1.602176634e-19
BASELINE  = np.array([0.60, 0.61, 0.62, 0.63])
DARK      = np.array([1.10, 1.11, 1.12, 1.13])
CLIP      = 3.30
FLOOR     = 13 / 92
CURRENTS  = {
    6: np.array([0.3, 0.6, 0.9, 1.2]) * 1e-9,
    7: np.array([0.9, 1.2, 0.3, 0.6]) * 1e-9,
    8: np.array([1.2, 1.2, 1.2, 1.2]) * 1e-9,
}


def ideal():
    """Signals and baselines of every frame, by frame, with the currents."""
    frames = {}
    for frame in range(1, 9):
        current = CURRENTS.get(frame, np.zeros(4)).copy()
        signal = DARK.copy()
        baseline = np.full(4, np.nan)
        if frame == post.OVER_RANGE:
            current[1] = 10e-9
            signal[1] = CLIP
        if frame >= post.CDS_DARK:
            baseline = BASELINE.copy()
            scale = FLOOR if frame == post.CDS_FLOOR else 1.0
            signal = BASELINE + SLOPE * current * scale
        frames[frame] = [current, signal, baseline]
    return frames


def readout(frames=None, labels=None, flags=None, times=None, drop=None, pulses=48, extra=""):
    """The deck's read-out; labels, flags and times override single reads,
    keyed by read number, with a (rise, fall) pair for labels and flags."""
    frames = ideal() if frames is None else frames
    labels, flags, times = labels or {}, flags or {}, times or {}
    lines = ["reads = 48"]
    for index, (frame, kind) in enumerate(g for g in post.GROUPS for _ in range(4)):
        read, channel = index + 1, index % 4
        if read == drop:
            continue
        current, signal, baseline = frames[frame]
        adc = baseline[channel] if kind == post.BASELINE else signal[channel]
        rise, fall = labels.get(read, (channel, channel))
        flag_rise, flag_fall = flags.get(read, (kind, kind))
        time = times.get(read, post.expected_time(frame, kind, channel) + 0.8e-9)
        lines += [f"read {read} frame {frame} kind {kind} channel {channel}",
                  f"sample_time = {time:.9e}",
                  f"current = {current[channel]:.9e}",
                  f"adc = {adc:.9e}",
                  f"rise_channel = {rise:.9e}",
                  f"fall_channel = {fall:.9e}",
                  f"rise_baseline = {flag_rise:.9e}",
                  f"fall_baseline = {flag_fall:.9e}"]
    lines.append(f"pulses = {pulses:.9e}")
    return "\n".join(lines) + "\n" + extra


def figures(text):
    return post.figures(post.parse(text))


# ---------------------------------------------------------------- known answers

def test_ideal_variant():
    result = figures(readout())
    assert result["prop_error_pct"] == pytest.approx(0, abs=1e-6)
    assert result["dark_mv"] == pytest.approx(0, abs=1e-6)
    assert result["floor_error_pct"] == pytest.approx(0, abs=1e-6)
    assert result["over_range_mv"] == pytest.approx(0, abs=1e-6)
    assert result["over_range_v"] == pytest.approx(CLIP)
    for channel in range(4):
        assert result[f"gain_uv_per_e_{channel}"] == pytest.approx(15.2, rel=1e-6)


def test_good_case():
    # Channel 0 reads 5% high at 0.9 nA, which tilts its line by 4.5% and
    # leaves 0.27 of 5% at 0.3 nA, 1.43% of its 0.9 nA difference. Its floor
    # frame follows the tilted line. Channel 3's dark difference is -1.5 mV,
    # channel 2's floor 2% high and channel 1's 0.5% low. The dark channels
    # read -0.4 and 1.3 mV off beside the over-range channel, and channel 1
    # -2.1 mV off in the frame after it.
    result = figures((CASES / "quad_cds_good.txt").read_text())
    assert result["prop_error_pct_0"] == pytest.approx(100 * 0.3 * 0.05 / 1.05, rel=1e-6)
    assert result["prop_error_pct"] == pytest.approx(100 * 0.3 * 0.05 / 1.05, rel=1e-6)
    assert result["floor_error_pct_0"] == pytest.approx(0, abs=1e-6)
    assert result["dark_mv_3"] == pytest.approx(-1.5, rel=1e-6)
    assert result["dark_mv"] == pytest.approx(1.5, rel=1e-6)
    assert result["floor_error_pct_2"] == pytest.approx(2.0, rel=1e-6)
    assert result["floor_error_pct_1"] == pytest.approx(-0.5, rel=1e-6)
    assert result["floor_error_pct"] == pytest.approx(2.0, rel=1e-6)
    assert result["over_range_mv_3_0"] == pytest.approx(-0.4, rel=1e-6)
    assert result["over_range_mv_3_2"] == pytest.approx(1.3, rel=1e-6)
    assert result["over_range_mv_4_1"] == pytest.approx(-2.1, rel=1e-6)
    assert result["over_range_mv"] == pytest.approx(2.1, rel=1e-6)
    assert "over_range_mv_3_1" not in result
    for channel in (1, 2):
        assert result[f"gain_uv_per_e_{channel}"] == pytest.approx(15.2, rel=1e-6)


def test_window_is_signal_less_baseline():
    # A baseline 5 mV low adds 5 mV to the difference, not takes it off.
    frames = ideal()
    frames[post.CDS_DARK][2][1] -= 0.005
    result = figures(readout(frames))
    assert result["dark_mv_1"] == pytest.approx(5.0, rel=1e-6)


def test_floor_window_scale():
    # A floor frame that integrated the whole NINT = 21 window, 21 of 92,
    # is 61.5% high against the 13-cycle window.
    frames = ideal()
    frames[post.CDS_FLOOR][1] = BASELINE + SLOPE * CURRENTS[8] * 21 / 92
    result = figures(readout(frames))
    assert result["floor_error_pct"] == pytest.approx(100 * (21 / 13 - 1), rel=1e-6)


# ---------------------------------------------------------------- worst channel

@pytest.mark.parametrize("worst, other", [(1, 3), (3, 1)])
def test_worst_prop_error_either_order(worst, other):
    frames = ideal()
    frames[7][1][worst] += 0.02
    frames[7][1][other] += 0.005
    result = figures(readout(frames))
    assert result["prop_error_pct"] == pytest.approx(result[f"prop_error_pct_{worst}"])
    assert result[f"prop_error_pct_{worst}"] > 1.5 * result[f"prop_error_pct_{other}"]


@pytest.mark.parametrize("worst, other", [(0, 2), (2, 0)])
def test_worst_dark_either_order_and_sign(worst, other):
    frames = ideal()
    frames[post.CDS_DARK][1][worst] -= 0.0017
    frames[post.CDS_DARK][1][other] += 0.0009
    result = figures(readout(frames))
    assert result["dark_mv"] == pytest.approx(1.7, rel=1e-6)
    assert result[f"dark_mv_{worst}"] == pytest.approx(-1.7, rel=1e-6)


@pytest.mark.parametrize("worst, other", [(0, 3), (3, 0)])
def test_worst_floor_either_order_and_sign(worst, other):
    frames = ideal()
    frames[post.CDS_FLOOR][1][worst] = BASELINE[worst] + 0.97 * SLOPE * 1.2e-9 * FLOOR
    frames[post.CDS_FLOOR][1][other] = BASELINE[other] + 1.01 * SLOPE * 1.2e-9 * FLOOR
    result = figures(readout(frames))
    assert result["floor_error_pct"] == pytest.approx(3.0, rel=1e-6)
    assert result[f"floor_error_pct_{worst}"] == pytest.approx(-3.0, rel=1e-6)


@pytest.mark.parametrize("frame, channel, other", [(3, 2, (4, 0)), (4, 0, (3, 2))])
def test_worst_over_range_either_frame(frame, channel, other):
    frames = ideal()
    frames[frame][1][channel] -= 0.0024
    frames[other[0]][1][other[1]] += 0.0011
    result = figures(readout(frames))
    assert result["over_range_mv"] == pytest.approx(2.4, rel=1e-6)
    assert result[f"over_range_mv_{frame}_{channel}"] == pytest.approx(-2.4, rel=1e-6)


# ---------------------------------------------------------------- faults in the read-out

def test_wrong_channel_label_fails():
    with pytest.raises(ValueError, match="labelled 2 at its fall"):
        post.parse((CASES / "quad_cds_wrong_label.txt").read_text())


@pytest.mark.parametrize("labels", [{22: (2, 1)}, {22: (1, 2)}, {30: (0, 0)}])
def test_label_at_either_edge_fails(labels):
    with pytest.raises(ValueError, match="labelled"):
        post.parse(readout(labels=labels))


@pytest.mark.parametrize("read, flags", [(17, (0, 1)), (17, (1, 0)), (21, (1, 0)), (48, (0, 1))])
def test_baseline_flag_at_either_edge_fails(read, flags):
    with pytest.raises(ValueError, match="ADC_BASELINE"):
        post.parse(readout(flags={read: flags}))


def test_missing_read_fails():
    with pytest.raises(ValueError, match="reads found"):
        post.parse((CASES / "quad_cds_missing.txt").read_text())


def test_extra_pulse_fails():
    with pytest.raises(ValueError, match="pulses is 49"):
        post.parse(readout(pulses=49))


def test_garbled_read_out_fails():
    with pytest.raises(ValueError, match="not a number"):
        post.parse((CASES / "quad_cds_garbled.txt").read_text())
    with pytest.raises(ValueError, match="unreadable"):
        post.parse(readout(extra="read 49 frame\n"))
    with pytest.raises(ValueError, match="unexpected"):
        post.parse(readout(extra="sho = 1.0\n"))


def test_misplaced_read_fails():
    # A floor frame not raised to NINT = 21 would be read earlier.
    early = post.expected_time(8, post.SIGNAL, 0) - 1e-6
    with pytest.raises(ValueError, match="sampled at"):
        post.parse(readout(times={45: early}))


def test_unclipped_over_range_channel_fails():
    frames = ideal()
    frames[post.OVER_RANGE][1][1] = 2.5
    with pytest.raises(ValueError, match="within the range"):
        figures(readout(frames))


def test_lit_dark_frame_fails():
    frames = ideal()
    frames[post.AFTER][0][2] = 0.3e-9
    with pytest.raises(ValueError, match="must be dark"):
        figures(readout(frames))


# ---------------------------------------------------------------- cases

def good_frames():
    frames = ideal()
    frames[7][1][0] = BASELINE[0] + 1.05 * SLOPE * 0.9e-9
    frames[8][1][0] = BASELINE[0] + 1.045 * SLOPE * 1.2e-9 * FLOOR
    frames[post.CDS_DARK][1][3] -= 0.0015
    frames[8][1][2] = BASELINE[2] + 1.02 * SLOPE * 1.2e-9 * FLOOR
    frames[8][1][1] = BASELINE[1] + 0.995 * SLOPE * 1.2e-9 * FLOOR
    frames[3][1][0] -= 0.0004
    frames[3][1][2] += 0.0013
    frames[4][1][1] -= 0.0021
    return frames


def test_cases_match_their_source():
    good = readout(good_frames())
    assert (CASES / "quad_cds_good.txt").read_text() == good
    assert (CASES / "quad_cds_wrong_label.txt").read_text() == readout(good_frames(), labels={26: (1, 2)})
    assert (CASES / "quad_cds_missing.txt").read_text() == readout(good_frames(), drop=33)
    assert (CASES / "quad_cds_garbled.txt").read_text() == good.replace(
        "adc = 1.100000000e+00", "adc = 1.1.0e+00", 1)
