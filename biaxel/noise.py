# ------------------------------------------------------------------------------
# noise.py
# Input-referred noise sum at high gain
# ------------------------------------------------------------------------------

import math
import re

import numpy as np

BOLTZMANN       = 1.380649e-23
ELECTRON_CHARGE = 1.602176634e-19
KELVIN_OFFSET   = 273.15

# Names the noise deck writes, one "name = value" a line, in SI units.
DECK_VALUES = (
    "cf",            # feedback capacitance at high gain
    "c_island",      # detector island plus Cf, seen at DET at reset release
    "vn_reset_det",  # DET in reset, integrated
    "vn_az_inm",     # INM in auto-zero, integrated
    "vn_int_hold",   # HOLD tracking OUT in integration, integrated
    "vn_read_vout",  # VOUT in read, integrated
    "read_gain",     # HOLD to VOUT
    "leakage",       # DC current into DET in integration
    "tint",          # integration time
    "cds_window",    # baseline sample to signal sample in CDS mode
)


def parse_deck_values(text):
    values = {}
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = re.match(r"^(\w+) = (\S+)$", line)
        if not match:
            raise ValueError(f"unreadable line: {line!r}")
        name, number = match.groups()
        if name not in DECK_VALUES:
            raise ValueError(f"unknown value: {name}")
        value = float(number)
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
        values[name] = value
    missing = [name for name in DECK_VALUES if name not in values]
    if missing:
        raise ValueError(f"missing values: {', '.join(missing)}")
    for name in ("cf", "c_island", "read_gain", "tint", "cds_window"):
        if values[name] <= 0:
            raise ValueError(f"{name} must be positive")
    for name in ("vn_reset_det", "vn_az_inm", "vn_int_hold", "vn_read_vout"):
        if values[name] < 0:
            raise ValueError(f"{name} must not be negative")
    return values


DEVICE_SHARE = re.compile(r"^onoise_total_n\.(\S+)\.nsg13_\w*mos$")
CORE_INSTANCE = "xcore"


def reset_switch_devices(netlist, cell="ctia_core", net="rstm"):
    """Instance names, in lower case, of the devices in cell with a terminal on net.

    The middle node of the reset T-switch touches its three devices and nothing
    else, so they are found by connection, which holds for the schematic and
    for the renumbered extraction alike.
    """
    inside, seen, devices = False, False, set()
    for line in netlist.splitlines():
        fields = line.lower().split()
        if not fields:
            continue
        if fields[0] == ".subckt" and len(fields) > 1 and fields[1] == cell:
            inside, seen = True, True
        elif fields[0] == ".ends" and inside:
            inside = False
        elif inside and fields[0].startswith("x") and net in fields[1:5]:
            devices.add(fields[0])
    if not seen:
        raise ValueError(f"the netlist has no subcircuit {cell}")
    if not devices:
        raise ValueError(f"no device of {cell} touches {net}")
    return devices


def switch_share(text, total, devices, instance=CORE_INSTANCE):
    """rms share of the named devices of instance in a per-device noise listing."""
    names = {f"{instance}.{device}" for device in devices}
    listed_total = None
    shares = []
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.match(r"^\s*(.+?)\s*=\s*(\S+)\s*$", line)
        if not match:
            raise ValueError(f"unreadable line: {line!r}")
        name, number = match.groups()
        value = float(number)
        if name == "onoise_total":
            listed_total = value
        device = DEVICE_SHARE.match(name)
        if device and device.group(1) in names:
            shares.append(value)
    if listed_total is None:
        raise ValueError("the listing has no onoise_total")
    if not math.isclose(listed_total, total, rel_tol=1e-4):
        raise ValueError(f"the listing's total {listed_total} is not the deck's {total}")
    if not shares:
        raise ValueError(f"none of {sorted(names)} in the listing")
    share = math.sqrt(sum(value * value for value in shares))
    if share > total * (1 + 1e-6):
        raise ValueError("the switch share exceeds the total")
    return share


def ktc_electrons(capacitance, temp_c):
    """rms charge of kT/C noise on a capacitance, in electrons."""
    if capacitance <= 0:
        raise ValueError("capacitance must be positive")
    kelvin = temp_c + KELVIN_OFFSET
    if kelvin <= 0:
        raise ValueError("temperature below absolute zero")
    return math.sqrt(BOLTZMANN * kelvin * capacitance) / ELECTRON_CHARGE


def voltage_to_electrons(voltage, capacitance):
    return voltage * capacitance / ELECTRON_CHARGE


def shot_electrons(current, time):
    return math.sqrt(abs(current) * time / ELECTRON_CHARGE)


def terms(values, temp_c, reset_switch_share):
    """Each term in electrons rms at the input, hard reset assumed."""
    cf = values["cf"]
    reset_rest = math.sqrt(max(values["vn_reset_det"] ** 2 - reset_switch_share ** 2, 0.0))
    return {
        "noise_reset_switch_e": ktc_electrons(values["c_island"], temp_c),
        "noise_reset_ota_e": voltage_to_electrons(reset_rest, values["c_island"]),
        "noise_sample_e": voltage_to_electrons(values["vn_int_hold"], cf),
        "noise_autozero_e": voltage_to_electrons(values["vn_az_inm"], cf),
        "noise_read_e": voltage_to_electrons(values["vn_read_vout"] / values["read_gain"], cf),
        "noise_leakage_e": shot_electrons(values["leakage"], values["tint"]),
    }


def total(term_values):
    return math.sqrt(sum(value * value for value in term_values.values()))


# ---------------------------------------------------------------- CDS mode

SPECTRUM_LINE = re.compile(r"^(\S+)\s+(\S+)$")

# The difference weighting 4 sin^2(pi f T) is integrated point by point up to
# this many periods of 1/T, and by its mean of 2 above.
CDS_EXACT_PERIODS  = 50
CDS_STEPS_A_PERIOD = 64
CDS_LEAST_STEPS    = 1000


def parse_spectrum(text):
    """Frequencies and noise densities (V/sqrt(Hz)) of a two-column listing."""
    rows = []
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = SPECTRUM_LINE.match(line)
        if not match:
            raise ValueError(f"unreadable line: {line!r}")
        try:
            frequency, density = float(match.group(1)), float(match.group(2))
        except ValueError:
            raise ValueError(f"not a number in line: {line!r}") from None
        rows.append((frequency, density))
    if len(rows) < 2:
        raise ValueError("the spectrum needs two points at least")
    frequency, density = np.array(rows).T
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ValueError("the spectrum holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must be positive and rising")
    if np.any(density < 0):
        raise ValueError("a noise density is negative")
    return frequency, density


def _power_at(frequency, density, points):
    """Power density at points, interpolated in log-log between the listed ones."""
    power = np.maximum(density, 1e-300) ** 2
    return np.exp(np.interp(np.log(points), np.log(frequency), np.log(power)))


def cds_rms(frequency, density, window):
    """rms of the difference of two samples of the listed noise, window apart."""
    if not (math.isfinite(window) and window > 0):
        raise ValueError("the CDS window must be positive")
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    split = min(CDS_EXACT_PERIODS / window, frequency[-1])

    steps = max(int(CDS_STEPS_A_PERIOD * (split - frequency[0]) * window), CDS_LEAST_STEPS)
    fine = np.linspace(frequency[0], split, steps + 1)
    weight = 4.0 * np.sin(np.pi * fine * window) ** 2
    variance = np.trapezoid(weight * _power_at(frequency, density, fine), fine)

    above = frequency > split
    if above.any():
        coarse = np.concatenate(([split], frequency[above]))
        variance += np.trapezoid(2.0 * _power_at(frequency, density, coarse), coarse)
    return math.sqrt(variance)


def cds_terms(values, frequency, density):
    """CDS terms in electrons rms at the input. The reset-switch, release and
    auto-zero charges stay on the island for the whole frame and cancel."""
    cf = values["cf"]
    window = values["cds_window"]
    read = voltage_to_electrons(values["vn_read_vout"] / values["read_gain"], cf)
    return {
        "cds_sample_e": voltage_to_electrons(cds_rms(frequency, density, window), cf),
        "cds_read_e": math.sqrt(2.0) * read,
        "cds_leakage_e": shot_electrons(values["leakage"], window),
    }
