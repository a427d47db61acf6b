"""Known-answer tests of the model's frequency response and its parameter file"""
import math

import numpy as np
import pytest

from javrel import ladder

# Optimum-L (Legendre) fourth-order ladder, 1 ohm terminations
LEGENDRE = (1.5644, 1.9585, 1.4768, 1.0827)


def ideal(ohms=40e3, scale=8.0e-12, source=0.0):
    """Ideal op-amps and banks, capacitors in the Legendre ratios."""
    return ladder.Parameters(a0=[1e9] * 4, gbw=[1e16] * 4, c=[g * scale for g in LEGENDRE], rz=[0.0] * 4,
                             r=[ohms] * ladder.CODES, tau=[0.0] * ladder.CODES)


def optimum_l_db(x):
    """Fourth-order optimum-L magnitude, x = (f/fc)^2."""
    return -10 * np.log10(1 + 3 * x**2 - 8 * x**3 + 6 * x**4)


def test_ideal_corner_is_one_over_two_pi_r_c():
    parameters = ideal()
    expected = 1 / (2 * math.pi * 40e3 * 8.0e-12)
    found = ladder.corner(parameters, 64, source_ohms=0)
    print(f"ideal corner {found:.1f} Hz, expected {expected:.1f} Hz")
    assert found == pytest.approx(expected, rel=2e-3)


def test_ideal_shape_is_optimum_l():
    parameters = ideal()
    fc = ladder.corner(parameters, 64, source_ohms=0)
    frequencies = fc * np.array([0.1, 0.5, 0.8, 0.95, 1.5, 2.0, 4.0])
    found = 20 * np.log10(np.abs(ladder.response(parameters, 64, frequencies, source_ohms=0)))
    expected = optimum_l_db((frequencies / fc) ** 2)
    print("deviation from optimum-L (dB):", np.round(found - expected, 4))
    assert np.max(np.abs(found - expected)) < 0.02


def test_dc_gain_follows_the_source_resistance():
    # With ideal parts the ladder gives out = vin R/(R + 2 Rs) at DC
    parameters = ideal()
    for source in (0.0, 1e3, 5e3):
        found = abs(ladder.response(parameters, 64, 1.0, source_ohms=source)[0])
        print(f"source {source:.0f} Ohm: DC gain {found:.5f}")
        assert found == pytest.approx(40e3 / (40e3 + 2 * source), rel=1e-5)


def test_corner_scales_with_the_code_resistance():
    parameters = ideal()
    parameters.r = [40e3 * (1 + code / 127) for code in range(ladder.CODES)]
    low, high = ladder.corner(parameters, 127, source_ohms=0), ladder.corner(parameters, 0, source_ohms=0)
    print(f"corner at code 0 {high:.1f} Hz, at code 127 (twice R) {low:.1f} Hz")
    assert high / low == pytest.approx(2.0, rel=1e-3)


def test_finite_op_amp_and_lag_lower_the_gain_and_move_the_corner():
    parameters = ideal()
    slow = ideal()
    slow.a0, slow.gbw = [300.0] * 4, [30e6] * 4
    slow.tau = [2e-9] * ladder.CODES
    print(f"DC gain with A0 = 300: {abs(ladder.response(slow, 64, 1.0, 0)[0]):.5f}")
    assert abs(ladder.response(slow, 64, 1.0, 0)[0]) < abs(ladder.response(parameters, 64, 1.0, 0)[0])
    assert ladder.corner(slow, 64, 0) != pytest.approx(ladder.corner(parameters, 64, 0), rel=1e-3)


def test_file_round_trip(tmp_path):
    parameters = ideal()
    parameters.r = [30e3 + 100 * code for code in range(ladder.CODES)]
    parameters.tau = [1e-9 + 1e-12 * code for code in range(ladder.CODES)]
    parameters.header = "test parameters"
    parameters.predictions = {("fc", 64): 473e3, ("gain_db", 50): -0.42}
    path = tmp_path / "round.params"
    ladder.write(parameters, path)
    again = ladder.read(path)
    assert again.r == pytest.approx(parameters.r, rel=1e-8)
    assert again.tau == pytest.approx(parameters.tau, rel=1e-8)
    assert again.c == pytest.approx(parameters.c, rel=1e-8)
    assert again.predictions == pytest.approx(parameters.predictions)
    assert again.header == "test parameters"


@pytest.mark.parametrize("change, message", [
    (lambda lines: [line for line in lines if not line.startswith("r 17 ")], "r missing"),
    (lambda lines: lines + ["c 2 1e-12"], "repeated"),
    (lambda lines: lines + ["c two 1e-12"], "garbled"),
    (lambda lines: [line.replace("gbw 3 ", "gbw 3 x") for line in lines], "garbled"),
    (lambda lines: [line if not line.startswith("c 1 ") else "c 1 -1e-12" for line in lines], "positive"),
    (lambda lines: [line if not line.startswith("a0 4 ") else "a0 4 nan" for line in lines], "finite"),
])
def test_bad_files_fail(tmp_path, change, message):
    path = tmp_path / "good.params"
    ladder.write(ideal(), path)
    bad = tmp_path / "bad.params"
    bad.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    with pytest.raises(ladder.ParameterError, match=message):
        ladder.read(bad)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ladder.ParameterError, match="no parameter file"):
        ladder.read(tmp_path / "none.params")
