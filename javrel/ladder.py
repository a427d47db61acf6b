"""Frequency response of the filter model"""
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

CODES = 128
STAGES = 4
SOURCE_OHMS = 1e3

# Inputs of each integrator: (source, sign, conductance scale)
# The source is "in" for the filter input or the index of an integrator's
# output. The filter input reaches INT1 through two banks in parallel.
INPUTS = (
    (("in", 1, 2.0), (0, 1, 1.0), (1, -1, 1.0)),
    ((0, 1, 1.0), (2, -1, 1.0)),
    ((1, 1, 1.0), (3, -1, 1.0)),
    ((2, 1, 1.0), (3, 1, 1.0)),
)

STAGE_KEYS = ("a0", "gbw", "c", "rz")
CODE_KEYS = ("r", "tau")
PREDICTION_KEYS = ("fc", "gain_db")


class ParameterError(ValueError):
    pass


@dataclass
class Parameters:
    """Block figures of one corner: per integrator and per trim code."""
    a0: list
    gbw: list
    c: list
    rz: list
    r: list
    tau: list
    header: str = ""
    predictions: dict = field(default_factory=dict)

    def check(self):
        for key in STAGE_KEYS:
            values = getattr(self, key)
            if len(values) != STAGES or not all(math.isfinite(value) for value in values):
                raise ParameterError(f"{key}: need {STAGES} finite values, got {values}")
        for key in ("a0", "gbw", "c"):
            if min(getattr(self, key)) <= 0:
                raise ParameterError(f"{key}: values must be positive")
        for key in CODE_KEYS:
            values = getattr(self, key)
            if len(values) != CODES or not all(math.isfinite(value) for value in values):
                raise ParameterError(f"{key}: need {CODES} finite values")
        if min(self.r) <= 0 or min(self.tau) < 0:
            raise ParameterError("r must be positive and tau not negative")
        return self


def code_of(coarse_ones, fine):
    """Trim index from the number of closed coarse switches and the fine word."""
    return 32 * coarse_ones + fine


def response(parameters, code, frequencies, source_ohms=SOURCE_OHMS):
    """Differential gain out/in of the model at each frequency, with the source resistance per side."""
    p = parameters
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    gains = np.empty(frequencies.shape, dtype=complex)
    resistance, tau = p.r[code], p.tau[code]
    for index, frequency in enumerate(frequencies):
        s = 2j * math.pi * frequency
        lag = 1 / (1 + s * tau)
        matrix = np.zeros((STAGES, STAGES), dtype=complex)
        drive = np.zeros(STAGES, dtype=complex)
        for stage, inputs in enumerate(INPUTS):
            # Op-amp with one pole, vg = -y/A
            gain = p.a0[stage] / (1 + s * p.a0[stage] / (2 * math.pi * p.gbw[stage]))
            feedback = p.rz[stage] + 1 / (s * p.c[stage])

            # Bank current, lagged, equals the feedback current
            # lag * sum((sign u - vg)/R) = (vg - y)/Zf, with vg = -y/A
            total = 0.0
            for source, sign, scale in inputs:
                ohms = resistance / scale + (source_ohms if source == "in" else 0.0)
                total += 1 / ohms
                if source == "in":
                    drive[stage] -= lag * sign / ohms
                else:
                    matrix[stage, source] += lag * sign / ohms
            matrix[stage, stage] += lag * total / gain + (1 + 1 / gain) / feedback
        gains[index] = np.linalg.solve(matrix, drive)[STAGES - 1]
    return gains


def corner(parameters, code, source_ohms=SOURCE_OHMS):
    """-3 dB frequency of the model, against its gain at 1 kHz."""
    reference = abs(response(parameters, code, 1e3, source_ohms)[0])
    target = reference / math.sqrt(2)
    grid = np.logspace(4, 7.5, 351)
    magnitude = np.abs(response(parameters, code, grid, source_ohms))
    below = np.nonzero(magnitude < target)[0]
    if len(below) == 0 or below[0] == 0:
        raise ParameterError(f"code {code}: no -3 dB frequency between 10 kHz and 30 MHz")
    low, high = grid[below[0] - 1], grid[below[0]]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if abs(response(parameters, code, middle, source_ohms)[0]) < target:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


def gain_db(parameters, code, frequency, source_ohms=SOURCE_OHMS):
    return 20 * math.log10(abs(response(parameters, code, frequency, source_ohms)[0]))


def write(parameters, path):
    """Parameter file: one 'name index value' line each, '#' lines are comments."""
    p = parameters.check()
    lines = [f"# {line}" for line in p.header.splitlines()]
    for key in STAGE_KEYS:
        lines += [f"{key} {stage + 1} {value:.9e}" for stage, value in enumerate(getattr(p, key))]
    for key in CODE_KEYS:
        lines += [f"{key} {code} {value:.9e}" for code, value in enumerate(getattr(p, key))]
    for (key, index), value in sorted(p.predictions.items()):
        lines.append(f"{key} {index} {value:.9e}")
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    """Reads a parameter file, failing on any missing, repeated or garbled line."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no parameter file")
    found, header = {}, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("#"):
            header.append(line[1:].strip())
            continue
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+) (\d+) (\S+)", line.strip())
        if not match or match[1] not in STAGE_KEYS + CODE_KEYS + PREDICTION_KEYS:
            raise ParameterError(f"{path}:{number}: garbled line: {line}")
        try:
            value = float(match[3])
        except ValueError:
            raise ParameterError(f"{path}:{number}: garbled value: {line}") from None
        key = (match[1], int(match[2]))
        if key in found:
            raise ParameterError(f"{path}:{number}: repeated {key[0]} {key[1]}")
        found[key] = value

    # Gather each list in order
    values = {}
    for key, count, first in [(key, STAGES, 1) for key in STAGE_KEYS] + [(key, CODES, 0) for key in CODE_KEYS]:
        missing = [index for index in range(first, first + count) if (key, index) not in found]
        if missing:
            raise ParameterError(f"{path}: {key} missing at {missing[:5]}")
        values[key] = [found[(key, index)] for index in range(first, first + count)]
    predictions = {key: value for key, value in found.items() if key[0] in PREDICTION_KEYS}
    return Parameters(header="\n".join(header), predictions=predictions, **values).check()
