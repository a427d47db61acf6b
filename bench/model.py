"""Model parameters and the model's corner against the transistors"""
import concurrent.futures
import os
import subprocess
import sys
import time
from pathlib import Path

import modelfit
import table
import trimsearch
from javrel import ladder

ROOT = trimsearch.ROOT

FILTER_CODES = (0, 64, 127)
PREDICTED_CODES = (0, 31, 32, 63, 64, 95, 96, 127)
PREDICTED_KHZ = (50, 2000)

# Design values, printed beside the fitted ones for reading
DESIGN_C_PF = (13.10, 16.41, 12.37, 9.07)
DESIGN_RZ = (527, 415, 550, 749)

# Banks that each integrator's output feeds outside its own cell in javrel.spice
LOAD_BANKS = (1, 2, 2, 1)
LOAD_PF = (0, 0, 0, 2)

SUPPLY = """Vdd vdd 0 {vdd}
Vss vss 0 0
Vmid mid 0 {vdd/2}
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0
Vf4 f4 0 0
Vf3 f3 0 0
Vf2 f2 0 0
Vf1 f1 0 0
Vf0 f0 0 0"""

TRIM = "c2 c1 c0 f4 f3 f2 f1 f0"

BANK = """Javrel bank per code
.include "{header}"
.include "{netlist}"

* Supply and trim pins
{supply}

* Bank alone, a driven and b held at vdd/2
Va a 0 dc {{vdd/2}} ac 1
Vb b 0 dc {{vdd/2}}
Xbank a b {trim} vdd vss sprb

.control
set wr_singlescale
set wr_vecnames
set appendwrite
set numdgt = 12
save i(vb)
let trim_level = {vdd}
let code = 0
while code lt {codes}
{program}
  * lin 3: ngspice gives a single point for lin 2
  ac lin 3 1k 500k
  let bank_y = i(vb)
  wrdata bank.txt bank_y
  set bank_plot = $curplot
  setplot const
  destroy $bank_plot
  let code = code + 1
end
echo "bank: {codes} codes written"
.endc
.end
"""

INTEGRATORS = """Javrel integrators in place, one at a time
.include "{header}"
.include "{netlist}"
.include "{root}/spice/javrel.spice"

* Supply, bias and trim pins
{supply}
Ibias vdd ibias 10u
Xbias ibias bias3 bias2 bias1 bias0 vcm vdd vss bias

* Differential drive about vdd/2 with no source resistance
Vdp dp 0 dc {{vdd/2}} ac 0.5
Vdn dn 0 dc {{vdd/2}} ac 0.5 180

* Each integrator driven at its first input, its other inputs at vdd/2
* (INT4's second input is its own output, as in the filter)
Xint1 dp dn mid mid y1p y1n y1p y1n cm1 cm1 vcm bias0 {trim} 0 vdd vss integ_in
Xint2 dp dn mid mid y2p y2n y2p y2n cm2 cm2 vcm bias1 {trim} 0 vdd vss integ stage=2
Xint3 dp dn mid mid y3p y3n y3p y3n cm3 cm3 vcm bias2 {trim} 0 vdd vss integ stage=3
Xint4 dp dn y4p y4n y4p y4n y4p y4n cm4 cm4 vcm bias3 {trim} 0 vdd vss integ stage=4

* Loads that each output drives in the filter
{loads}

.control
set wr_singlescale
set wr_vecnames
set numdgt = 12
save dp dn {saves}
let trim_level = {vdd}
let code = 64
{program}
ac lin 3 100 500k
let drive = v(dp) - v(dn)
{vectors}
wrdata integrators.txt drive {names}
echo "integrators: written"
.endc
.end
"""


def loads():
    """Bank a-terminals, with b at vdd/2, and capacitors on each integrator's outputs."""
    lines = []
    for stage, (banks, picofarads) in enumerate(zip(LOAD_BANKS, LOAD_PF), 1):
        for side in "pn":
            for index in range(1, banks + 1):
                lines.append(f"Xload{stage}{side}{index} y{stage}{side} mid {TRIM} vdd vss sprb")
            if picofarads:
                lines.append(f"Cload{stage}{side} y{stage}{side} 0 {picofarads}p")
    return "\n".join(lines)


def timed(label, function, *args):
    start = time.monotonic()
    result = function(*args)
    print(f"{label}: {time.monotonic() - start:.1f} s", flush=True)
    return result


def fail(message):
    sys.exit(f"model: {message}")


def folder():
    return Path(os.environ["SIGNOFF_DIR"])


def shown(path):
    """A path inside the project, relative to its root."""
    path = path.resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


# Measure the bank alone at every code
def bank_step():
    data = folder() / "bank.txt"
    data.unlink(missing_ok=True)
    vdd, _ = trimsearch.point()
    text = BANK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], supply=SUPPLY,
                       trim=TRIM, vdd=vdd, codes=ladder.CODES, program=trimsearch.PROGRAM)
    trimsearch.simulate("bank", text)
    blocks = modelfit.read_wrdata(data, ["bank_y"])
    if len(blocks) != ladder.CODES:
        fail(f"bank: {len(blocks)} codes in {data}, expected {ladder.CODES}")
    resistance, tau = [], []
    print("bank code  R (ohm)  tau (ns)")
    for code, block in enumerate(blocks):
        try:
            ohms, lag = modelfit.bank(modelfit.at(block, "bank_y", modelfit.BANK_LOW_HZ),
                                      modelfit.at(block, "bank_y", modelfit.BANK_HIGH_HZ))
        except modelfit.FitError as problem:
            fail(f"bank code {code}: {problem}")
        print(f"bank {code:3d} {ohms:10.2f} {lag * 1e9:8.4f}")
        resistance.append(ohms)
        tau.append(lag)
    return resistance, tau


# Fit each integrator's op-amp and feedback network at code 64
def integrator_step(resistance, tau):
    data = folder() / "integrators.txt"
    data.unlink(missing_ok=True)
    vdd, _ = trimsearch.point()
    names = [f"{kind}{stage}" for stage in range(1, 5) for kind in ("y", "g")]
    vectors = "\n".join(f"let y{stage} = v(y{stage}p) - v(y{stage}n)\nlet g{stage} = v(xint{stage}.vgn) - v(xint{stage}.vgp)"
                        for stage in range(1, 5))
    saves = " ".join(f"y{stage}p y{stage}n xint{stage}.vgp xint{stage}.vgn" for stage in range(1, 5))
    text = INTEGRATORS.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
                              supply=SUPPLY, trim=TRIM, loads=loads(), vdd=vdd, program=trimsearch.PROGRAM,
                              saves=saves, vectors=vectors, names=" ".join(names))
    trimsearch.simulate("integrators", text)
    blocks = modelfit.read_wrdata(data, ["drive"] + names)
    if len(blocks) != 1:
        fail(f"integrators: {len(blocks)} sweeps in {data}, expected 1")
    block = blocks[0]

    # Fit the op-amp, then the feedback network through the model's row
    fitted = {key: [] for key in ladder.STAGE_KEYS}
    mid = ladder.CODES // 2
    high = modelfit.FEEDBACK_HZ
    print("integrator  A0  GBW (MHz)  C (pF)  Rz (ohm)  design C (pF)  design Rz (ohm)")
    for stage in range(ladder.STAGES):
        gains = [-modelfit.at(block, f"y{stage + 1}", frequency) / modelfit.at(block, f"g{stage + 1}", frequency)
                 for frequency in (modelfit.OPAMP_LOW_HZ, high)]
        a0, gbw = modelfit.opamp(*gains)
        capacitance, rz = modelfit.feedback(stage, modelfit.at(block, f"y{stage + 1}", high),
                                            modelfit.at(block, "drive", high), a0, gbw, resistance[mid], tau[mid])
        print(f"INT{stage + 1} {a0:9.1f} {gbw / 1e6:8.3f} {capacitance * 1e12:8.4f} {rz:8.1f}"
              f" {DESIGN_C_PF[stage]:8.2f} {DESIGN_RZ[stage]:6d}")
        for key, value in zip(ladder.STAGE_KEYS, (a0, gbw, capacitance, rz)):
            fitted[key].append(value)
    return fitted


# Measure the whole filter's corner at three codes
def filter_step():
    output = trimsearch.simulate("filter", table.deck("filter", list(FILTER_CODES), table.sweep(FILTER_CODES)))
    corners = modelfit.parse_rows(output, "row", FILTER_CODES)
    for code in FILTER_CODES:
        print(f"filter {code} {corners[code]:.1f}")
    return corners


# Write the parameter file and compare its equations with the transistors
def parameter_step(resistance, tau, fitted, transistor):
    vdd, temp = trimsearch.point()
    runs = ", ".join(f"{name}.spice" for name in ("bank", "integrators", "filter"))
    kit = "".join(f", {key} {os.environ[f'SIGNOFF_{key.upper()}']}" for key in ("res", "cap")
                  if f"SIGNOFF_{key.upper()}" in os.environ)
    header = "\n".join([
        "Javrel model parameters from block simulations (bench/model.py)",
        f"corner {os.environ['SIGNOFF_CORNER']}, process {os.environ['SIGNOFF_PROCESS']}{kit},"
        f" vdd {vdd:g} V, temp {temp:g} C",
        f"runs {runs} in {shown(folder())}",
        "predictions: fc CODE (Hz) and gain_db KHZ at code 64, 1 kOhm source per side"])
    parameters = ladder.Parameters(r=resistance, tau=tau, header=header, **fitted).check()
    for code in PREDICTED_CODES:
        parameters.predictions[("fc", code)] = ladder.corner(parameters, code)
    for kilohertz in PREDICTED_KHZ:
        parameters.predictions[("gain_db", kilohertz)] = ladder.gain_db(parameters, 64, kilohertz * 1e3)
    path = folder() / "javrel.params"
    ladder.write(parameters, path)
    print(f"parameters: {path}")
    for kilohertz in PREDICTED_KHZ:
        print(f"predicted gain at {kilohertz} kHz: {parameters.predictions[('gain_db', kilohertz)]:.3f} dB")

    # Compare the equations' corner with the transistors' before any model runs
    predicted = {code: parameters.predictions[("fc", code)] for code in FILTER_CODES}
    print("ladder code  predicted (Hz)  transistors (Hz)  error (%)")
    for code in FILTER_CODES:
        print(f"ladder {code} {predicted[code]:.1f} {transistor[code]:.1f} {(predicted[code] / transistor[code] - 1) * 100:+.3f}")
    worst, _ = modelfit.fc_error_pct(predicted, transistor)
    print(f"ladder_error_pct = {worst:.4f}")
    return path


# The model, its corner measurement and the sweep harness, as mk/model.mk builds them
MODEL_SOURCES = ("model/javrel_measure.sv", "model/javrel.sv", "model/javrel_sweep.sv")


def icarus(path):
    """The SystemVerilog model's corner per code, from its Icarus sweep in four slices."""
    image = folder() / "sweep.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-I", "model", "-o", str(image), *MODEL_SOURCES],
                              cwd=ROOT, capture_output=True, text=True)
    print(compiled.stdout + compiled.stderr, flush=True)
    if compiled.returncode != 0:
        fail(f"iverilog exited with {compiled.returncode}")
    quarter = ladder.CODES // 4
    slices = [(first, first + quarter - 1) for first in range(0, ladder.CODES, quarter)]

    def sweep(first, last):
        return subprocess.run(["vvp", str(image), f"+javrel_params={path}", f"+first={first}", f"+last={last}"],
                              cwd=folder(), capture_output=True, text=True)

    with concurrent.futures.ThreadPoolExecutor(len(slices)) as pool:
        done = list(pool.map(lambda bounds: sweep(*bounds), slices))
    for (first, last), run in zip(slices, done):
        print(run.stdout + run.stderr, flush=True)
        if run.returncode != 0:
            fail(f"vvp codes {first} to {last} exited with {run.returncode}")
    return modelfit.parse_rows("\n".join(run.stdout for run in done), "fc", range(ladder.CODES))


def model_corners(path):
    print("model: SystemVerilog model in Icarus (model/javrel_sweep.sv)")
    return icarus(path)


def main():
    try:
        resistance, tau = timed("step 1, bank", bank_step)
        fitted = timed("step 2, integrators", integrator_step, resistance, tau)
        transistor = timed("step 3, filter", filter_step)
        path = timed("step 4, parameters", parameter_step, resistance, tau, fitted, transistor)
        model = timed("step 5, model", model_corners, path)

        error, code = modelfit.fc_error_pct(model, transistor)
        step, lower = modelfit.largest_step_pct(model)
    except (modelfit.FitError, ladder.ParameterError) as problem:
        fail(str(problem))
    for code_shown in FILTER_CODES:
        print(f"model {code_shown} {model[code_shown]:.1f}")
    print(f"worst corner error at code {code}, largest step from code {lower} to {lower + 1}")
    print(f"fc_error_pct = {error:.4f}")
    print(f"largest_step_pct = {step:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
