# ------------------------------------------------------------------------------
# test_special.py
# Known answers for the special testbench figures
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from biaxel import special_post

CASES = Path(__file__).parent / "cases"


def figures(bench, name):
    return special_post.figures(bench, (CASES / name).read_text())


def swap_lines(text, first, second):
    """Exchange the readings of two frames, keeping each frame's number and time."""
    lines = text.splitlines()
    rows = {}
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) == 5 and words[0] != "frame":
            rows[int(float(words[0]))] = index
    words = {frame: lines[rows[frame]].split() for frame in (first, second)}
    lines[rows[first]] = " ".join(words[first][:2] + words[second][2:])
    lines[rows[second]] = " ".join(words[second][:2] + words[first][2:])
    return "\n".join(lines)


# ---------------------------------------------------------------- schedule

def test_reading_times_follow_frame_lengths():
    times = special_post.reading_times(2.05e-6, [22, 120, 70])
    assert times == pytest.approx([4.45e-6, 16.45e-6, 23.45e-6])


def test_frame_read_early_fails():
    # NINT = 1 not taken as 2 shortens frame 7 by one cycle.
    with pytest.raises(ValueError, match="frame 7"):
        figures("nint", "special_nint_one_not_clipped.txt")


@pytest.mark.parametrize("name", [
    "special_overload_missing_frame.txt",
    "special_overload_failed_measure.txt",
    "special_overload_garbled.txt",
    "special_overload_lit_recovery.txt",
])
def test_overload_bad_case_fails(name):
    with pytest.raises(ValueError):
        figures("overload", name)


def test_empty_readings_fail():
    with pytest.raises(ValueError):
        special_post.figures("overload", "")


def test_unknown_bench_fails():
    with pytest.raises(ValueError):
        special_post.figures("nokit", (CASES / "special_overload_good.txt").read_text())


# ---------------------------------------------------------------- overload

def test_overload_known_answer():
    # Dark 1.2900 V before, 1.2915 V and 1.2870 V after the overload.
    values = figures("overload", "special_overload_good.txt")
    assert values["overload_recovery_mv"] == pytest.approx(3.0)
    assert values["recovery_first_mv"] == pytest.approx(1.5)
    assert values["recovery_second_mv"] == pytest.approx(-3.0)
    assert values["overload_adc_v"] == pytest.approx(3.2)


def test_overload_worst_in_either_order():
    text = swap_lines((CASES / "special_overload_good.txt").read_text(), 4, 5)
    values = special_post.figures("overload", text)
    assert values["overload_recovery_mv"] == pytest.approx(3.0)
    assert values["recovery_first_mv"] == pytest.approx(-3.0)


# ---------------------------------------------------------------- nint

def test_nint_known_answer():
    # 6 mV a cycle at 0.6 nA and 60 mV at 6 nA, less a taper of 1.2 cycles;
    # NINT = 2 integrates 0.8 cycles.
    values = figures("nint", "special_nint_good.txt")
    assert values["nint_change_error_pct"] == pytest.approx(0.10121, rel=1e-3)
    assert values["nint_next_error_pct"] == pytest.approx(1.2146, rel=1e-3)
    assert values["nint_taper_ns"] == pytest.approx(120.0, rel=1e-6)
    assert values["nint2_tint_ns"] == pytest.approx(80.0, rel=1e-6)
    assert values["nint2_error_pct"] == pytest.approx(-59.514, rel=1e-4)
    assert values["nint1_shift_mv"] == pytest.approx(0.5)
    assert values["nint0_shift_mv"] == pytest.approx(-1.0)
    assert values["nint_clip_error_mv"] == pytest.approx(1.0)


def test_nint_clip_worst_in_either_order():
    text = swap_lines((CASES / "special_nint_good.txt").read_text(), 7, 8)
    values = special_post.figures("nint", text)
    assert values["nint_clip_error_mv"] == pytest.approx(1.0)
    assert values["nint1_shift_mv"] == pytest.approx(-1.0)


def test_nint_needs_a_dark_reference():
    text = (CASES / "special_nint_good.txt").read_text().replace(
        "0.000000000e+00  1.290000000e+00", "6.000000000e-10  1.290000000e+00")
    with pytest.raises(ValueError):
        special_post.figures("nint", text)


# ---------------------------------------------------------------- powerup

def test_powerup_known_answer():
    # 0.600 V first and 0.594 V later, at 0.6 nA for 10 us (37450 electrons).
    values = figures("powerup", "special_powerup_good.txt")
    assert values["powerup_signal_error_pct"] == pytest.approx(1.0101, rel=1e-3)
    assert values["powerup_dark_shift_mv"] == pytest.approx(1.0)
    assert values["powerup_gain_uv_per_e"] == pytest.approx(16.02, rel=1e-3)
    assert values["first_reset_adc_max_v"] == pytest.approx(0.012)
    assert values["ramp_adc_max_v"] == pytest.approx(0.198)


def test_powerup_without_first_reset_maximum_fails():
    with pytest.raises(ValueError, match="first_reset_adc_max"):
        figures("powerup", "special_powerup_no_first_reset.txt")


def test_powerup_pulse_in_first_reset_phase_fails():
    # An ADC_SAMPLE pulse in the first reset phase makes every reading one frame early.
    text = (CASES / "special_powerup_good.txt").read_text().replace("5.451120000e-06", "3.250000000e-06")
    with pytest.raises(ValueError, match="frame 1"):
        special_post.figures("powerup", text)


# ---------------------------------------------------------------- long frame

def test_long_frame_known_answer():
    # 0.6 V for 0.6 nA over 10 us is 10 fF, so 9 mV of drift over the 6543.5 us
    # that the long dark frame integrates beyond the reference is 13.75 fA.
    # 0.66191 V for 1 pA over 6553.5 us is 1% more than 0.6 V for 6 pC.
    values = figures("long_frame", "special_long_frame_good.txt")
    assert values["long_dark_drift_mv"] == pytest.approx(9.0)
    assert values["long_leakage_fa"] == pytest.approx(13.754, rel=1e-3)
    assert values["long_signal_v"] == pytest.approx(0.66191)
    assert values["long_gain_uv_per_e"] == pytest.approx(16.182, rel=1e-3)
    assert values["long_gain_error_pct"] == pytest.approx(1.001, rel=1e-2)


def test_long_frame_leakage_sign():
    text = (CASES / "special_long_frame_good.txt").read_text().replace(
        "adc = 1.2990", "adc = 1.2810").replace("adc = 1.96091", "adc = 1.94291")
    values = special_post.figures("long_frame", text)
    assert values["long_leakage_fa"] == pytest.approx(-13.754, rel=1e-3)
    assert values["long_gain_error_pct"] == pytest.approx(1.001, rel=1e-2)


# ---------------------------------------------------------------- main

def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / "readings.txt").write_text((CASES / "special_overload_good.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert special_post.main(["overload"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["overload_recovery_mv"]) == pytest.approx(3.0)


def test_main_fails_without_readings(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        special_post.main(["overload"])
