# ------------------------------------------------------------------------------
# plots.py
# Datasheet plots from channel bench runs
# ------------------------------------------------------------------------------

import argparse
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from biaxel import readings
from biaxel.channel_post import FRAME_PERIOD, FRAMES, HIGH_DARK, HIGH_LIT


def transfer_plot(run_dirs, output):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.5, 5.0), sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    for run_dir in run_dirs:
        data = readings.parse((run_dir / "readings.txt").read_text(), FRAMES, FRAME_PERIOD)
        corner = run_dir.name
        current_na = data.current[HIGH_LIT] * 1e9
        signal = data.adc[HIGH_LIT] - data.adc[HIGH_DARK]
        slope = np.dot(current_na, signal) / np.dot(current_na, current_na)
        upper.plot(current_na, data.adc[HIGH_LIT], "o-", label=corner)
        lower.plot(current_na, 1e3 * (signal - slope * current_na), "o-", label=corner)

    upper.set_ylabel("ADC input (V)")
    upper.set_title("Channel transfer, high gain, 10 us (extracted core)")
    upper.grid(True, alpha=0.3)
    upper.legend(fontsize=8)
    lower.set_xlabel("photocurrent (nA)")
    lower.set_ylabel("from line (mV)")
    lower.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def main():
    parser = argparse.ArgumentParser(description="datasheet plots")
    parser.add_argument("runs", type=Path, nargs="+", help="channel run folders, one a corner")
    parser.add_argument("--output", type=Path, default=Path("doc/plots/channel_transfer.png"))
    arguments = parser.parse_args()
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    transfer_plot(arguments.runs, arguments.output)


if __name__ == "__main__":
    main()
