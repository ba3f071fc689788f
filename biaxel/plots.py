# ------------------------------------------------------------------------------
# plots.py
# Datasheet plots from channel and quad bench runs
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


STROBES = (("w_rst", "reset"), ("w_az", "autozero"), ("w_clp", "clamp"), ("w_load", "load"),
           ("w_smp", "sample"), ("w_rd", "read"), ("w_adc_sample", "ADC_SAMPLE"))
ANALOG  = (("w_out", "OUT"), ("w_sho", "SHO"), ("w_adc", "ADC input"))
CYCLE       = 100e-9
FRAME_START = 62.05e-6


def read_waves(path):
    """Columns of a deck's waveform window, by name."""
    lines = path.read_text().splitlines()
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < 100 or names[0] != "w_time":
        raise ValueError(f"{path}: not a waveform window")
    return {name: data[:, index] for index, name in enumerate(names)}


def strobe_plot(waves, start, strobes, analog_traces, span, label_at, title, xlabel, legend,
                output):
    """Strobes stacked above and analog nodes below, against clock cycles."""
    cycles = (waves["w_time"] - start) / CYCLE
    figure, (digital, analog) = plt.subplots(2, 1, figsize=(6.5, 5.2), sharex=True,
                                             gridspec_kw={"height_ratios": [3, 2]})
    for index, (name, label) in enumerate(strobes):
        level = waves[name] / max(np.max(waves[name]), 1e-3)
        offset = len(strobes) - index - 1
        digital.plot(cycles, offset * 1.5 + level, linewidth=0.9)
        digital.text(label_at, offset * 1.5 + 0.3, label, fontsize=7, ha="right")
    digital.set_yticks([])
    digital.set_xlim(*span)
    digital.set_title(title)
    for name, label in analog_traces:
        analog.plot(cycles, waves[name], linewidth=0.9, label=label)
    analog.set_xlabel(xlabel)
    analog.set_ylabel("V")
    analog.grid(True, alpha=0.3)
    analog.legend(**legend)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def timing_plot(run_dir, output):
    strobe_plot(read_waves(run_dir / "frame_waves.txt"), FRAME_START, STROBES, ANALOG,
                (-4, 125), -3.5,
                f"One frame at 1.2 nA, high gain, NINT = 100 ({run_dir.name}, extracted core)",
                "clock cycles from the snapshot of the previous frame",
                {"fontsize": 7, "loc": "upper left"}, output)


QUAD_STROBES = (("w_rd0", "leg 0"), ("w_rd1", "leg 1"), ("w_rd2", "leg 2"), ("w_rd3", "leg 3"),
                ("w_adc_sample", "ADC_SAMPLE"), ("w_adc_channel1", "ADC_CHANNEL1"),
                ("w_adc_channel0", "ADC_CHANNEL0"))
QUAD_ANALOG  = (("w_sho0", "SHO0"), ("w_sho1", "SHO1"), ("w_sho2", "SHO2"), ("w_sho3", "SHO3"),
                ("w_adc", "ADC input"))
READS_START  = 64.25e-6


def quad_plot(run_dir, output):
    strobe_plot(read_waves(run_dir / "read_waves.txt"), READS_START, QUAD_STROBES, QUAD_ANALOG,
                (-1, 10), -1.1,
                f"Reads of one frame at 1.2, 0.3, 0.6 and 0.9 nA ({run_dir.name}, extracted cores)",
                "clock cycles from the snapshot",
                {"fontsize": 7, "loc": "lower right", "ncol": 2}, output)


def main():
    parser = argparse.ArgumentParser(description="datasheet plots")
    parser.add_argument("runs", type=Path, nargs="+", help="channel run folders, one a corner")
    parser.add_argument("--output", type=Path, default=Path("doc/plots/channel_transfer.png"))
    parser.add_argument("--timing", type=Path, default=Path("doc/plots/channel_timing.png"))
    parser.add_argument("--quad", type=Path, help="the quad bench's tt run folder")
    parser.add_argument("--quad-output", type=Path, default=Path("doc/plots/quad_reads.png"))
    arguments = parser.parse_args()
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    transfer_plot(arguments.runs, arguments.output)
    typical = [run for run in arguments.runs if run.name == "tt"]
    if not typical:
        raise SystemExit("the timing diagram needs the tt run")
    timing_plot(typical[0], arguments.timing)
    if arguments.quad is not None:
        quad_plot(arguments.quad, arguments.quad_output)


if __name__ == "__main__":
    main()
