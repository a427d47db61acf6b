"""Block fits for the model's parameter file"""
import cmath
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from javrel import ladder  # noqa: E402

BANK_LOW_HZ = 1e3
BANK_HIGH_HZ = 500e3
OPAMP_LOW_HZ = 100.0
FEEDBACK_HZ = 500e3
ERROR_CODES = (0, 64, 127)


class FitError(ValueError):
    pass


def finite(name, *values):
    for value in values:
        if not (isinstance(value, (int, float, complex)) and cmath.isfinite(value)):
            raise FitError(f"{name}: not a finite number ({value})")


def read_wrdata(path, names):
    """Blocks of an ngspice wrdata file (wr_singlescale, wr_vecnames), each a dict of complex vectors by name."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no data file")
    header = ["frequency"] + [name for name in names for _ in (0, 1)]
    blocks = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "frequency":
            if fields != header:
                raise FitError(f"{path}:{number}: columns {fields}, expected {header}")
            blocks.append({"frequency": [], **{name: [] for name in names}})
            continue
        if not blocks or len(fields) != len(header):
            raise FitError(f"{path}:{number}: garbled row: {line}")
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise FitError(f"{path}:{number}: garbled row: {line}") from None
        if not all(math.isfinite(value) for value in numbers):
            raise FitError(f"{path}:{number}: non-finite value: {line}")
        blocks[-1]["frequency"].append(numbers[0])
        for index, name in enumerate(names):
            blocks[-1][name].append(complex(numbers[1 + 2 * index], numbers[2 + 2 * index]))
    if not blocks:
        raise FitError(f"{path}: no data")
    return [{key: np.array(values) for key, values in block.items()} for block in blocks]


def at(block, name, frequency):
    """Value of one vector of a block at a frequency that the sweep must hold."""
    frequencies = block["frequency"]
    hits = np.nonzero(np.abs(frequencies / frequency - 1) < 1e-9)[0]
    if len(hits) != 1:
        raise FitError(f"{name}: no point at {frequency:g} Hz in {list(frequencies)}")
    return complex(block[name][hits[0]])


def bank(admittance_low, admittance_high, low_hz=BANK_LOW_HZ, high_hz=BANK_HIGH_HZ):
    """R from the real part of the bank's admittance at low_hz, tau from its phase lag at high_hz."""
    finite("bank admittance", admittance_low, admittance_high)
    if admittance_low.real <= 0:
        raise FitError(f"bank: conductance {admittance_low.real:g} S is not positive")
    resistance = 1 / admittance_low.real
    tau = -cmath.phase(admittance_high) / (2 * math.pi * high_hz)
    finite("bank", resistance, tau)
    return resistance, tau


def opamp(gain_low, gain_high, low_hz=OPAMP_LOW_HZ, high_hz=FEEDBACK_HZ):
    """A0 and GBW of the one-pole gain A0/(1 + j f A0/GBW) through the magnitudes at two frequencies."""
    finite("op-amp gain", gain_low, gain_high)
    low, high = abs(gain_low), abs(gain_high)

    # Solve |A|^2 (1 + (f A0/GBW)^2) = A0^2 at both points for x = A0/GBW
    numerator = low * low - high * high
    denominator = (high * high_hz) ** 2 - (low * low_hz) ** 2
    if not (high > 0 and numerator > 0 and denominator > 0):
        raise FitError(f"op-amp: no one-pole fit to |A| = {low:g} at {low_hz:g} Hz and {high:g} at {high_hz:g} Hz")
    ratio = math.sqrt(numerator / denominator)
    a0 = low * math.sqrt(1 + (low_hz * ratio) ** 2)
    gbw = a0 / ratio
    finite("op-amp", a0, gbw)
    return a0, gbw


def one_pole(a0, gbw, frequency):
    """The model's op-amp gain."""
    return a0 / (1 + 1j * frequency * a0 / gbw)


def inputs_of(stage, drive, output):
    """(u, sign, scale) of each of a stage's inputs when it stands alone: its first input driven,
    its own output where it feeds itself, the others at AC ground."""
    rows = []
    for index, (source, sign, scale) in enumerate(ladder.INPUTS[stage]):
        if index == 0:
            value = drive
        elif source == stage:
            value = output
        else:
            value = 0.0
        rows.append((value, sign, scale))
    return rows


def feedback(stage, output, drive, a0, gbw, resistance, tau, frequency=FEEDBACK_HZ):
    """C and Rz of a stage from its output at one frequency, through the model's own row.

    The row is lag sum(s u/R) + lag G y/A + y (1 + 1/A)/Zf = 0, with the model's
    op-amp A and the bank lag, solved for Zf = Rz + 1/(j w C).
    """
    finite("integrator response", output, drive)
    s = 2j * math.pi * frequency
    lag = 1 / (1 + s * tau)
    gain = one_pole(a0, gbw, frequency)
    total = 0.0
    driven = 0j
    for value, sign, scale in inputs_of(stage, drive, output):
        total += scale / resistance
        driven += sign * value * scale / resistance
    currents = lag * driven + lag * total * output / gain
    if currents == 0:
        raise FitError(f"INT{stage + 1}: no bank current")
    impedance = -output * (1 + 1 / gain) / currents
    finite(f"INT{stage + 1} feedback", impedance)
    if impedance.imag >= 0:
        raise FitError(f"INT{stage + 1}: feedback impedance {impedance:g} is not capacitive")
    capacitance = -1 / (2 * math.pi * frequency * impedance.imag)
    return capacitance, impedance.real


def parse_rows(text, tag, codes):
    """Values of the 'TAG CODE VALUE' lines of a tool's output, one for each code, finite and positive."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        match = re.fullmatch(rf"{re.escape(tag)} +(\d+) +(\S+)", line.strip())
        try:
            value = float(match[2]) if match else math.nan
        except ValueError:
            value = math.nan
        if not match or not math.isfinite(value) or value <= 0:
            raise FitError(f"garbled line: {line.strip()}")
        code = int(match[1])
        if code in found:
            raise FitError(f"repeated {tag} {code}")
        found[code] = value
    missing = [code for code in codes if code not in found]
    if missing:
        raise FitError(f"no {tag} line for codes {missing[:8]}")
    return {code: found[code] for code in codes}


def checked(values, codes, name):
    """values[code] for each code, which must be there, finite and positive."""
    picked = []
    for code in codes:
        try:
            value = values[code]
        except (KeyError, IndexError):
            raise FitError(f"{name}: no value at code {code}") from None
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise FitError(f"{name}: code {code} has {value}")
        picked.append(float(value))
    return picked


def fc_error_pct(model, transistor, codes=ERROR_CODES):
    """Worst |model/transistor - 1| in percent over codes, and the code where it falls."""
    errors = [abs(ours / theirs - 1) * 100
              for ours, theirs in zip(checked(model, codes, "model"), checked(transistor, codes, "transistor"))]
    worst = int(np.argmax(errors))
    return errors[worst], codes[worst]


def largest_step_pct(corners, count=ladder.CODES):
    """Worst |fc(t+1)/fc(t) - 1| in percent over every adjacent pair of codes, and the lower code of the pair."""
    values = checked(corners, range(count), "corner")
    steps = [abs(values[code + 1] / values[code] - 1) * 100 for code in range(count - 1)]
    worst = int(np.argmax(steps))
    return steps[worst], worst
