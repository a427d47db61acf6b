"""Known-answer tests of the measurement pieces that the plain decks include"""
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "bench"

# Optimum-L (Legendre) and Butterworth fourth-order ladders, 1 ohm terminations
LEGENDRE = (1.5644, 1.9585, 1.4768, 1.0827)
BUTTERWORTH = (0.7654, 1.8478, 1.8478, 0.7654)
BESSEL = (2.2404, 1.0815, 0.6725, 0.2334)


def ngspice(tmp_path, deck):
    """Run a deck and return its 'name = value' lines as a dict, and its whole output."""
    path = tmp_path / "toy.spice"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    values = {}
    for line in done.stdout.splitlines():
        name, sep, rest = line.partition(" = ")
        if sep and name.strip() and " " not in name.strip():
            try:
                values[name.strip()] = float(rest.split()[0])
            except ValueError:
                values[name.strip()] = math.nan
    return values, output


def failed(output):
    """True where ngspice reported an error or a failed measurement."""
    lines = output.splitlines()
    return any(line.lstrip().lower().startswith("error") or "failed!" in line for line in lines)


def include(name):
    return f".include {BENCH / name}"


def ladder(elements, f0, ohms=1e3):
    """Doubly terminated LC ladder, shunt C first, scaled to f0 and ohms."""
    w0 = 2 * math.pi * f0
    c1, l2, c3, l4 = elements
    return f"""Vin in 0 dc 0 ac 2
Rs in n1 {ohms}
C1 n1 0 {c1 / (ohms * w0)}
L2 n1 n2 {l2 * ohms / w0}
C3 n2 0 {c3 / (ohms * w0)}
L4 n2 outp {l4 * ohms / w0}
Rl outp 0 {ohms}
Vn outn 0 0"""


def corner_deck(title, circuit, response, after=""):
    """Deck that measures the corner of response with corner.inc, then runs after."""
    setting = "" if response is None else f'set corner_response = "{response}"\n'
    return f"""{title}
{circuit}
.control
{setting}{include("corner.inc")}
print fc g0_db
{after}
.endc
.end
"""


RC = """Vin a 0 dc 0 ac 1
R1 a outp {resistor}
C1 outp 0 795.775e-12"""


# Corner of a first-order RC low-pass, and the sweep's point at 1 kHz
@pytest.mark.parametrize("resistor", [1e3, 2e3, 3.3e3])
def test_corner_of_rc(tmp_path, resistor):
    # The fall is taken from the gain at 1 kHz, which already sits a little below the pole's
    pole = 1 / (2 * math.pi * resistor * 795.775e-12)
    fall = 10 ** 0.30103 * (1 + (1e3 / pole) ** 2)
    expected = pole * math.sqrt(fall - 1)
    print(f"corner: R = {resistor:g} ohm, expecting {expected:.1f} Hz")
    after = "let at_1k = mag(v(outp)[0])\nprint at_1k"
    values, output = ngspice(tmp_path, corner_deck("RC corner", RC.format(resistor=resistor), "v(outp)", after))
    assert not failed(output), output
    assert values["fc"] == pytest.approx(expected, rel=5e-4)
    assert values["g0_db"] == pytest.approx(0, abs=0.01)
    assert values["at_1k"] == pytest.approx(1 / math.hypot(1, 1e3 / pole), rel=1e-6)


# Corner of the Legendre and Butterworth ladders, both -3.0103 dB at f0
@pytest.mark.parametrize("elements", [LEGENDRE, BUTTERWORTH], ids=["legendre", "butterworth"])
@pytest.mark.parametrize("f0", [100e3, 464.2e3])
def test_corner_of_ladders(tmp_path, elements, f0):
    print(f"corner: ladder {elements} at {f0:g} Hz")
    values, output = ngspice(tmp_path, corner_deck("ladder corner", ladder(elements, f0), "v(outp) - v(outn)"))
    assert not failed(output), output
    assert values["fc"] == pytest.approx(f0, rel=5e-4)
    assert values["g0_db"] == pytest.approx(0, abs=0.01)


def test_corner_fails_without_a_fall(tmp_path):
    flat = """Vin a 0 dc 0 ac 1
R1 a outp 1k
R2 outp 0 1k"""
    values, output = ngspice(tmp_path, corner_deck("flat response", flat, "v(outp)"))
    assert failed(output)
    assert values["fc"] == -1


@pytest.mark.parametrize("response", [None, "v(nonode)", "v(outp) -"], ids=["missing", "unknown", "garbled"])
def test_corner_fails_without_a_response(tmp_path, response):
    values, output = ngspice(tmp_path, corner_deck("bad response", RC.format(resistor=1e3), response))
    assert failed(output)
    assert values.get("fc", -1) == -1


# Shape against the optimum-L magnitude, on the corner's sweep
def shape_deck(elements):
    after = f"""{include("shape.inc")}
print shape_pass_db shape_stop_db"""
    return corner_deck("ladder shape", ladder(elements, 100e3), "v(outp) - v(outn)", after)


def ideal_shape_error(magnitude_db, frequencies, fc, low, high):
    x = (frequencies / fc) ** 2
    ideal = -10 * np.log10(1 + 3 * x**2 - 8 * x**3 + 6 * x**4)
    band = (frequencies >= low * fc) & (frequencies <= high * fc)
    return np.max(np.abs(magnitude_db[band] - ideal[band]))


def test_shape_of_legendre_ladder(tmp_path):
    values, output = ngspice(tmp_path, shape_deck(LEGENDRE))
    assert not failed(output), output
    print(f"shape: Legendre ladder fc {values['fc']:.1f} Hz, pass {values['shape_pass_db']:.4f} dB")
    assert values["fc"] == pytest.approx(100e3, rel=5e-4)
    assert values["shape_pass_db"] < 0.01
    assert values["shape_stop_db"] < 0.05


def test_shape_of_butterworth_ladder(tmp_path):
    values, output = ngspice(tmp_path, shape_deck(BUTTERWORTH))
    assert not failed(output), output

    # Butterworth magnitude on the corner's grid, against its own corner
    frequencies = 10 ** np.arange(3, 6.4772, 1 / 100)
    fc = values["fc"]
    butterworth_db = -10 * np.log10(1 + (frequencies / fc) ** 8)
    passband = ideal_shape_error(butterworth_db, frequencies, fc, 0.1, 0.9)
    stopband = ideal_shape_error(butterworth_db, frequencies, fc, 1.5, 4)
    print(f"shape: Butterworth ladder, expecting {passband:.3f} and {stopband:.3f} dB")
    assert values["shape_pass_db"] == pytest.approx(passband, abs=0.02)
    assert values["shape_stop_db"] == pytest.approx(stopband, abs=0.05)
    assert values["shape_pass_db"] > 0.3


# Bessel shape and group delay
def bessel_deck(elements, response="v(outp) - v(outn)"):
    return f"""ladder Bessel shape
{ladder(elements, 100e3)}
.control
set corner_response = "{response}"
{include("corner.inc")}
{include("bessel.inc")}
print fc bessel_pass_db gd0_ns gd_var_pct
.endc
.end
"""


def test_bessel_of_bessel_ladder(tmp_path):
    values, output = ngspice(tmp_path, bessel_deck(BESSEL))
    assert not failed(output), output

    # 105/B4(s) at 1 rad/s: delay 1 s at DC, 1.81% less at its -3 dB frequency of 2.1139 rad/s
    delay_ns = 1e9 * 2.11391767 / (2 * math.pi * 100e3)
    print(f"bessel: Bessel ladder fc {values['fc']:.1f} Hz, delay {values['gd0_ns']:.1f} ns "
          f"(expecting {delay_ns:.1f}), variation {values['gd_var_pct']:.3f}%")
    assert values["fc"] == pytest.approx(100e3, rel=2e-3)
    assert values["bessel_pass_db"] < 0.01
    assert values["gd0_ns"] == pytest.approx(delay_ns, rel=2e-3)
    assert values["gd_var_pct"] == pytest.approx(1.81, abs=0.15)


def test_bessel_of_legendre_ladder(tmp_path):
    values, output = ngspice(tmp_path, bessel_deck(LEGENDRE))
    assert not failed(output), output

    # Optimum-L delay: 3.04/w0 at DC, 81% more at its corner
    frequencies = 10 ** np.arange(3, 6.0001, 1 / 100)
    fc = values["fc"]
    x = 2.11391767 * frequencies / fc
    bessel_db = 20 * np.log10(105) - 10 * np.log10((x**4 - 45 * x**2 + 105) ** 2 + (105 * x - 10 * x**3) ** 2)
    legendre_db = -10 * np.log10(1 + 3 * (frequencies / fc) ** 4 - 8 * (frequencies / fc) ** 6
                                 + 6 * (frequencies / fc) ** 8)
    band = (frequencies >= 0.1 * fc) & (frequencies <= 0.9 * fc)
    expected = np.max(np.abs(legendre_db[band] - bessel_db[band]))
    print(f"bessel: Legendre ladder, expecting {expected:.3f} dB, got {values['bessel_pass_db']:.3f} dB, "
          f"delay {values['gd0_ns']:.1f} ns, variation {values['gd_var_pct']:.1f}%")
    assert values["bessel_pass_db"] == pytest.approx(expected, abs=0.03)
    assert values["gd0_ns"] == pytest.approx(1e9 * 3.04 / (2 * math.pi * 100e3), rel=0.01)
    assert 70 < values["gd_var_pct"] < 95


def test_bessel_without_points(tmp_path):
    # A response that never falls 3 dB (the source itself) has no corner, so both figures stay -1
    values, output = ngspice(tmp_path, bessel_deck(BESSEL, response="v(in)"))
    print(f"bessel: no corner, pass {values['bessel_pass_db']}, variation {values['gd_var_pct']}")
    assert values["fc"] == -1
    assert values["bessel_pass_db"] == -1
    assert values["gd_var_pct"] == -1


# Harmonics of a known signal, third in both orders of size
@pytest.mark.parametrize("third", [5e-3, 5e-5])
def test_harmonics_of_known_signal(tmp_path, third):
    expected = 20 * math.log10(third / 0.5)
    print(f"harmonics: third of {third:g} V on 0.5 V, expecting {expected:.1f} dBc")
    values, output = ngspice(tmp_path, f"""harmonics
Bs s 0 V = 0.5*sin(314159.2653589793*time + 0.3) + {third}*sin(942477.7960769379*time + 0.7)
.control
tran 10n 60u 0 10n
let signal = v(s)
let fundamental = 50e3
let t_start = 40u
let t_stop = 60u
{include("harmonics.inc")}
print h1 h3 hd3_dbc
.endc
.end
""")
    assert not failed(output), output
    assert values["h1"] == pytest.approx(0.5, rel=1e-3)
    assert values["hd3_dbc"] == pytest.approx(expected, abs=0.1)


def test_harmonics_fail_without_their_input(tmp_path):
    values, output = ngspice(tmp_path, f"""no signal
Bs s 0 V = 0.5*sin(314159.2653589793*time)
.control
tran 10n 60u 0 10n
let fundamental = 50e3
let t_start = 40u
let t_stop = 60u
{include("harmonics.inc")}
print hd3_dbc
.endc
.end
""")
    assert failed(output)
    assert "hd3_dbc" not in values


# Settling of an exponential error, and of one that never settles
def settling_deck(error, t_end="20u"):
    return f"""settling
Be e 0 V = {error}
.control
tran 10n {t_end} 0 10n
let error = v(e)
let band = 1m
let t_begin = 0
let t_end = {t_end}
{include("settling.inc")}
print settled_at
.endc
.end
"""


@pytest.mark.parametrize("tau", [1e-6, 2e-6])
def test_settling_of_exponential(tmp_path, tau):
    expected = tau * math.log(100)
    print(f"settling: 0.1 V decaying with {tau:g} s, expecting {expected:.3g} s to 1 mV")
    values, output = ngspice(tmp_path, settling_deck(f"0.1*exp(-time/{tau})"))
    assert not failed(output), output
    assert values["settled_at"] == pytest.approx(expected, rel=1e-2)


def test_settling_inside_band_from_the_start(tmp_path):
    values, output = ngspice(tmp_path, settling_deck("0.5m"))
    assert not failed(output), output
    assert values["settled_at"] == 0


def test_settling_fails_when_error_stays(tmp_path):
    values, output = ngspice(tmp_path, settling_deck("2m + 0.1*exp(-time/1u)"))
    assert values["settled_at"] == -1


def test_settling_fails_without_its_input(tmp_path):
    deck = settling_deck("0.1*exp(-time/1u)").replace("let error = v(e)\n", "")
    values, output = ngspice(tmp_path, deck)
    assert failed(output)


# Worst of several, in both orders
def worst(tmp_path, numbers, valid, sense):
    # ngspice reads "-3 -8" as a difference, so each number is bracketed
    listed = " ".join(f"({number:g})" for number in numbers)
    flags = " ".join(str(flag) for flag in valid)
    values, output = ngspice(tmp_path, f"""worst
V1 a 0 1
R1 a 0 1
.control
op
compose values values {listed}
compose valid values {flags}
let sense = {sense}
{include("worst.inc")}
print worst worst_at invalid
.endc
.end
""")
    assert not failed(output), output
    return values["worst"], values["worst_at"], values["invalid"]


@pytest.mark.parametrize("numbers, sense, expected", [
    ([1.5, 7.25], 1, (7.25, 1)), ([7.25, 1.5], 1, (7.25, 0)),
    ([1.5, 7.25], -1, (1.5, 0)), ([7.25, 1.5], -1, (1.5, 1)),
    ([-3, -8, 2], -1, (-8, 1)), ([2, -8, -3], 1, (2, 0))])
def test_worst_in_both_orders(tmp_path, numbers, sense, expected):
    print(f"worst: {numbers} with sense {sense}, expecting {expected}")
    found, at, invalid = worst(tmp_path, numbers, [1] * len(numbers), sense)
    assert (found, at, invalid) == (*expected, 0)


def test_worst_skips_failed_values(tmp_path):
    assert worst(tmp_path, [40, 99, 60], [1, 0, 1], 1) == (60, 2, 1)
    assert worst(tmp_path, [99, 40, 60], [0, 1, 1], -1) == (40, 1, 1)


def test_worst_of_nothing_valid(tmp_path):
    found, at, invalid = worst(tmp_path, [40, 60], [0, 0], 1)
    assert (at, invalid) == (-1, 2)
