# ------------------------------------------------------------------------------
# channel_post.py
# Channel figures from the deck's frame readings
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

from biaxel import cds, measure, readings

FRAMES        = 10
FRAME_PERIOD  = 12e-6
HIGH_DARK     = 1
HIGH_LIT      = slice(2, 6)
GAIN_CHANGE   = 6
LOW_DARK      = 7
LOW_LIT       = slice(8, 10)


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = readings.parse((run_dir / "readings.txt").read_text(), FRAMES, FRAME_PERIOD)
    pairs = cds.parse((run_dir / "cds_readings.txt").read_text())

    # The first frame after power-up is read but not used.
    if data.current[HIGH_DARK] != 0 or data.current[LOW_DARK] != 0:
        raise ValueError("a dark frame is lit")
    if np.any(data.current[HIGH_LIT] <= 0) or np.any(data.current[LOW_LIT] <= 0):
        raise ValueError("a lit frame is dark")

    high_currents, high_adc = data.current[HIGH_LIT], data.adc[HIGH_LIT]
    high_dark = data.adc[HIGH_DARK]
    low_currents, low_adc = data.current[LOW_LIT], data.adc[LOW_LIT]

    figures = {
        "inl_pct": measure.inl_pct(high_currents, data.sho[HIGH_LIT]),
        "prop_error_pct": measure.prop_error_pct(high_currents, high_adc, high_dark),
        "gain_uv_per_e": measure.gain_uv_per_e(high_currents, high_adc, high_dark, data.tint),
        "gain_change_error_pct": measure.point_error_pct(
            high_currents, high_adc, high_dark,
            data.current[GAIN_CHANGE], data.adc[GAIN_CHANGE]),
        "low_gain_uv_per_e": measure.gain_uv_per_e(
            low_currents, low_adc, data.adc[LOW_DARK], data.tint, least=2),
        "dark_adc_v": high_dark,
        "dark_sho_v": data.sho[HIGH_DARK],
        "full_adc_v": data.adc[HIGH_LIT][-1],
        "low_dark_adc_v": data.adc[LOW_DARK],
        "low_full_adc_v": data.adc[LOW_LIT][-1],
    }
    figures.update(cds.figures(pairs))
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
