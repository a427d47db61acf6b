"""Writes model_design.params, the model's test parameters, from design values"""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from javrel import ladder, sprb  # noqa: E402

HEADER = """Javrel model test parameters from design values, not a simulation.
Written by tests/cases/model_design.py through javrel.ladder.write.
r: the drawn bank (40 kOhm, 40% span, 1.5% step, k = 4, 2 kOhm units), ideal switches.
tau: the banks' own delay of 1.7 ns at mid code, at every code.
c and rz: the integrators as drawn and sized (INT1 to INT4).
a0: 56.4 dB, the least seen at mid code; gbw: 34.7 MHz (INT1) and 34 MHz, as Rz was sized.
Predictions by javrel.ladder with a 1 kOhm source per side."""

FC_CODES = (0, 31, 32, 63, 64, 95, 96, 127)
GAIN_KHZ = (50, 2000)


def design():
    bank = sprb.size(40e3, 40, 1.5, 4)
    parameters = ladder.Parameters(
        a0=[10 ** (56.4 / 20)] * 4,
        gbw=[34.7e6, 34e6, 34e6, 34e6],
        c=[13.10e-12, 16.41e-12, 12.37e-12, 9.07e-12],
        rz=[527.0, 415.0, 550.0, 749.0],
        r=[sprb.drawn_ohms(bank, code) for code in range(ladder.CODES)],
        tau=[1.7e-9] * ladder.CODES,
        header=HEADER,
    )

    # Predict the corners and the gains
    for code in FC_CODES:
        parameters.predictions[("fc", code)] = ladder.corner(parameters, code)
    for khz in GAIN_KHZ:
        parameters.predictions[("gain_db", khz)] = ladder.gain_db(parameters, 64, khz * 1e3)
    return parameters


if __name__ == "__main__":
    path = Path(__file__).with_suffix(".params")
    ladder.write(design(), path)
    print(f"wrote {path}")
