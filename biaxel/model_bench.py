# ------------------------------------------------------------------------------
# model_bench.py
# Model parameters from block decks, checked on one frame pair
# ------------------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from biaxel import model, model_decks, noise

T_INT        = 10e-6
LIT_AMPS     = 1.2e-9
VREF_V       = 0.5
SPAN_V       = 1.2
# Read edges of the buffer-step deck. The main time constant is fitted from
# a quarter of the 1.2 V step down, and the tail down to 2 mV, an octave
# above the 1 mV that is judged.
MAIN_V       = 0.3
KNEE_V       = 10e-3
FINE_V       = 2e-3
READ_WINDOWS = (2.95e-6, 3.95e-6)   # the up and down steps are read at 3 and 4 us
READ_LENGTH  = 430e-9               # the read leg closes for 500 ns

# Lines of an ngspice log that make its results worthless.
LOG_ERROR = re.compile(
    r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|interrupted due to error|Timestep too small"
    r"|no such command|Unable to open|^Undefined parameter|aborted", re.M)
VALUE_LINE = re.compile(r"^(\w+) = (\S+)$")


class SimulationError(RuntimeError):
    pass


# ---------------------------------------------------------------- running decks

def check_log(text, name):
    bad = [line.strip() for line in text.splitlines() if LOG_ERROR.search(line)]
    if bad:
        raise SimulationError(f"{name}: {bad[0][:200]}")


def read_values(text, name):
    """name = value lines of a deck, which must end with done = 1."""
    values = {}
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = VALUE_LINE.match(line)
        if not match:
            raise SimulationError(f"{name}: unreadable line {line!r}")
        try:
            number = float(match.group(2))
        except ValueError:
            raise SimulationError(f"{name}: {match.group(1)} is not a number") from None
        if not math.isfinite(number):
            raise SimulationError(f"{name}: {match.group(1)} is not finite")
        values[match.group(1)] = number
    if values.get("done") != 1:
        raise SimulationError(f"{name}: the deck did not finish")
    return values


def simulate(folder, name, text):
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    (work / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (work / "deck.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}")
    check_log(log, name)
    values_file = work / "values.txt"
    if not values_file.exists():
        raise SimulationError(f"{name}: no values written")
    return work, read_values(values_file.read_text(), name)


def columns(path, count):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != count or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path.name}: expected {count} finite columns")
    return data.T


# ---------------------------------------------------------------- buffer edges

def last_above(time, error, level):
    """Last time at which the error exceeds level."""
    above = np.nonzero(error > level)[0]
    if above.size == 0:
        raise SimulationError(f"the error never exceeds {level} V")
    return time[above[-1]]


def decay_constant(time, error, high, low):
    """Time constant of the error's envelope between two levels, a least-squares
    line through the last times above 30 levels spaced evenly in log."""
    levels = np.geomspace(high, low, 30)
    times = [last_above(time, error, level) for level in levels]
    slope = np.polyfit(np.log(levels), times, 1)[0]
    if slope >= 0:
        raise SimulationError(f"the error does not decay between {high} and {low} V")
    return -slope


def step_edges(time, adc, read, windows=READ_WINDOWS):
    """Slew rate, delay, main and tail time constants and knee of each read
    edge at the ADC input, its settling and the model's estimate of it."""
    time, adc, read = (np.asarray(vector, dtype=float) for vector in (time, adc, read))
    if not (time.ndim == 1 and time.shape == adc.shape == read.shape and time.size > 2):
        raise SimulationError("the step needs three equal-length vectors")
    if not (np.all(np.isfinite(adc)) and np.all(np.isfinite(read)) and np.all(np.diff(time) > 0)):
        raise SimulationError("the step holds a value that is not finite or a time out of order")
    half = read.max() / 2
    edges = []
    for window in windows:
        rising = np.nonzero((time[1:] > window) & (read[:-1] < half) & (read[1:] >= half))[0]
        if rising.size == 0:
            raise SimulationError(f"no read edge after {window} s")
        start = time[rising[0] + 1]
        if time[-1] < start + READ_LENGTH:
            raise SimulationError(f"the run ends before the read at {start} s is over")
        inside = (time >= start) & (time <= start + READ_LENGTH)
        t, v = time[inside] - start, adc[inside]
        final = np.interp(READ_LENGTH, t, v)
        step = abs(final - v[0])
        sense = np.sign(final - v[0])
        if step < 2 * MAIN_V:
            raise SimulationError(f"the read at {start} s steps by only {step} V")
        toward = sense * (v - v[0])
        t10 = t[np.argmax(toward >= 0.1 * step)]
        t50 = t[np.argmax(toward >= 0.5 * step)]
        slew_rate = 0.4 * step / (t50 - t10)
        delay = t10 - 0.1 * step / slew_rate

        # The knee is the overshoot, the largest error after the first
        # crossing, or KNEE_V where the edge overshoots too little to leave
        # a tail window above FINE_V.
        signed = sense * (final - v)
        error = np.abs(signed)
        crossed = np.nonzero(signed < 0)[0]
        overshoot = error[crossed[0]:].max() if crossed.size else 0.0
        knee = min(overshoot if overshoot > 1.5 * FINE_V else KNEE_V, MAIN_V / 1.5)
        tau_main = decay_constant(t, error, MAIN_V, 1.5 * knee)
        tau_tail = decay_constant(t, error, knee, FINE_V)
        settle = last_above(t, error, model.SETTLE_ERROR_V)
        edges.append({
            "start": start, "step": step, "slew_rate": slew_rate, "delay": delay,
            "tau_main": tau_main, "tau_tail": tau_tail, "knee": knee, "settle": settle,
            "model_settle": model.settle_time(step, slew_rate, tau_main, tau_tail, knee,
                                              delay=max(delay, 0.0)),
        })
    return edges


def slowest(edges):
    return max(edges, key=lambda edge: edge["settle"])


# ---------------------------------------------------------------- noise state

def noise_state(work, values, netlist_text):
    devices = noise.reset_switch_devices(netlist_text)
    share = noise.switch_share((work / "reset_contributions.txt").read_text(),
                               values["vn_reset_det"], devices)
    freq, density = columns(work / "hold_noise.txt", 2)
    return {
        "cf": values["cf"],
        "c_island": values["c_island"],
        "c_grounded": values["c_grounded"],
        "k_az": values["k_az"],
        "vn_reset_ota": math.sqrt(max(values["vn_reset_det"] ** 2 - share ** 2, 0.0)),
        "vn_az_inm": values["vn_az_inm"],
        "vn_read_vout": values["vn_read_vout"],
        "read_gain": values["read_gain"],
        "freq": freq.tolist(),
        "hold_density": density.tolist(),
    }


# ---------------------------------------------------------------- model from block decks

def block_model(folder, fill, netlist_text, temp_c):
    """Parameters and figures of the model from the block decks alone."""
    # integrator at both gains
    states = {}
    for gain, label in ((0, "high"), (1, "low")):
        work, values = simulate(folder, f"integrator_{label}",
                                model_decks.INTEGRATOR.format(gain=gain, **fill))
        states[label] = noise_state(work, values, netlist_text)
        if label == "high":
            _, ota_out, ota_inm = columns(work / "ota_dc.txt", 3)
    states["low"]["c_island"] = model.low_gain_island(
        states["high"]["c_island"], states["high"]["c_grounded"], states["low"]["c_grounded"])

    # core through a dark and a lit frame
    frames = {}
    for current, label in ((0, "dark"), (LIT_AMPS, "lit")):
        _, frames[label] = simulate(folder, f"core_{label}",
                                    model_decks.CORE_FRAME.format(current=current, **fill))
    dark, lit = frames["dark"], frames["lit"]

    # follower and buffer
    work, _ = simulate(folder, "readout", model_decks.READOUT_DC.format(**fill))
    _, hold_sweep, sho_sweep, vout_sweep = columns(work / "readout_dc.txt", 4)
    work, _ = simulate(folder, "buffer_step", model_decks.BUFFER_STEP.format(**fill))
    edges = step_edges(*columns(work / "step_wave.txt", 3))

    # parameters
    high = states["high"]
    cf = high["cf"]
    beta = model.feedback_factor(cf, high["c_island"], high["k_az"])
    a0 = model.open_loop_gain(ota_out, ota_inm, dark["out_sample"], lit["out_sample"])
    t_eff = model.effective_time(lit["out_sample"] - dark["out_sample"], lit["slope"] - dark["slope"])
    a_sample = (lit["hold_sample"] - dark["hold_sample"]) / (lit["out_sample"] - dark["out_sample"])
    a_follower = model.secant_gain(hold_sweep, sho_sweep, dark["hold_sample"], lit["hold_sample"])
    sho_dark = float(np.interp(dark["hold_sample"], hold_sweep, sho_sweep))
    sho_lit = float(np.interp(lit["hold_sample"], hold_sweep, sho_sweep))
    a_buffer = model.secant_gain(sho_sweep, vout_sweep, sho_dark, sho_lit)
    # The dark ramp holds the leakage of DET and INM alike, since charge that
    # leaves INM is made up through C_az and Cf.
    leakage = model.ramp_current(cf, dark["slope"]) - VREF_V / model.SHUNT_OHM
    i_dark = model.dark_current(VREF_V, leakage)
    model_gain = model.conversion_gain_uv_per_e(cf, a0, beta, t_eff, T_INT, a_sample, a_follower, a_buffer)
    terms = model.noise_terms(high, temp_c, T_INT, i_dark)
    worst = slowest(edges)

    parameters = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""), "temp_c": temp_c, "t_int": T_INT,
        "beta": beta, "a0": a0, "t_eff": t_eff, "a_sample": a_sample,
        "a_follower": a_follower, "a_buffer": a_buffer, "leakage": leakage, "i_dark": i_dark,
        "out_dark": dark["out_sample"], "hold_dark": dark["hold_sample"],
        "ota_out": ota_out.tolist(), "ota_inm": ota_inm.tolist(),
        "hold_sweep": hold_sweep.tolist(), "sho_sweep": sho_sweep.tolist(),
        "vout_sweep": vout_sweep.tolist(), "states": states, "edges": edges,
        "model_gain_uv_per_e": model_gain,
    }
    figures = {
        "cf_ff": cf * 1e15,
        "cf_low_ff": states["low"]["cf"] * 1e15,
        "island_ff": high["c_island"] * 1e15,
        "open_loop_gain": a0,
        "feedback_factor": beta,
        "finite_gain_error_pct": 100 * (1 - model.finite_gain_factor(a0, beta)),
        "t_eff_us": t_eff * 1e6,
        "sample_gain": a_sample,
        "follower_gain": a_follower,
        "buffer_gain": a_buffer,
        "pedestal_mv": 1e3 * (dark["out_early"] - dark["out_reset"]),
        "offset_mv": 1e3 * dark["offset"],
        "leakage_fa": leakage * 1e15,
        "dark_current_fa": i_dark * 1e15,
        "noise_e": model.total_noise(terms),
        "slew_v_per_us": worst["slew_rate"] * 1e-6,
        "tau_main_ns": worst["tau_main"] * 1e9,
        "tau_tail_ns": worst["tau_tail"] * 1e9,
        "knee_mv": worst["knee"] * 1e3,
        "settle_model_ns": worst["model_settle"] * 1e9,
        "settle_step_ns": worst["settle"] * 1e9,
        "settle_error_pct": abs(model.settle_error_pct(worst["model_settle"], worst["settle"])),
        "model_gain_uv_per_e": model_gain,
    }
    return parameters, figures


# ---------------------------------------------------------------- main

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m biaxel.model_bench")
    parser.add_argument("--blocks", action="store_true",
                        help="the model from its block decks alone, without the frame pair")
    args = parser.parse_args(argv)

    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    root = Path.cwd()
    fill = {"header": header, "netlist": netlist, "root": root}
    parameters, figures = block_model(folder, fill, Path(netlist).read_text(), temp_c)

    # whole channel, one frame pair
    if args.blocks:
        print("model: parameters from block decks at this corner")
    else:
        _, pair = simulate(folder, "channel_pair",
                           model_decks.CHANNEL_PAIR.format(current=LIT_AMPS, **fill))
        electrons = LIT_AMPS * T_INT / model.ELECTRON_CHARGE
        transistor_gain = 1e6 * (pair["adc_lit"] - pair["adc_dark"]) / electrons
        error = model.gain_error_pct(parameters["model_gain_uv_per_e"], transistor_gain)
        parameters["transistor_gain_uv_per_e"] = transistor_gain
        figures |= {
            "transistor_gain_uv_per_e": transistor_gain,
            "gain_error_signed_pct": error,
            "gain_error_pct": abs(error),
        }
        print("model: parameters from block decks at this corner; transistors: one dark and one 1.2 nA frame")

    (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError, KeyError, OSError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
