# ------------------------------------------------------------------------------
# noise_post.py
# Noise figures from the noise deck's values
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

from biaxel import noise


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    values = noise.parse_deck_values((run_dir / "noise_values.txt").read_text())
    devices = noise.reset_switch_devices((run_dir / "cells.spice").read_text())
    share = noise.switch_share((run_dir / "reset_contributions.txt").read_text(),
                               values["vn_reset_det"], devices)
    term_values = noise.terms(values, temp_c, share)

    print("noise estimate: .noise plus sampled kT/C, hard reset assumed (taper not credited)")
    for name, value in term_values.items():
        print(f"{name} = {value:.4g}")
    print(f"island_ff = {values['c_island'] * 1e15:.4g}")
    print(f"cf_ff = {values['cf'] * 1e15:.4g}")
    print(f"noise_e = {noise.total(term_values):.4g}")

    frequency, density = noise.parse_spectrum((run_dir / "hold_spectrum.txt").read_text())
    cds_values = noise.cds_terms(values, frequency, density)
    print("CDS noise estimate: .noise plus sampled kT/C; the reset-switch, release"
          " and auto-zero terms cancel")
    for name, value in cds_values.items():
        print(f"{name} = {value:.4g}")
    print(f"cds_noise_e = {noise.total(cds_values):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
