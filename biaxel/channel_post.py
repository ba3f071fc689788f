# ------------------------------------------------------------------------------
# channel_post.py
# Channel figures from the deck's frame readings
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

from biaxel import measure, readings

FRAMES       = 6
FRAME_PERIOD = 12e-6
DARK_FRAME   = 1


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = readings.parse((run_dir / "readings.txt").read_text(), FRAMES, FRAME_PERIOD)

    # The first frame after power-up is read but not used.
    lit = data.current > 0
    dark_adc = data.adc[DARK_FRAME]
    if data.current[DARK_FRAME] != 0:
        raise ValueError("the dark frame is lit")

    figures = {
        "inl_pct": measure.inl_pct(data.current[lit], data.sho[lit]),
        "prop_error_pct": measure.prop_error_pct(data.current[lit], data.adc[lit], dark_adc),
        "gain_uv_per_e": measure.gain_uv_per_e(data.current[lit], data.adc[lit], dark_adc, data.tint),
        "dark_adc_v": dark_adc,
        "dark_sho_v": data.sho[DARK_FRAME],
        "full_adc_v": data.adc[-1],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
