"""MIM plate coupling removal"""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from javrel import mim

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

needs_magic = pytest.mark.skipif(shutil.which("magic") is None, reason="magic is not on PATH")


def correct(case, folder):
    print(f"correcting {case}")
    out = folder / "out.spice"
    return mim.correct(CASES / case, out, folder / "units", PDK_ROOT), out


# Lone unit

@needs_magic
def test_lone_unit_keeps_the_device_and_nothing_between_its_plates(tmp_path):
    removed, out = correct("mim_lone.spice", tmp_path)
    lines = out.read_text().splitlines()
    assert lines[0] == mim.HEADER
    assert removed[("bot", "top")][1] == pytest.approx(3.61164e-14, rel=1e-4)

    # Check what is left
    _, mims, capacitors = mim.read(out)
    print(f"left: {len(mims)} MIM, capacitors between {sorted(sorted(pair) for pair in capacitors)}")
    assert [device["nets"] for device in mims] == [("top", "bot")]
    assert frozenset(("top", "bot")) not in capacitors
    assert capacitors[frozenset(("top", "vss"))][1] == pytest.approx(2.07507e-15)


# Garbled extractions

def test_unreadable_capacitor_fails(tmp_path):
    with pytest.raises(mim.MimError, match=r"mim_bad_capacitor.spice:5: unreadable capacitor"):
        correct("mim_bad_capacitor.spice", tmp_path)


def test_mim_without_parasitic_fails(tmp_path):
    with pytest.raises(mim.MimError, match=r"X1 has no parasitic capacitor between other and bot"):
        correct("mim_no_parasitic.spice", tmp_path)


@needs_magic
def test_more_to_remove_than_is_there_fails(tmp_path):
    with pytest.raises(mim.MimError, match=r"72\.233 fF to remove between bot and top, but only 50\.000 fF"):
        correct("mim_short.spice", tmp_path)
    assert not (tmp_path / "out.spice").exists()


def test_corrected_netlist_is_refused(tmp_path):
    corrected = tmp_path / "corrected.spice"
    corrected.write_text(mim.HEADER + "\n" + (CASES / "mim_lone.spice").read_text())
    with pytest.raises(mim.MimError, match=r"not a netlist extracted by Magic"):
        mim.correct(corrected, tmp_path / "out.spice", tmp_path / "units", PDK_ROOT)


def test_missing_file_fails_from_the_command_line(tmp_path):
    missing = tmp_path / "none.spice"
    print(f"running javrel.mim on {missing}")
    result = subprocess.run([sys.executable, "-m", "javrel.mim", str(missing), str(tmp_path / "out.spice")],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stderr.strip())
    assert result.returncode == 1
    assert result.stderr.strip() == f"mim: error: {missing}: no such netlist"
