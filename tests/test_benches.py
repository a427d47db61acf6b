"""Known-answer tests of the command benches' measurements"""
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import numpy as np  # noqa: E402
import trimsearch  # noqa: E402
from javrel import sprb, trim  # noqa: E402

# f(t)/f(64) of the ideal drawn bank, as a table of the procedure
BANK = sprb.size(40e3, 40, 1.5, 4)
OHMS = np.array([sprb.drawn_ohms(BANK, code) for code in range(128)])
TABLE = OHMS[64] / OHMS


def ngspice(tmp_path, deck):
    """Run a deck and return its 'name = value' lines as a dict."""
    path = tmp_path / "toy.spice"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "failed!" not in done.stdout, done.stdout
    assert not [line for line in done.stdout.splitlines() if line.lstrip().lower().startswith("error")], done.stdout
    values = {}
    for line in done.stdout.splitlines():
        name, sep, rest = line.partition(" = ")
        if sep and name.strip() and " " not in name.strip():
            values[name.strip()] = float(rest.split()[0])
    return values


# Corner of a first-order RC low-pass
@pytest.mark.parametrize("resistor", [1e3, 2e3])
def test_corner_of_rc(tmp_path, resistor):
    capacitor = 795.775e-12
    expected = 1 / (2 * math.pi * resistor * capacitor)
    deck = f"""RC corner
Vin a 0 dc 0 ac 1
R1 a outp {resistor}
C1 outp 0 {capacitor}
Vn outn 0 0
.control
{trimsearch.corner("found")}
print found
.endc
.end
"""
    print(f"corner: R = {resistor:g} ohm, expecting {expected:.1f} Hz")
    assert ngspice(tmp_path, deck)["found"] == pytest.approx(expected, rel=3e-3)


def test_corner_stops_the_deck_without_a_fall(tmp_path):
    deck = f"""flat
Vin a 0 dc 0 ac 1
R1 a outp 1k
R2 outp 0 1k
Vn outn 0 0
.control
{trimsearch.corner("found")}
echo "after = 1"
.endc
.end
"""
    path = tmp_path / "flat.spice"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert "after = 1" not in done.stdout
    assert "failed!" in done.stdout + done.stderr


TRIM_WORD = """search
Vc2 c2 0 0
Vc1 c1 0 1
Vc0 c0 0 1
Vf4 f4 0 0
Vf3 f3 0 0
Vf2 f2 0 0
Vf1 f1 0 0
Vf0 f0 0 0
R0 c2 0 1k
.control
let fmid = FMID
SEARCH
print code clamped
let trim_level = 1
PROGRAM
op
print v(c2) v(c1) v(c0) v(f4) v(f3) v(f2) v(f1) v(f0)
.endc
.end
"""


def pick(tmp_path, fmid):
    deck = TRIM_WORD.replace("FMID", f"{float(fmid):.6f}").replace("SEARCH", trimsearch.search(TABLE))
    return ngspice(tmp_path, deck.replace("PROGRAM", trimsearch.PROGRAM))


# Nearest code, and the same answer as the trim procedure
@pytest.mark.parametrize("code", [0, 5, 31, 32, 63, 64, 95, 96, 97, 127])
def test_search_hits_table_entries(tmp_path, code):
    # A die exactly at either end of the table is a tie with clamping, so it is moved inside by 1 ppm
    inside = {0: 1 + 1e-6, 127: 1 - 1e-6}.get(code, 1)
    fmid = trimsearch.F_TARGET / (TABLE[code] * inside)
    found = pick(tmp_path, fmid)
    print(f"search: f_mid = {fmid:.0f} Hz gives code {found['code']:.0f}")
    assert found["code"] == code
    assert found["clamped"] == 0
    assert (code, False) == trim.pick_code(fmid, TABLE)


def test_search_between_entries_takes_nearest(tmp_path):
    for low, high in ((40, 41), (41, 40)):
        nearer_low = TABLE[low] + 0.2 * (TABLE[high] - TABLE[low])
        assert pick(tmp_path, trimsearch.F_TARGET / nearer_low)["code"] == low


@pytest.mark.parametrize("fmid, code", [(800e3, 0), (200e3, 127)])
def test_search_clamps_beyond_either_end(tmp_path, fmid, code):
    found = pick(tmp_path, fmid)
    assert (found["code"], found["clamped"]) == (code, 1)
    assert trim.pick_code(fmid, TABLE) == (code, True)


# Thermometer and binary bits of the programmed word
@pytest.mark.parametrize("code, word", [
    (64, "011" "00000"), (97, "111" "00001"), (45, "001" "01101"), (0, "000" "00000"), (127, "111" "11111")])
def test_program_sets_the_word(tmp_path, code, word):
    fmid = trimsearch.F_TARGET / TABLE[code]
    found = pick(tmp_path, fmid)
    pins = ["c2", "c1", "c0", "f4", "f3", "f2", "f1", "f0"]
    assert "".join(str(round(found[f"v({pin})"])) for pin in pins) == word


# A deck that can't run must fail the bench
def test_run_fails_on_missing_header(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "missing_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing_cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(SystemExit) as raised:
        trimsearch.simulate("broken", trimsearch.deck("broken", "Vsp sp cmin 0\nVsn sn cmin 0", "op"))
    assert raised.value.code not in (0, None)


# The command benches rely on ngspice keeping the first of two subcircuits of one name
def test_first_subcircuit_definition_wins(tmp_path):
    deck = """two definitions
.subckt part a b
R1 a b 1k
.ends
.subckt part a b
R1 a b 2k
.ends
V1 x 0 1
X1 x 0 part
.control
op
let current_ma = -i(v1)*1e3
print current_ma
.endc
.end
"""
    assert ngspice(tmp_path, deck)["current_ma"] == pytest.approx(1.0, rel=1e-6)
