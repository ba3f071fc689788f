# ------------------------------------------------------------------------------
# test_quad.py
# Four-channel read-out parser and figures
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from biaxel import quad_post

CURRENTS = np.array([
    [0, 0, 0, 0],
    [0, 0, 0, 0],
    [0.3, 0.6, 0.9, 1.2],
    [0.6, 0.9, 1.2, 0.3],
    [0.9, 1.2, 0.3, 0.6],
    [1.2, 0.3, 0.6, 0.9],
    [1.2, 0, 1.2, 0],
]) * 1e-9

# 15.2 uV per electron over 10 us is 0.949 V per nA.
SLOPE = 15.2e-6 * 10e-6 / 1.602176634e-19
DARK  = np.array([0.60, 0.61, 0.62, 0.63])


def readout(adc=None, sho=None, labels=None, drop=None, extra="", tint="10e-6"):
    if adc is None:
        adc = DARK + SLOPE * CURRENTS
    if sho is None:
        sho = 0.1 + adc
    lines = [f"tint = {tint}"]
    for frame in range(7):
        for channel in range(4):
            if drop == (frame + 1, channel):
                continue
            label = channel if labels is None else labels[frame][channel]
            time = 14.25e-6 + 12e-6 * frame + 200e-9 * channel
            lines += [f"frame {frame + 1} channel {channel}",
                      f"label = {float(label):.9e}",
                      f"sample_time = {time:.9e}",
                      f"photocurrent = {CURRENTS[frame, channel]:.9e}",
                      f"adc = {adc[frame, channel]:.9e}",
                      f"sho = {sho[frame, channel]:.9e}"]
    return "\n".join(lines) + "\n" + extra


def test_ideal_channels():
    result = quad_post.figures(quad_post.parse(readout()))
    assert result["prop_error_pct"] == pytest.approx(0, abs=1e-6)
    assert result["inl_pct"] == pytest.approx(0, abs=1e-6)
    assert result["gain_uv_per_e"] == pytest.approx(15.2, rel=1e-6)
    assert result["crosstalk_mv"] == pytest.approx(0, abs=1e-6)


def test_worst_channel_either_order():
    for worst, other in ((0, 3), (3, 0)):
        adc = DARK + SLOPE * CURRENTS
        adc[3, worst] += 0.02
        adc[3, other] += 0.005
        result = quad_post.figures(quad_post.parse(readout(adc=adc)))
        assert result["prop_error_pct"] == pytest.approx(result[f"prop_error_pct_{worst}"])
        assert result[f"prop_error_pct_{worst}"] > 3 * result[f"prop_error_pct_{other}"]
        assert result["inl_pct"] == pytest.approx(result[f"inl_pct_{worst}"])


def test_inl_on_sho_not_adc():
    sho = 0.1 + DARK + SLOPE * CURRENTS
    sho[5, 2] += 0.012
    result = quad_post.figures(quad_post.parse(readout(sho=sho)))
    assert result["prop_error_pct"] == pytest.approx(0, abs=1e-6)
    # 12 mV on the 0.6 nA point, whose leverage in the fit is 0.3, leaves
    # 8.4 mV off the line, 0.7% of 1.2 V.
    assert result["inl_pct"] == pytest.approx(0.7, rel=1e-3)


def test_gain_furthest_from_centre_either_side():
    for low, high in ((1, 2), (2, 1)):
        adc = DARK + SLOPE * CURRENTS
        adc[:, low] = DARK[low] + 0.80 * SLOPE * CURRENTS[:, low]
        adc[:, high] = DARK[high] + 1.10 * SLOPE * CURRENTS[:, high]
        result = quad_post.figures(quad_post.parse(readout(adc=adc)))
        assert result["gain_uv_per_e"] == pytest.approx(0.80 * 15.2, rel=1e-6)


def test_crosstalk_sign_and_channel():
    adc = DARK + SLOPE * CURRENTS
    adc[6, 1] -= 0.0004
    adc[6, 3] += 0.0013
    result = quad_post.figures(quad_post.parse(readout(adc=adc)))
    assert result["crosstalk_mv_1"] == pytest.approx(-0.4, rel=1e-4)
    assert result["crosstalk_mv_3"] == pytest.approx(1.3, rel=1e-4)
    assert result["crosstalk_mv"] == pytest.approx(1.3, rel=1e-4)
    # A lit channel's shift is not crosstalk.
    assert "crosstalk_mv_0" not in result


def test_missing_read_fails():
    with pytest.raises(ValueError, match="missing"):
        quad_post.parse(readout(drop=(7, 3)))


def test_wrong_label_fails():
    labels = [[0, 1, 2, 3] for _ in range(7)]
    labels[4] = [0, 2, 1, 3]
    with pytest.raises(ValueError, match="labelled"):
        quad_post.parse(readout(labels=labels))


def test_garbled_line_fails():
    with pytest.raises(ValueError, match="unreadable"):
        quad_post.parse(readout(extra="frame 8 channel x\n"))
    with pytest.raises(ValueError, match="not a number"):
        quad_post.parse(readout().replace("adc = 6.000000000e-01", "adc = nan?", 1))


def test_missing_integration_time_fails():
    with pytest.raises(ValueError, match="integration time"):
        quad_post.parse(readout(tint="0"))


def test_failed_sample_instant_fails():
    text = readout().replace("sample_time = 1.425000000e-05", "sample_time = -1", 1)
    with pytest.raises(ValueError, match="sampling instant"):
        quad_post.parse(text)


def test_missing_value_of_a_read_fails():
    text = readout().replace("sho = ", "shoo = ", 1)
    with pytest.raises(ValueError, match="unreadable"):
        quad_post.parse(text)
    lines = readout().splitlines()
    del lines[5]
    with pytest.raises(ValueError, match="missing"):
        quad_post.parse("\n".join(lines))
