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
NETLIST = ROOT / "build" / "xschem" / "sprb.spice"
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


# Netlist against the tool

def netlist():
    """Cards of the sprb netlist that xschem writes, continuation lines joined."""
    print(f"running make {NETLIST.relative_to(ROOT)}")
    done = subprocess.run(["make", "-s", str(NETLIST.relative_to(ROOT))], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return NETLIST.read_text().replace("\n+", " ").splitlines()


def instances(cards):
    """name -> (nets, model, parameters) of every subcircuit call inside .subckt sprb."""
    found = {}
    for card in cards:
        words = card.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        at = next(index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
        parameters = dict(word.split("=", 1) for word in words[at + 1:] if "=" in word)
        assert words[0] not in found, f"{words[0]} twice"
        found[words[0]] = (words[1:at], words[at], parameters)
    return found


def test_netlist_matches_tool():
    bank = sprb.size(40e3, 40, 1.5, 4)
    counts = sprb.units(bank)
    parts = instances(netlist())
    print(f"{NETLIST.name}: {len(parts)} instances")

    # Group unit resistors by segment and check that each is one unit
    resistors = {name: part for name, part in parts.items() if "res_high" in part[1]}
    groups = {}
    for name, (nets, model, parameters) in resistors.items():
        assert model == "sky130_fd_pr__res_high_po_0p69", name
        assert parameters.get("mult", "1") == "1" and parameters.get("m", "1") == "1", name
        group = re.fullmatch(r"XR(\w+?)\[\d+\]", name)[1]
        minus, plus, body = nets
        assert body == "vss", name
        groups.setdefault(group, []).append((parameters["L"], (plus, minus)))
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


def test_netlist_switch_bits():
    bank = sprb.size(40e3, 40, 1.5, 4)
    cards = netlist()
    parts = instances(cards)
    gates = {name[1:]: part for name, part in parts.items() if "fet" in part[1]}
    assert all(parameters.get("mult", "1") == "1" and parameters.get("m", "1") == "1"
               for _, _, parameters in gates.values())

    # Each NMOS switch takes its own bit and joins the nets of its segment or branch
    ends = ["b", "n1", "n2", "x"]
    for index in range(bank.segments):
        drain, gate, source, body = gates[f"MC{index}_n"][0]
        assert gate == f"trim_coarse[{index}]"
        assert {drain, source} == {ends[index], ends[index + 1]}
    for index in range(bank.m):
        drain, gate, source, body = gates[f"MF{index}_n"][0]
        assert gate == f"trim_fine[{index}]"
        assert {drain, source} == {"x", f"p{index}"}
    assert len([name for name in gates if re.fullmatch(r"MC\d_n", name)]) == bank.segments
    assert len([name for name in gates if re.fullmatch(r"MF\d_n", name)]) == bank.m

    # Fine switches scale with their branch conductance
    widths = [float(gates[f"MF{index}_n"][2]["W"]) for index in range(bank.m)]
    print("fine switch widths:", widths)
    assert widths == sorted(widths) and widths[-1] > widths[0]

    # Trim buses on the symbol and on the subcircuit
    symbol = SYMBOL.read_text()
    assert f"trim_coarse[{bank.segments - 1}:0]" in symbol and f"trim_fine[{bank.m - 1}:0]" in symbol
    ports = next(card for card in cards if card.startswith(".subckt sprb ")).split()[2:]
    for bus, width in (("trim_coarse", bank.segments), ("trim_fine", bank.m)):
        assert [port for port in ports if port.startswith(bus + "[")] == [f"{bus}[{bit}]" for bit in reversed(range(width))]
