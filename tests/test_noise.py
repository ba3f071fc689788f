# ------------------------------------------------------------------------------
# test_noise.py
# Known answers for the noise sum
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest
from scipy import special

from biaxel import noise

GOOD_VALUES = """\
tint = 10e-6
leakage = -1.6e-15
cf = 1.0e-14
c_island = 1.85e-13
vn_int_hold = 1.0e-4
vn_reset_det = 1.0e-4
vn_az_inm = 2.0e-5
read_gain = 0.5
vn_read_vout = 1.0e-4
cds_window = 9.2e-6
"""


def test_ktc_known_answer():
    # kT at 85 C on 185 fF is 188.8 electrons rms.
    assert noise.ktc_electrons(185e-15, 85.0) == pytest.approx(188.8, rel=1e-3)


def test_ktc_scales_as_root_of_temperature_and_capacitance():
    base = noise.ktc_electrons(100e-15, 27.0)
    assert noise.ktc_electrons(400e-15, 27.0) == pytest.approx(2 * base)
    assert noise.ktc_electrons(100e-15, 4 * 300.15 - 273.15) == pytest.approx(2 * base)


def test_voltage_to_electrons_known_answer():
    # 16 uV on 10 fF is one electron.
    assert noise.voltage_to_electrons(16.02176634e-6, 10e-15) == pytest.approx(1.0)


def test_shot_noise_known_answer_and_sign():
    # 1.6 fA for 10 us is 0.1 electron on average, so 0.316 electron rms.
    assert noise.shot_electrons(1.602176634e-15, 10e-6) == pytest.approx(math.sqrt(0.1))
    assert noise.shot_electrons(-1.602176634e-15, 10e-6) == pytest.approx(math.sqrt(0.1))


CASES = Path(__file__).parent / "cases"


SWITCH = {"xsrst1", "xsrst2"}


def test_switch_share_known_answer():
    # Per-device totals of 0.3 and 0.4 mV make 0.5 mV; components are not counted again.
    listing = (CASES / "reset_contributions_good.txt").read_text()
    assert noise.switch_share(listing, 5.0e-4, SWITCH) == pytest.approx(5.0e-4)
    assert noise.switch_share(listing, 5.0e-4, {"xsrst2"}) == pytest.approx(4.0e-4)


def test_switch_share_in_either_order():
    lines = (CASES / "reset_contributions_good.txt").read_text().splitlines()
    assert noise.switch_share("\n".join(reversed(lines)), 5.0e-4, SWITCH) == pytest.approx(5.0e-4)


SCHEMATIC_CORE = """.subckt ctia_core VDD VSS VREF DET OUT
+ RST RSTB
XSRST1   DET  GRST RSTM VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XSRST2   RSTM GRST OUT  VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XSRSTS   RSTM GSH  VREF VSS  sg13_hv_nmos w=1u   l=0.45u ng=1
XMSHN    GSH  GRST VSS  VSS  sg13_hv_nmos w=2u   l=0.45u ng=1
.ends ctia_core
.subckt other A RSTM
X1 A RSTM A A sg13_hv_nmos w=1u l=1u
.ends other
"""

EXTRACTED_CORE = """* ctia_core, extracted by Magic
.subckt ctia_core VDD VSS VREF DET OUT
X97 VREF gsh rstm VSS sg13_hv_nmos w=1u l=0.45u
X151 rstm grst DET VSS sg13_hv_nmos w=1u l=0.45u
X160 gsh grst VSS VSS sg13_hv_nmos w=2u l=0.45u
Cw51 DET rstm 7.746e-17
.ends ctia_core
"""


def test_reset_switch_found_by_connection():
    assert noise.reset_switch_devices(SCHEMATIC_CORE) == {"xsrst1", "xsrst2", "xsrsts"}
    assert noise.reset_switch_devices(EXTRACTED_CORE) == {"x97", "x151"}


@pytest.mark.parametrize("netlist", [
    SCHEMATIC_CORE.replace("ctia_core", "ctia_cell"),
    SCHEMATIC_CORE.replace("RSTM", "MIDDLE"),
    "",
])
def test_reset_switch_missing_fails(netlist):
    with pytest.raises(ValueError):
        noise.reset_switch_devices(netlist)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("xsrst", "xswitch"),
    lambda text: text.replace("onoise_total = 5.0e-04\n", ""),
    lambda text: text.replace("onoise_total = 5.0e-04", "onoise_total = 6.0e-04"),
    lambda text: text.replace("xsrst2.nsg13_hv_nmos = 4.0e-04", "xsrst2.nsg13_hv_nmos = 4.0e-03"),
    lambda text: text.replace("xsrst1.nsg13_hv_nmos = 3.0e-04", "xsrst1.nsg13_hv_nmos = 3.O-04"),
])
def test_switch_share_broken_listing_fails(edit):
    listing = edit((CASES / "reset_contributions_good.txt").read_text())
    with pytest.raises(ValueError):
        noise.switch_share(listing, 5.0e-4, SWITCH)


def test_terms_and_total():
    values = noise.parse_deck_values(GOOD_VALUES)
    terms = noise.terms(values, 85.0, 0.6e-4)
    assert terms["noise_reset_switch_e"] == pytest.approx(188.8, rel=1e-3)
    # 0.1 mV in all, of which the switch makes 0.06 mV, leaves 0.08 mV.
    assert terms["noise_reset_ota_e"] == pytest.approx(0.8e-4 * 185e-15 / noise.ELECTRON_CHARGE)
    assert terms["noise_sample_e"] == pytest.approx(1e-4 * 1e-14 / noise.ELECTRON_CHARGE)
    # The read term is referred back through the read gain.
    assert terms["noise_read_e"] == pytest.approx(2 * terms["noise_sample_e"])
    total = noise.total(terms)
    assert total == pytest.approx(math.sqrt(sum(value ** 2 for value in terms.values())))
    assert total > max(terms.values())


def test_total_is_independent_of_order():
    first = {"a": 3.0, "b": 4.0}
    second = {"b": 4.0, "a": 3.0}
    assert noise.total(first) == noise.total(second) == pytest.approx(5.0)


@pytest.mark.parametrize("broken", [
    GOOD_VALUES.replace("cf = 1.0e-14\n", ""),
    GOOD_VALUES.replace("cds_window = 9.2e-6\n", ""),
    GOOD_VALUES.replace("cds_window = 9.2e-6", "cds_window = 0"),
    GOOD_VALUES.replace("cf = 1.0e-14", "cf = 1.0e-1x"),
    GOOD_VALUES.replace("cf = 1.0e-14", "cf = -1.0e-14"),
    GOOD_VALUES.replace("vn_az_inm = 2.0e-5", "vn_az_inm = nan"),
    GOOD_VALUES + "stray line\n",
    GOOD_VALUES + "unknown = 1\n",
    "",
])
def test_broken_values_fail(broken):
    with pytest.raises(ValueError):
        noise.parse_deck_values(broken)


def test_switch_share_stray_line_fails():
    listing = (CASES / "reset_contributions_good.txt").read_text() + "stray line\n"
    with pytest.raises(ValueError):
        noise.switch_share(listing, 5.0e-4, SWITCH)


# ---------------------------------------------------------------- CDS mode

WINDOW = 9.2e-6


def white_spectrum(density=1e-6, lowest=100.0, highest=1e8, points=121):
    frequency = np.geomspace(lowest, highest, points)
    return frequency, np.full(points, density)


def test_cds_white_noise_doubles_its_power():
    # Two samples of white noise far wider than 1/T are uncorrelated, so their
    # difference has twice the power of one.
    frequency, density = white_spectrum()
    expected = math.sqrt(2.0 * 1e-12 * (1e8 - 100.0))
    assert noise.cds_rms(frequency, density, WINDOW) == pytest.approx(expected, rel=2e-3)


def test_cds_flicker_known_answer():
    # For S = K/f, 4 sin^2(pi f T) integrates to 2 ln(f2/f1) - 2 (Ci(2 pi f2 T)
    # - Ci(2 pi f1 T)), far below the 2 ln(f2/f1) that two independent samples
    # would give.
    lowest, highest, k = 10.0, 1e6, 1e-10
    frequency = np.geomspace(lowest, highest, 201)
    density = np.sqrt(k / frequency)
    ci_high = special.sici(2 * np.pi * highest * WINDOW)[1]
    ci_low = special.sici(2 * np.pi * lowest * WINDOW)[1]
    expected = math.sqrt(k * (2 * math.log(highest / lowest) - 2 * (ci_high - ci_low)))
    result = noise.cds_rms(frequency, density, WINDOW)
    assert result == pytest.approx(expected, rel=1e-2)
    assert result < 0.8 * math.sqrt(2 * k * math.log(highest / lowest))


def test_cds_low_frequency_noise_cancels():
    # Far below 1/T the weighting is (2 pi f T)^2, so white noise up to 1 kHz
    # leaves 2 pi T f / sqrt(3) of its rms, 3.3%.
    frequency = np.geomspace(1.0, 1e3, 61)
    density = np.full(61, 1e-5)
    expected = 1e-5 * math.sqrt(4 * math.pi ** 2 * WINDOW ** 2 * (1e9 - 1.0) / 3)
    assert noise.cds_rms(frequency, density, WINDOW) == pytest.approx(expected, rel=1e-2)


def test_cds_terms_count_the_read_twice_and_no_reset_term():
    values = noise.parse_deck_values(GOOD_VALUES)
    frequency, density = white_spectrum()
    terms = noise.cds_terms(values, frequency, density)
    assert set(terms) == {"cds_sample_e", "cds_read_e", "cds_leakage_e"}
    single = noise.terms(values, 85.0, 0.6e-4)["noise_read_e"]
    assert terms["cds_read_e"] == pytest.approx(math.sqrt(2.0) * single)
    assert terms["cds_leakage_e"] == pytest.approx(noise.shot_electrons(-1.6e-15, WINDOW))


def test_spectrum_parsed_from_wrdata():
    frequency, density = noise.parse_spectrum(
        " 1.0e+02  2.0e-06 \n 1.1e+02  1.5e-06 \n")
    assert list(frequency) == [100.0, 110.0]
    assert list(density) == [2e-6, 1.5e-6]


@pytest.mark.parametrize("broken", [
    "",
    " 1.0e+02  2.0e-06 \n",
    " 1.0e+02  2.0e-06 \n 1.1e+02  1.5e-0x \n",
    " 1.0e+02  2.0e-06 \n 1.1e+02 \n",
    " 1.1e+02  2.0e-06 \n 1.0e+02  1.5e-06 \n",
    " 1.0e+02  2.0e-06 \n 1.1e+02  -1.5e-06 \n",
    " 1.0e+02  2.0e-06 \n 1.1e+02  nan \n",
])
def test_broken_spectrum_fails(broken):
    with pytest.raises(ValueError):
        noise.parse_spectrum(broken)


def test_cds_window_must_be_positive():
    frequency, density = white_spectrum()
    with pytest.raises(ValueError):
        noise.cds_rms(frequency, density, 0.0)
