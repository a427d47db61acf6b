"""Known-answer tests of the command benches' measurements"""
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import trimsearch  # noqa: E402
from javrel import trim  # noqa: E402

TABLE = trim.load_table(ROOT / "javrel" / "code_table.csv")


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
{trimsearch.corner("g0", "fc")}
print fc
.endc
.end
"""
    print(f"corner: R = {resistor:g} ohm, expecting {expected:.1f} Hz")
    assert ngspice(tmp_path, deck)["fc"] == pytest.approx(expected, rel=3e-3)


TRIM_WORD = """search
.param tc2=0 tc1=1 tc0=1 tf4=0 tf3=0 tf2=0 tf1=0 tf0=0
Vc2 c2 0 {tc2}
Vc1 c1 0 {tc1}
Vc0 c0 0 {tc0}
Vf4 f4 0 {tf4}
Vf3 f3 0 {tf3}
Vf2 f2 0 {tf2}
Vf1 f1 0 {tf1}
Vf0 f0 0 {tf0}
R0 c2 0 1k
.control
let fmid = FMID
SEARCH
print code clamped
PROGRAM
reset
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
    fmid = TABLE[code] * trimsearch.F_TARGET
    found = pick(tmp_path, fmid)
    print(f"search: f_mid = {fmid:.0f} Hz gives code {found['code']:.0f}")
    assert found["code"] == code
    assert found["clamped"] == 0
    assert (code, False) == trim.pick_code(fmid, TABLE)


def test_search_between_entries_takes_nearest(tmp_path):
    for low, high in ((40, 41), (41, 40)):
        nearer_low = TABLE[low] + 0.2 * (TABLE[high] - TABLE[low])
        assert pick(tmp_path, nearer_low * trimsearch.F_TARGET)["code"] == low


@pytest.mark.parametrize("fmid, code", [(800e3, 0), (200e3, 127)])
def test_search_clamps_beyond_either_end(tmp_path, fmid, code):
    found = pick(tmp_path, fmid)
    assert (found["code"], found["clamped"]) == (code, 1)
    assert trim.pick_code(fmid, TABLE) == (code, True)


# Thermometer and binary bits of the programmed word
@pytest.mark.parametrize("code, word", [
    (64, "011" "00000"), (97, "111" "00001"), (45, "001" "01101"), (0, "000" "00000"), (127, "111" "11111")])
def test_program_sets_the_word(tmp_path, code, word):
    fmid = TABLE[code] * trimsearch.F_TARGET
    found = pick(tmp_path, fmid)
    pins = ["c2", "c1", "c0", "f4", "f3", "f2", "f1", "f0"]
    assert "".join(str(round(found[f"v({pin})"])) for pin in pins) == word


# Third harmonic of a known signal, in both orders of size
@pytest.mark.parametrize("third", [5e-3, 5e-5])
def test_harmonics_of_known_signal(tmp_path, third):
    expected = 20 * math.log10(third / 0.5)
    deck = f"""harmonics
Bdm dm 0 V = 0.5*sin(314159.2653589793*time) + {third}*sin(942477.7960769379*time + 0.7)
{trimsearch.products(50e3)}
.control
tran 10n 60u 0 10n
{trimsearch.harmonics("40u", "60u")}
print hd3_dbc
.endc
.end
"""
    print(f"harmonics: third of {third:g} V on 0.5 V, expecting {expected:.1f} dBc")
    assert ngspice(tmp_path, deck)["hd3_dbc"] == pytest.approx(expected, abs=0.1)


# A deck that can't run must fail the bench
def test_run_fails_on_missing_header(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "missing_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing_cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(SystemExit) as raised:
        trimsearch.run("broken", "Vsp sp 0 0\nVsn sn 0 0", "op")
    assert raised.value.code not in (0, None)
