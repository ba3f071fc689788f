# ------------------------------------------------------------------------------
# model_bench.py
# Model parameters from block decks, checked on one frame pair
# ------------------------------------------------------------------------------

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from biaxel import model, model_decks, noise

T_INT      = 10e-6
LIT_AMPS   = 1.2e-9
VREF_V     = 0.5
SPAN_V     = 1.2
COARSE_V   = 10e-3
FINE_V     = 2e-3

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

EDGE_LINE = re.compile(r"^edge " + " ".join(
    f"{name} = (\\S+)" for name in ("start", "step", "t10", "t50", "t_coarse", "t_fine", "settle")) + "$")


def buffer_edges(text):
    """Slew rate, time constant and delay of each read edge, and its settling."""
    edges = []
    for line in text.splitlines():
        if not line.strip():
            continue
        match = EDGE_LINE.match(line.strip())
        if not match:
            raise SimulationError(f"unreadable edge line {line!r}")
        start, step, t10, t50, t_coarse, t_fine, settle = map(float, match.groups())
        if not (t10 > start and t50 > t10 and t_fine > t_coarse and step > 0):
            raise SimulationError(f"edge at {start}: crossings out of order")
        slew_rate = 0.4 * step / (t50 - t10)
        tau = (t_fine - t_coarse) / math.log(COARSE_V / FINE_V)
        delay = t10 - start - 0.1 * step / slew_rate
        edges.append({
            "step": step, "slew_rate": slew_rate, "tau": tau, "delay": delay,
            "model_settle": model.settle_time(step, slew_rate, tau, delay=max(delay, 0.0)),
            "settle": settle,
        })
    if len(edges) != 2:
        raise SimulationError(f"expected two read edges, found {len(edges)}")
    return edges


# ---------------------------------------------------------------- noise state

def noise_state(work, values, netlist_text):
    devices = noise.reset_switch_devices(netlist_text)
    share = noise.switch_share((work / "reset_contributions.txt").read_text(),
                               values["vn_reset_det"], devices)
    freq, density = columns(work / "hold_noise.txt", 2)
    return {
        "cf": values["cf"],
        "c_island": values["c_island"],
        "k_az": values["k_az"],
        "vn_reset_ota": math.sqrt(max(values["vn_reset_det"] ** 2 - share ** 2, 0.0)),
        "vn_az_inm": values["vn_az_inm"],
        "vn_read_vout": values["vn_read_vout"],
        "read_gain": values["read_gain"],
        "freq": freq.tolist(),
        "hold_density": density.tolist(),
    }


# ---------------------------------------------------------------- main

def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    root = Path.cwd()
    netlist_text = Path(netlist).read_text()
    fill = {"header": header, "netlist": netlist, "root": root}

    # integrator at both gains
    states = {}
    for gain, label in ((0, "high"), (1, "low")):
        work, values = simulate(folder, f"integrator_{label}",
                                model_decks.INTEGRATOR.format(gain=gain, **fill))
        states[label] = noise_state(work, values, netlist_text)
        if label == "high":
            _, ota_out, ota_inm = columns(work / "ota_dc.txt", 3)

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
    edges = buffer_edges((work / "edges.txt").read_text())

    # whole channel, one frame pair
    _, pair = simulate(folder, "channel_pair",
                       model_decks.CHANNEL_PAIR.format(current=LIT_AMPS, **fill))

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

    # prediction against the transistors
    model_gain = model.conversion_gain_uv_per_e(cf, a0, beta, t_eff, T_INT, a_sample, a_follower, a_buffer)
    electrons = LIT_AMPS * T_INT / model.ELECTRON_CHARGE
    transistor_gain = 1e6 * (pair["adc_lit"] - pair["adc_dark"]) / electrons
    error = model.gain_error_pct(model_gain, transistor_gain)
    terms = model.noise_terms(high, temp_c, T_INT, i_dark)
    slowest = max(edges, key=lambda edge: edge["settle"])

    parameters = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""), "temp_c": temp_c, "t_int": T_INT,
        "beta": beta, "a0": a0, "t_eff": t_eff, "a_sample": a_sample,
        "a_follower": a_follower, "a_buffer": a_buffer, "leakage": leakage, "i_dark": i_dark,
        "out_dark": dark["out_sample"], "hold_dark": dark["hold_sample"],
        "ota_out": ota_out.tolist(), "ota_inm": ota_inm.tolist(),
        "hold_sweep": hold_sweep.tolist(), "sho_sweep": sho_sweep.tolist(),
        "vout_sweep": vout_sweep.tolist(), "states": states, "edges": edges,
        "model_gain_uv_per_e": model_gain, "transistor_gain_uv_per_e": transistor_gain,
    }
    (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1))

    figures = {
        "cf_ff": cf * 1e15,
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
        "slew_v_per_us": min(edge["slew_rate"] for edge in edges) * 1e-6,
        "tau_ns": max(edge["tau"] for edge in edges) * 1e9,
        "settle_model_ns": slowest["model_settle"] * 1e9,
        "settle_step_ns": slowest["settle"] * 1e9,
        "model_gain_uv_per_e": model_gain,
        "transistor_gain_uv_per_e": transistor_gain,
        "gain_error_signed_pct": error,
        "gain_error_pct": abs(error),
    }
    print("model: parameters from block decks at this corner; transistors: one dark and one 1.2 nA frame")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError, KeyError, OSError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
