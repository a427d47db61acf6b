"""SPRB sizing tool"""
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from javrel import sprb

ROOT = Path(__file__).resolve().parent.parent
CASES = sorted((ROOT / "tests" / "cases").glob("sprb_*.txt"))
SCHEMATIC = ROOT / "xschem" / "sprb.sch"
SYMBOL = ROOT / "xschem" / "sprb.sym"


def read_case(path):
    values = {}
    for line in path.read_text().splitlines():
        line = line.split("#")[0].strip()
        if line:
            name, value = (part.strip() for part in line.split("=", 1))
            values[name] = [float(word) for word in value.split()]
    return values


def run_tool(*args):
    print("running javrel.sprb", *args)
    return subprocess.run([sys.executable, "-m", "javrel.sprb", *args], cwd=ROOT, capture_output=True, text=True)


# Hand-worked cases

@pytest.mark.parametrize("path", CASES, ids=[path.stem for path in CASES])
def test_hand_case(path):
    case = read_case(path)
    bank = sprb.size(case["ohms"][0], case["span"][0], case["step"][0], int(case["k"][0]))
    print(f"{path.name}: m = {bank.m}, p = {bank.p}, lines = {bank.segments}")
    for name in ("kl_fixed", "kl_min", "kl", "beta", "n_fixed", "segment"):
        assert getattr(bank, name) == pytest.approx(case[name][0], rel=1e-4), name
    for name in ("alpha", "m", "segments", "p"):
        assert getattr(bank, name) == int(case[name][0]), name
    assert bank.branches == pytest.approx(np.array(case["branches"]), rel=1e-6)

    counts = sprb.units(bank, case["unit"][0])
    assert counts["n_fixed"] == case["units_n_fixed"][0]
    assert counts["segment"] == case["units_segment"][0]
    assert counts["kl_fixed"] == case["units_kl_fixed"][0]
    assert counts["branches"] == [int(value) for value in case["units_branches"]]


def test_cli_prints_bits():
    done = run_tool("--ohms", "40e3", "--span", "40", "--step", "1.5", "--k", "4")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    for wanted in ("m = 5", "p = 2", "thermometer lines = 3", "units per bank = 338"):
        assert wanted in lines
    assert re.search(r"^R_kl/2\^4\s+19541\.7\s+10\s+20000\.0$", done.stdout, re.M)


def test_cli_unit_option():
    done = run_tool("--ohms", "40e3", "--span", "40", "--step", "1.5", "--unit", "1000")
    assert done.returncode == 0, done.stderr
    assert re.search(r"^R_Nfixed\s+18000\.0\s+18\s", done.stdout, re.M)


# Errors

@pytest.mark.parametrize("args, name", [
    (["--ohms", "40e3", "--step", "1.5"], "--span"),
    (["--ohms", "40e3", "--span", "0", "--step", "1.5"], "--span"),
    (["--ohms", "40e3", "--span", "-40", "--step", "1.5"], "--span"),
    (["--ohms", "40e3", "--span", "100", "--step", "1.5"], "--span"),
    (["--ohms", "0", "--span", "40", "--step", "1.5"], "--ohms"),
    (["--ohms", "-40e3", "--span", "40", "--step", "1.5"], "--ohms"),
    (["--ohms", "40e3", "--span", "40", "--step", "0"], "--step"),
    (["--ohms", "40e3", "--span", "40", "--step", "-1.5"], "--step"),
    (["--ohms", "40e3", "--span", "40", "--step", "1.5", "--k", "1"], "--k"),
    (["--ohms", "40e3", "--span", "40", "--step", "1.5", "--unit", "0"], "--unit"),
    (["--ohms", "40e3", "--span", "forty", "--step", "1.5"], "--span"),
])
def test_cli_rejects(args, name):
    done = run_tool(*args)
    assert done.returncode != 0
    message = done.stderr.strip()
    assert "\n" not in message and name in message, message
    assert done.stdout == ""


def test_size_rejects_missing_span():
    with pytest.raises(ValueError, match="--span"):
        sprb.size(40e3, None, 1.5, 4)


# Schematic against the tool

def instances(text):
    """(symbol, x, y, rotation, flip, attributes) of every component."""
    found = []
    for match in re.finditer(r"^C \{(\S+)\} (\S+) (\S+) (\S+) (\S+) \{(.*?)\}", text, re.M | re.S):
        attributes = dict(re.findall(r"(\w+)=(\"[^\"]*\"|\S+)", match[6]))
        found.append((match[1], float(match[2]), float(match[3]), int(match[4]), int(match[5]), attributes))
    return found


def test_schematic_matches_tool():
    bank = sprb.size(40e3, 40, 1.5, 4)
    counts = sprb.units(bank)
    parts = instances(SCHEMATIC.read_text())
    print(f"{SCHEMATIC.name}: {len(parts)} components")

    # Map label positions to nets
    nets = {(x, y): attributes["lab"] for symbol, x, y, _, _, attributes in parts if symbol == "lab_pin.sym"}

    # Group unit resistors by segment and check that each is one unit
    resistors = [part for part in parts if "res_high" in part[0]]
    groups = {}
    for symbol, x, y, rotation, flip, attributes in resistors:
        assert symbol == "sky130_fd_pr/res_high_po_0p69.sym"
        assert attributes.get("mult", "1") == "1" and "m" not in attributes
        assert (rotation, flip) == (0, 0)
        group = re.fullmatch(r"R(\w+?)_\d+", attributes["name"])[1]
        ends = (nets[(x, y - 30)], nets[(x, y + 30)])
        assert nets[(x - 20, y)] == "vss", attributes["name"]
        groups.setdefault(group, []).append((attributes["L"], ends))
    assert len({length for group in groups.values() for length, _ in group}) == 1

    # Each segment is one series chain of whole units between its nets
    expected = {f"seg{index}": (counts["segment"], ["b", "n1", "n2", "x"][index], ["n1", "n2", "x"][index])
                for index in range(bank.segments)}
    expected["par"] = (counts["kl_fixed"], "x", "y")
    expected["fix"] = (counts["n_fixed"], "y", "a")
    for index, units in enumerate(counts["branches"]):
        expected[f"br{index}"] = (units, f"p{index}", "y")
    assert sorted(groups) == sorted(expected)
    for group, (units, start, end) in expected.items():
        ends = [pair for _, pair in groups[group]]
        assert len(ends) == units, group
        links = {}
        for one, other in ends:
            links.setdefault(one, []).append(other)
            links.setdefault(other, []).append(one)
        walk, previous, steps = start, None, 0
        while walk != end:
            following = [net for net in links.get(walk, []) if net != previous]
            assert len(following) == 1, f"{group} branches at {walk}"
            previous, walk, steps = walk, following[0], steps + 1
        assert steps == units, group
    print("units per segment:", {group: len(groups[group]) for group in sorted(groups)})


def test_schematic_switch_bits():
    text = SCHEMATIC.read_text()
    bank = sprb.size(40e3, 40, 1.5, 4)
    parts = instances(text)
    nets = {(x, y): attributes["lab"] for symbol, x, y, _, _, attributes in parts if symbol == "lab_pin.sym"}
    gates = {attributes["name"]: attributes for symbol, x, y, _, _, attributes in parts if "fet" in symbol}
    assert all(attributes.get("mult", "1") == "1" for attributes in gates.values())

    # Each NMOS switch takes its own bit and joins the nets of its segment or branch
    places = {attributes["name"]: (x, y) for symbol, x, y, _, _, attributes in parts if "fet" in symbol}
    ends = ["b", "n1", "n2", "x"]
    for index in range(bank.segments):
        x, y = places[f"MC{index}_n"]
        assert nets[(x - 20, y)] == f"trim_coarse[{index}]"
        assert {nets[(x + 20, y - 30)], nets[(x + 20, y + 30)]} == {ends[index], ends[index + 1]}
    for index in range(bank.m):
        x, y = places[f"MF{index}_n"]
        assert nets[(x - 20, y)] == f"trim_fine[{index}]"
        assert {nets[(x + 20, y - 30)], nets[(x + 20, y + 30)]} == {"x", f"p{index}"}
    assert len([name for name in gates if re.fullmatch(r"MC\d_n", name)]) == bank.segments
    assert len([name for name in gates if re.fullmatch(r"MF\d_n", name)]) == bank.m

    # Fine switches scale with their branch conductance
    widths = [float(gates[f"MF{index}_n"]["W"]) for index in range(bank.m)]
    assert widths == sorted(widths) and widths[-1] > widths[0]
    symbol = SYMBOL.read_text()
    assert f"trim_coarse[{bank.segments - 1}:0]" in symbol and f"trim_fine[{bank.m - 1}:0]" in symbol
