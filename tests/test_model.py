"""Real-number model, its testbench, its sweep harness and its measurement"""
import math
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from javrel import ladder

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
DESIGN = ROOT / "tests" / "cases" / "model_design.params"
FAULTS = sorted((ROOT / "tests" / "faults").glob("model_*.patch"))
SLICES = ((0, 31), (32, 63), (64, 95), (96, 127))


def compile_sv(tmp_path, name, sources, top=None):
    """Compile with Icarus and return the vvp file."""
    output = tmp_path / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-I", str(MODEL), "-o", str(output)]
    if top:
        command += ["-s", top]
    command += [str(source) for source in sources]
    print("compiling", name)
    done = subprocess.run(command, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return output


def run_vvp(program, *arguments, timeout=600):
    done = subprocess.run(["vvp", "-n", str(program), *arguments], capture_output=True, text=True, timeout=timeout)
    return done.returncode, done.stdout + done.stderr


def model_sources(model=MODEL / "javrel.sv"):
    return [MODEL / "javrel_measure.sv", model]


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    return compile_sv(tmp_path_factory.mktemp("tb"), "javrel_tb", model_sources() + [MODEL / "javrel_tb.sv"])


@pytest.fixture(scope="module")
def sweep(tmp_path_factory):
    return compile_sv(tmp_path_factory.mktemp("sweep"), "javrel_sweep", model_sources() + [MODEL / "javrel_sweep.sv"])


# Measurement against known answers
def test_measurement_known_answers(tmp_path):
    program = compile_sv(tmp_path, "measure_cases", [MODEL / "javrel_measure.sv", ROOT / "tests" / "model" / "measure_cases.sv"])
    code, output = run_vvp(program)
    print(output)
    assert code == 0
    results = {}
    for line in output.splitlines():
        if line.startswith("case "):
            _, name, kind, rest = line.split(" ", 3)
            results[name] = (kind, rest)

    # Corners within 2e-4, tones within 1e-6
    expected = {
        "rc_1us": ("fc", 1 / (2 * math.pi * 1e-6)),
        "rc_2us": ("fc", 1 / (2 * math.pi * 2e-6)),
        "rc_1us_falling": ("fc", 1 / (2 * math.pi * 1e-6)),
        "butterworth_300k": ("fc", 300e3),
        "butterworth_600k": ("fc", 600e3),
        "tone_50k": ("amplitude", 0.3),
        "tone_2m": ("amplitude", 1.5e-3),
    }
    for name, (kind, value) in expected.items():
        assert results[name][0] == kind, f"{name}: {results[name]}"
        measured = float(results[name][1])
        tolerance = 2e-4 if kind == "fc" else 1e-6
        print(f"{name}: {measured:.6g} against {value:.6g}")
        assert abs(measured / value - 1) < tolerance, name

    # Responses with no answer fail
    for name, reason in (("flat", "does not fall"), ("unsettled", "not settled"), ("no_step", "no step"),
                         ("too_short", "samples"), ("tone_partial", "whole number")):
        assert results[name][0] == "error" and reason in results[name][1], f"{name}: {results[name]}"


def integrator_corner(r_in, r_f, c, tau, rz):
    """-3 dB frequency of one integrator with an ideal op-amp, fed back through R_f."""
    def gain(frequency):
        s = 2j * math.pi * frequency
        lag = 1 / (1 + s * tau)
        feedback = rz + 1 / (s * c)
        return abs(r_f / r_in * lag * feedback / (r_f + lag * feedback))

    target = gain(1.0) / math.sqrt(2)
    low, high = 1e3, 1e3
    while gain(high) >= target:
        low, high = high, 1.1 * high
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (low, middle) if gain(middle) < target else (middle, high)
    return low


# One integrator of the model against its own pole
@pytest.mark.parametrize("r_in, r_f, c, tau, rz", [
    (50e3, 50e3, 10e-12, 0.0, 0.0),
    (25e3, 50e3, 10e-12, 0.0, 0.0),
    (50e3, 100e3, 10e-12, 0.0, 0.0),
    (50e3, 50e3, 10e-12, 50e-9, 1e3),
])
def test_integrator_known_answer(tmp_path, r_in, r_f, c, tau, rz):
    program = compile_sv(tmp_path, "integrator_case", model_sources() + [ROOT / "tests" / "model" / "integrator_case.sv"],
                         top="integrator_case")
    code, output = run_vvp(program, f"+r_in={r_in}", f"+r_f={r_f}", f"+c={c}", f"+tau={tau}", f"+rz={rz}")
    print(output)
    assert code == 0
    values = dict(line.split(" ", 1) for line in output.splitlines() if line.startswith(("dc ", "fc ", "error ")))
    assert "error" not in values, values["error"]
    dc, fc = float(values["dc"]), float(values["fc"])
    expected = integrator_corner(r_in, r_f, c, tau, rz)
    print(f"dc {dc:.6f} against {-r_f / r_in:.6f}, fc {fc:.1f} Hz against {expected:.1f} Hz")
    assert abs(dc / (-r_f / r_in) - 1) < 1e-4
    assert abs(fc / expected - 1) < 1e-3


# Testbench on the design parameters
def test_testbench_passes(testbench):
    code, output = run_vvp(testbench, f"+javrel_params={DESIGN}")
    print(output)
    lines = output.strip().splitlines()
    assert lines[-1] == "PASS"
    assert code == 0
    assert [line for line in lines if line.startswith(("PASS", "FAIL"))] == ["PASS"]
    assert sum("trim pins unknown" in line for line in lines) == 2


# Broken models fail the testbench
@pytest.mark.parametrize("fault", FAULTS, ids=[fault.stem for fault in FAULTS])
def test_testbench_fails_a_broken_model(tmp_path, fault):
    copy = tmp_path / "model"
    copy.mkdir()
    shutil.copy(MODEL / "javrel.sv", copy / "javrel.sv")
    print("applying", fault.name)
    done = subprocess.run(["patch", "-p1", "-i", str(fault)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    program = compile_sv(tmp_path, "javrel_tb", model_sources(copy / "javrel.sv") + [MODEL / "javrel_tb.sv"])
    code, output = run_vvp(program, f"+javrel_params={DESIGN}")
    print(output)
    assert output.strip().splitlines()[-1].startswith("FAIL ")
    assert code != 0


def test_faults_exist():
    assert FAULTS, "no model fault in tests/faults"


def broken_files(tmp_path):
    """Parameter files that the model must refuse, each with the words of its refusal."""
    text = DESIGN.read_text()
    lines = text.splitlines()
    cases = {
        "garbled_value": (text.replace("r 5 ", "r 5 x", 1), "garbled"),
        "trailing_text": (text.replace("\nc 2 1.641000000e-11", "\nc 2 1.641000000e-11 F"), "garbled"),
        "unknown_name": (text + "q 1 2.0\n", "garbled"),
        "missing_r": ("\n".join(line for line in lines if not line.startswith("r 77 ")) + "\n", "missing"),
        "repeated": (text + "tau 3 1e-9\n", "repeated"),
        "code_out_of_range": (text + "r 128 4e4\n", "no code"),
        "negative_tau": (text.replace("tau 9 ", "tau 9 -"), "not negative"),
        "fast_tau": ("\n".join(line if not line.startswith("tau 9 ") else "tau 9 1e-10" for line in lines) + "\n",
                     "unstable"),
        "empty": ("", "missing"),
    }
    for name, (content, reason) in cases.items():
        path = tmp_path / f"{name}.params"
        path.write_text(content)
        yield name, path, reason
    yield "missing_file", tmp_path / "none.params", "cannot open"


# Missing and garbled parameter files stop the model
def test_bad_parameter_files_fail(tmp_path, testbench):
    for name, path, reason in broken_files(tmp_path):
        code, output = run_vvp(testbench, f"+javrel_params={path}", timeout=60)
        print(f"{name}: exit {code}: {output.strip().splitlines()[0] if output.strip() else ''}")
        assert code != 0, name
        assert "PASS" not in output and "FATAL" in output and reason in output, f"{name}: {output}"


# Sweep harness against the frequency-domain model at every code
@pytest.mark.slow
def test_sweep_matches_ladder(sweep):
    def run(codes):
        first, last = codes
        return run_vvp(sweep, f"+javrel_params={DESIGN}", f"+first={first}", f"+last={last}")

    print("sweeping codes 0 to 127 in", len(SLICES), "slices")
    with ThreadPoolExecutor(len(SLICES)) as pool:
        results = list(pool.map(run, SLICES))
    measured = {}
    for code, output in results:
        assert code == 0, output
        for line in output.splitlines():
            if line.startswith("fc "):
                _, index, hertz = line.split()
                measured[int(index)] = float(hertz)
    assert sorted(measured) == list(range(ladder.CODES))

    parameters = ladder.read(DESIGN)
    errors = {code: measured[code] / ladder.corner(parameters, code) - 1 for code in measured}
    worst = max(errors, key=lambda code: abs(errors[code]))
    print(f"worst fc error {100 * errors[worst]:+.4f}% at code {worst}")
    assert abs(errors[worst]) < 1e-3


# Sweep refuses a bad code range
def test_sweep_refuses_bad_range(sweep):
    code, output = run_vvp(sweep, f"+javrel_params={DESIGN}", "+first=5", "+last=200", timeout=60)
    assert code != 0 and "fc " not in output
