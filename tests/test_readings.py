# ------------------------------------------------------------------------------
# test_readings.py
# Parsing of the channel deck's frame readings
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from biaxel import readings

CASES = Path(__file__).parent / "cases"


def test_parse_good_case():
    data = readings.parse((CASES / "readings_good.txt").read_text(), 10, 12e-6)
    assert data.tint == 10e-6
    assert list(data.current) == [0, 0, 0.3e-9, 0.6e-9, 0.9e-9, 1.2e-9, 0.6e-9, 0, 1.2e-9, 6e-9]
    assert data.adc[5] == pytest.approx(2.45)
    assert data.sho[1] == pytest.approx(1.28)


@pytest.mark.parametrize("name", [
    "readings_missing_frame.txt",
    "readings_failed_measure.txt",
    "readings_garbled.txt",
    "readings_no_tint.txt",
    "readings_wrong_spacing.txt",
])
def test_parse_bad_case_fails(name):
    with pytest.raises(ValueError):
        readings.parse((CASES / name).read_text(), 10, 12e-6)


def test_parse_empty_fails():
    with pytest.raises(ValueError):
        readings.parse("", 10, 12e-6)


def test_parse_row_without_header_fails():
    lines = (CASES / "readings_good.txt").read_text().splitlines()
    with pytest.raises(ValueError, match="unreadable"):
        readings.parse("\n".join(line for line in lines if "frame" not in line), 10, 12e-6)


def test_parse_keeps_every_digit():
    text = (CASES / "readings_good.txt").read_text().replace("2.450000000e+00", "2.459891234e+00")
    assert readings.parse(text, 10, 12e-6).adc[5] == 2.459891234


def test_channel_post_prints_figures(tmp_path, monkeypatch, capsys):
    from biaxel import channel_post

    (tmp_path / "readings.txt").write_text((CASES / "readings_good.txt").read_text())
    (tmp_path / "cds_readings.txt").write_text((CASES / "cds_good.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert channel_post.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # Dark 1.30 V and 1.15 V more at 1.2 nA for 10 us: 1.15 / 75 k electrons.
    assert float(printed["gain_uv_per_e"]) == pytest.approx(15.3, rel=0.01)
    assert float(printed["dark_adc_v"]) == pytest.approx(1.30)
    # Frame 7 reads as frame 4 (0.6 nA): 0.58 V against 0.5773 V on the line
    # through zero (slope 2.598 / 2.7 V per nA), of 1.15 V at 1.2 nA.
    assert float(printed["gain_change_error_pct"]) == pytest.approx(0.232, abs=0.002)
    # Low gain: 0.2996 V above dark at 6 nA for 10 us is 0.8 uV per electron.
    assert float(printed["low_gain_uv_per_e"]) == pytest.approx(0.80, rel=0.01)
    assert float(printed["cds_recovery_mv"]) == pytest.approx(1.5, rel=1e-6)
    # Nine digits: six would be 15.2381, 5e-7 away.
    assert float(printed["cds_gain_uv_per_e"]) == pytest.approx(15.23809299, rel=1e-8)


def test_channel_post_fails_without_cds_readings(tmp_path, monkeypatch):
    from biaxel import channel_post

    (tmp_path / "readings.txt").write_text((CASES / "readings_good.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        channel_post.main()


def test_channel_post_fails_on_garbled_readings(tmp_path, monkeypatch):
    from biaxel import channel_post

    (tmp_path / "readings.txt").write_text((CASES / "readings_garbled.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        channel_post.main()
