"""Series-parallel resistor bank sizing

Equations (1) to (11) of Kiela, Jurgo and Navickas, "Dual mode 4th order
active-RC low-pass filter with tunable cut-off frequency from 3 MHz to
20 MHz in 65 nm CMOS", section "Structure of dual mode resistor bank".
"""
import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

UNIT_OHMS = 2000.0


@dataclass
class Bank:
    ohms: float
    span_pct: float
    step_pct: float
    k: int
    kl_fixed: float
    kl_min: float
    kl: float
    alpha: int
    beta: float
    m: int
    branches: np.ndarray
    n_fixed: float
    segment: float
    segments: int
    p: int


def size(ohms, span_pct, step_pct, k):
    """Sizes the bank for a mid-code resistance, a tuning span and a design step (both in %)."""
    check(ohms, span_pct, step_pct, k)
    span = span_pct / 100.0

    # parallel bank, (1) to (3)
    kl_fixed = ohms / k * (1 + span)
    kl_min = ohms / k * (1 - span)
    kl = 100.0 * kl_fixed**2 / (ohms * step_pct) - kl_fixed

    # fine bits, (4) to (7)
    alpha = math.ceil(math.log2(2 * kl_fixed * span_pct / (ohms * step_pct)))
    smallest = kl / 2**alpha
    beta = kl_min * (kl_fixed + smallest) / (kl_fixed * smallest)
    m = alpha if beta > 1 else alpha + 1
    branches = kl / 2.0 ** np.arange(m)

    # series bank, (8) to (11)
    n_fixed = kl_min * (k - 1)
    segment = kl_fixed - kl_min
    segments = round(k * (kl_fixed - kl_min) / segment - 1)
    p = math.ceil(math.log2(segments + 1))

    return Bank(ohms, span_pct, step_pct, k, kl_fixed, kl_min, kl, alpha, beta, m, branches,
                n_fixed, segment, segments, p)


def check(ohms, span_pct, step_pct, k):
    """Raises ValueError naming the first argument out of range."""
    if span_pct is None:
        raise ValueError("--span is missing")
    for name, value in (("--ohms", ohms), ("--span", span_pct), ("--step", step_pct)):
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be a positive number, got {value:g}")
    if span_pct >= 100:
        raise ValueError(f"--span must be under 100 %, got {span_pct:g}")
    if k != int(k) or k < 2:
        raise ValueError(f"--k must be a whole number of 2 or more, got {k}")


def units(bank, unit_ohms=UNIT_OHMS):
    """Whole unit resistors per segment, as drawn.

    The smallest branch is rounded to whole units and the others are kept
    exact binary multiples of it, so R_kl moves by the rounding of that one
    branch times 2^(m-1).
    """
    if not math.isfinite(unit_ohms) or unit_ohms <= 0:
        raise ValueError(f"--unit must be a positive number, got {unit_ohms:g}")
    smallest = max(1, round(bank.branches[-1] / unit_ohms))
    return {
        "n_fixed": round(bank.n_fixed / unit_ohms),
        "segment": round(bank.segment / unit_ohms),
        "kl_fixed": round(bank.kl_fixed / unit_ohms),
        "branches": [smallest * 2 ** (bank.m - 1 - i) for i in range(bank.m)],
    }


def drawn_ohms(bank, code, unit_ohms=UNIT_OHMS):
    """Bank resistance at a code from whole units, switches ideal."""
    counts = units(bank, unit_ohms)
    fine_codes = 2**bank.m
    if not 0 <= code < fine_codes * (bank.segments + 1):
        raise ValueError(f"code {code} is out of range")
    coarse, fine = divmod(code, fine_codes)
    conductance = 1.0 / (counts["kl_fixed"] * unit_ohms)
    for bit, branch in enumerate(counts["branches"]):
        if fine >> bit & 1:
            conductance += 1.0 / (branch * unit_ohms)
    series = (bank.segments - coarse) * counts["segment"] + counts["n_fixed"]
    return series * unit_ohms + 1.0 / conductance


def report(bank, unit_ohms=UNIT_OHMS):
    counts = units(bank, unit_ohms)
    kl_drawn = counts["branches"][0] * unit_ohms
    lines = [
        f"R = {bank.ohms:g} ohm, span {bank.span_pct:g} %, step {bank.step_pct:g} %, k = {bank.k}",
        f"R_klfixed = {bank.kl_fixed:.1f} ohm",
        f"R_klmin = {bank.kl_min:.1f} ohm",
        f"R_kl = {bank.kl:.1f} ohm",
        f"alpha = {bank.alpha}",
        f"beta = {bank.beta:.4f}",
        f"m = {bank.m}",
        f"p = {bank.p}",
        f"thermometer lines = {bank.segments}",
        f"unit = {unit_ohms:g} ohm",
        f"{'segment':<12}{'ohms':>12}{'units':>8}{'drawn':>12}",
        f"{'R_Nfixed':<12}{bank.n_fixed:>12.1f}{counts['n_fixed']:>8}{counts['n_fixed'] * unit_ohms:>12.1f}",
    ]
    for index in range(bank.segments):
        lines.append(f"{'R_N' + str(index):<12}{bank.segment:>12.1f}{counts['segment']:>8}"
                     f"{counts['segment'] * unit_ohms:>12.1f}")
    lines.append(f"{'R_klfixed':<12}{bank.kl_fixed:>12.1f}{counts['kl_fixed']:>8}{counts['kl_fixed'] * unit_ohms:>12.1f}")
    for index, (ohms, count) in enumerate(zip(bank.branches, counts["branches"])):
        lines.append(f"{'R_kl/2^' + str(index):<12}{ohms:>12.1f}{count:>8}{count * unit_ohms:>12.1f}")
    total = counts["n_fixed"] + bank.segments * counts["segment"] + counts["kl_fixed"] + sum(counts["branches"])
    lines.append(f"units per bank = {total}")
    lines.append(f"R_kl as drawn = {kl_drawn:.1f} ohm ({100 * (kl_drawn / bank.kl - 1):+.2f} %)")
    return "\n".join(lines)


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"sprb: error: {message}\n")


def main(argv=None):
    parser = Parser(prog="python3 -m javrel.sprb", description="Size a series-parallel resistor bank.")
    parser.add_argument("--ohms", type=float, required=True, help="resistance at mid code")
    parser.add_argument("--span", type=float, help="tuning span in %%")
    parser.add_argument("--step", type=float, required=True, help="largest design step in %%")
    parser.add_argument("--k", type=int, default=4, help="series to parallel ratio (default 4)")
    parser.add_argument("--unit", type=float, default=UNIT_OHMS, help=f"unit resistor in ohms (default {UNIT_OHMS:g})")
    args = parser.parse_args(argv)
    try:
        bank = size(args.ohms, args.span, args.step, args.k)
        print(report(bank, args.unit))
    except ValueError as problem:
        print(f"sprb: error: {problem}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
