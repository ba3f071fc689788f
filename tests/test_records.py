# ------------------------------------------------------------------------------
# test_records.py
# Known answers of the model records
# ------------------------------------------------------------------------------

import json
import math

import numpy as np
import pytest

from biaxel import model, records

Q = model.ELECTRON_CHARGE


def ideal_state(cf):
    return {"cf": cf, "c_island": 160e-15 + cf, "k_az": 1.0,
            "vn_reset_ota": 0.0, "vn_az_inm": 0.0, "vn_read_vout": 0.0, "read_gain": 1.0,
            "freq": [1e3, 1e9], "hold_density": [0.0, 0.0]}


def parameters(buffer_curve=None):
    """A channel with an ideal OTA, a follower of gain 1 and 0.7 V shift, and a
    buffer of gain 1 unless a curve is given."""
    out = np.linspace(0.4, 2.4, 401)
    hold = np.linspace(0.3, 2.5, 441)
    sho = hold + 0.7
    vout = sho if buffer_curve is None else buffer_curve(sho)
    return {"t_int": 10e-6, "t_eff": 10e-6, "a0": 1e12, "a_sample": 1.0, "a_follower": 1.0,
            "a_buffer": 1.0, "temp_c": 26.85, "i_dark": 0.0, "out_dark": 0.5, "hold_dark": 0.5,
            "ota_out": out.tolist(), "ota_inm": [0.5] * out.size, "hold_sweep": hold.tolist(),
            "sho_sweep": sho.tolist(), "vout_sweep": vout.tolist(),
            "states": {"high": ideal_state(10e-15), "low": ideal_state(200e-15)},
            "model_gain_uv_per_e": 1e6 * Q / 10e-15}


def test_transfer_of_an_ideal_channel():
    sho, adc = records.transfer(parameters(), [0.0, 1e-9])
    assert sho == pytest.approx([1.2, 2.2], abs=1e-6)
    assert adc == pytest.approx([1.2, 2.2], abs=1e-6)


def test_linearity_catches_a_bent_buffer():
    _, _, _, inl_sho, inl_adc = records.linearity(parameters())
    assert inl_sho == pytest.approx(0, abs=1e-4)
    assert inl_adc == pytest.approx(0, abs=1e-4)
    bent = parameters(lambda sho: sho + 0.01 * (sho - 1.2) ** 2)
    _, _, _, _, inl_bent = records.linearity(bent)
    # a parabola a x^2 over 1.2 V leaves a L^2 / 6 from its least-squares line at the ends
    assert inl_bent == pytest.approx(100 * 0.01 * 1.2 ** 2 / 6 / 1.2, rel=0.02)


def test_range_point_known_answer_and_gains():
    params = parameters()
    high = records.range_point(params, "high", 10e-6)
    full_scale = 1.2 / (Q / 10e-15)
    noise = model.ktc_electrons(170e-15, 26.85)
    assert high["full_scale_e"] == pytest.approx(full_scale, rel=1e-6)
    assert high["noise_e"] == pytest.approx(noise, rel=1e-6)
    assert high["range_db"] == pytest.approx(20 * math.log10(full_scale / noise), rel=1e-6)
    low = records.range_point(params, "low", 10e-6)
    assert low["full_scale_e"] == pytest.approx(20 * full_scale, rel=1e-3)
    assert low["noise_e"] > high["noise_e"]


def test_dark_share_grows_with_time_and_keeps_its_sign():
    params = parameters()
    params["i_dark"] = 1e-15
    short = records.range_point(params, "high", 10e-6)["dark_share_pct"]
    long = records.range_point(params, "high", 1e-3)["dark_share_pct"]
    assert long == pytest.approx(100 * short, rel=1e-3)
    assert short > 0
    params["i_dark"] = -2e-15
    assert records.range_point(params, "high", 10e-6)["dark_share_pct"] < 0


def test_load_needs_every_corner(tmp_path):
    for corner in records.CORNERS[:-1]:
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "model_parameters.json").write_text(json.dumps(parameters()))
    with pytest.raises(FileNotFoundError):
        records.load(tmp_path)
    (tmp_path / records.CORNERS[-1]).mkdir()
    (tmp_path / records.CORNERS[-1] / "model_parameters.json").write_text("{garbled")
    with pytest.raises(json.JSONDecodeError):
        records.load(tmp_path)


def test_cds_range_point_counts_the_baseline_share():
    params = parameters()
    params["states"]["high"]["hold_density"] = [1e-7, 1e-7]
    point = records.cds_range_point(params, "high", 10e-6)
    full_scale = 1.2 / (Q / 10e-15)
    assert point["full_scale_e"] == pytest.approx(full_scale * 0.92, rel=1e-6)
    assert point["span_share_pct"] == pytest.approx(92.0)
    floor = records.cds_range_point(params, "high", 1.5e-6)
    assert floor["span_share_pct"] == pytest.approx(100 * 0.7 / 1.5)
    # no kT/C term: an ideal channel with white HOLD noise has only the
    # sample term, sqrt(2 S B) on Cf, where normal mode adds kT/C of the island
    sample_e = math.sqrt(2 * 1e-14 * 1e9) * 10e-15 / Q
    assert point["noise_e"] == pytest.approx(sample_e, rel=1e-2)
    assert records.range_point(params, "high", 10e-6)["noise_e"] > model.ktc_electrons(170e-15, 26.85)
