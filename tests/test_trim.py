"""Production trim procedure"""
import csv
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from javrel import sprb, trim

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def ideal_corners():
    """Corner against code for the ideal drawn bank, f(t) proportional to 1/R(t), 475 kHz at mid code."""
    bank = sprb.size(40e3, 40, 1.5, 4)
    ohms = np.array([sprb.drawn_ohms(bank, code) for code in range(128)])
    return 475e3 * ohms[64] / ohms


@pytest.fixture(scope="module")
def table_path(tmp_path_factory):
    """The ideal table, written through the same log format that bench/table.py prints."""
    folder = tmp_path_factory.mktemp("table")
    log = folder / "rows.log"
    log.write_text("".join(f"row {code} {corner:.3f}\n" for code, corner in enumerate(ideal_corners())))
    trim.table_from_log(log, folder / "table.csv")
    return folder / "table.csv"


def read_cases():
    lines = [line for line in (CASES / "trim_cases.csv").read_text().splitlines() if not line.startswith("#")]
    return [(float(row["fmid_hz"]), int(row["code"]), row["clamped"] == "yes") for row in csv.DictReader(lines)]


def run_tool(*args):
    print("running javrel.trim", *args)
    return subprocess.run([sys.executable, "-m", "javrel.trim", *args], cwd=ROOT, capture_output=True, text=True)


# Cases

@pytest.mark.parametrize("fmid, code, clamped", read_cases())
def test_pick_code(table_path, fmid, code, clamped):
    table = trim.load_table(table_path)
    picked = trim.pick_code(fmid, table)
    print(f"f_mid {fmid:g} Hz: code {picked[0]}, clamped {picked[1]}")
    assert picked == (code, clamped)


def test_cases_reach_both_ends():
    cases = read_cases()
    assert (0, True) in [(code, clamped) for _, code, clamped in cases]
    assert (127, True) in [(code, clamped) for _, code, clamped in cases]


def test_pick_code_either_order(table_path):
    table = trim.load_table(table_path)[::-1]
    assert trim.pick_code(376.6e3, table) == (127 - 100, False)
    assert trim.pick_code(377.0e3, table) == (127 - 99, False)
    assert trim.pick_code(800e3, table) == (127, True)
    assert trim.pick_code(250e3, table) == (0, True)


@pytest.mark.parametrize("fmid", [0, -475e3, float("nan")])
def test_pick_code_rejects(table_path, fmid):
    with pytest.raises(ValueError):
        trim.pick_code(fmid, trim.load_table(table_path))


def test_cli(table_path):
    done = run_tool("--fmid", "475e3", "--table", str(table_path))
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["mode = legendre, bessel = 0", "code = 68",
                                        "trim_coarse = 011, trim_fine = 00100", "clamped = no"]
    done = run_tool("--fmid", "250e3", "--table", str(table_path))
    assert done.stdout.splitlines()[-1] == "clamped = yes"


# Each mode is trimmed from its own f_mid through the same table
def test_cli_per_mode(table_path):
    legendre = run_tool("--fmid", "475e3", "--table", str(table_path), "--mode", "legendre")
    bessel = run_tool("--fmid", "475e3", "--table", str(table_path), "--mode", "bessel")
    assert legendre.returncode == 0 and bessel.returncode == 0, legendre.stderr + bessel.stderr
    assert bessel.stdout.splitlines()[0] == "mode = bessel, bessel = 1"
    assert legendre.stdout.splitlines()[1:] == bessel.stdout.splitlines()[1:]
    other = run_tool("--fmid", "520e3", "--table", str(table_path), "--mode", "bessel")
    assert other.stdout.splitlines()[1] != bessel.stdout.splitlines()[1]
    wrong = run_tool("--fmid", "475e3", "--table", str(table_path), "--mode", "butterworth")
    assert wrong.returncode == 2


# Missing or garbled tables

def garble(tmp_path, table_path, change):
    lines = table_path.read_text().splitlines()
    lines = change(lines)
    path = tmp_path / "table.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


GARBLED = {
    "no header": lambda lines: lines[1:],
    "no column names": lambda lines: lines[:1] + lines[2:],
    "row missing": lambda lines: lines[:50] + lines[51:],
    "row repeated": lambda lines: lines[:50] + [lines[49]] + lines[51:],
    "text in a row": lambda lines: lines[:20] + ["18,abc,0.8"] + lines[21:],
    "short row": lambda lines: lines[:20] + ["18,380000.0"] + lines[21:],
    "extra field": lambda lines: lines[:20] + [lines[20] + ",1"] + lines[21:],
    "ratio off": lambda lines: lines[:20] + [lines[20].rsplit(",", 1)[0] + ",1.5"] + lines[21:],
    "zero corner": lambda lines: lines[:20] + ["18,0,0"] + lines[21:],
    "reversed": lambda lines: lines[:2] + [f"{code},{row.split(',', 1)[1]}" for code, row in enumerate(lines[:1:-1])],
    "empty": lambda lines: [],
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_table_fails(tmp_path, table_path, name):
    path = garble(tmp_path, table_path, GARBLED[name])
    with pytest.raises(trim.TableError):
        trim.load_table(path)
    done = run_tool("--fmid", "475e3", "--table", str(path))
    assert done.returncode != 0 and "trim: error" in done.stderr


def test_missing_table_fails(tmp_path):
    with pytest.raises(trim.TableError):
        trim.load_table(tmp_path / "none.csv")
    done = run_tool("--fmid", "475e3", "--table", str(tmp_path / "none.csv"))
    assert done.returncode != 0 and "no code table" in done.stderr


# Table writer

def test_table_from_log(tmp_path):
    corners = ideal_corners()
    log = tmp_path / "run.log"
    log.write_text("ngspice noise\n" + "".join(f"row {code} {value:.3f}\n" for code, value in enumerate(corners)))
    trim.table_from_log(log, tmp_path / "table.csv")
    ratio = trim.load_table(tmp_path / "table.csv")
    assert ratio[64] == 1.0 and ratio[0] == pytest.approx(corners[0] / corners[64], rel=1e-5)

    # A log with a code missing, repeated, failed or garbled must not give a table
    broken = {
        "missing": [(code, f"{value:.3f}") for code, value in enumerate(corners) if code != 7],
        "repeated": [(code, f"{value:.3f}") for code, value in enumerate(corners)] + [(7, "1e5")],
        "zero": [(code, "0" if code == 7 else f"{value:.3f}") for code, value in enumerate(corners)],
        "garbled": [(code, "4.1e5x" if code == 7 else f"{value:.3f}") for code, value in enumerate(corners)],
    }
    for name, rows in broken.items():
        log.write_text("".join(f"row {code} {value}\n" for code, value in rows))
        with pytest.raises(trim.TableError):
            trim.table_from_log(log, tmp_path / f"{name}.csv")


# Committed table against the drawn bank
# A listed miss (signoff/pending): the table is now the filter's own corner, which
# departs from the bank's resistance ratio by up to 2.4% at code 127, because the
# phase-lead resistors and the op-amps' bandwidth do not scale with the code.

@pytest.mark.xfail(reason="listed miss: the filter's corner departs from the bank's ratio by up to 2.4%", strict=False)
def test_committed_table_follows_the_bank():
    table = trim.load_table()
    ideal = ideal_corners() / ideal_corners()[64]
    error = table / ideal - 1
    print(f"worst ratio error against the ideal drawn bank: {100 * np.abs(error).max():.3f} %")
    assert np.abs(error).max() < 0.005
