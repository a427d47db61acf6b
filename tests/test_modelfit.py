"""Known-answer tests of the model bench's fits and figures"""
import cmath
import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import model  # noqa: E402
import modelfit  # noqa: E402
from javrel import ladder  # noqa: E402

A0 = (768.0, 790.0, 2500.0, 790.0)
GBW = (31e6, 33.6e6, 20e6, 34.3e6)
C = (13.69e-12, 16.39e-12, 12.37e-12, 9.07e-12)
RZ = (291.0, 378.0, 550.0, 654.0)
R64 = 40.1e3
TAU64 = 1.66e-9


def opamp_gain(stage, frequency):
    return A0[stage] / (1 + 1j * frequency * A0[stage] / GBW[stage])


def stage_output(stage, frequency, drive=1.0):
    """Output of one integrator standing alone, solved from the row of ladder.response."""
    s = 2j * math.pi * frequency
    lag = 1 / (1 + s * TAU64)
    gain = opamp_gain(stage, frequency)
    feedback = RZ[stage] + 1 / (s * C[stage])
    driven, own, total = 0j, 0j, 0.0
    for index, (source, sign, scale) in enumerate(ladder.INPUTS[stage]):
        total += scale / R64
        if index == 0:
            driven += sign * drive * scale / R64
        elif source == stage:
            own += sign * scale / R64
    return -lag * driven / (lag * own + lag * total / gain + (1 + 1 / gain) / feedback)


# Bank
def test_bank_returns_resistance_and_lag():
    def admittance(frequency):
        return 1 / (R64 * (1 + 2j * math.pi * frequency * TAU64))

    resistance, tau = modelfit.bank(admittance(1e3), admittance(500e3))
    print(f"bank: R = {resistance:.1f} ohm, tau = {tau * 1e9:.4f} ns")
    assert resistance == pytest.approx(R64, rel=1e-3)
    assert tau == pytest.approx(TAU64, rel=1e-3)


def test_bank_fails_on_negative_conductance():
    with pytest.raises(modelfit.FitError):
        modelfit.bank(-1e-5 + 0j, 1e-5 + 0j)
    with pytest.raises(modelfit.FitError):
        modelfit.bank(complex(math.nan, 0), 1e-5 + 0j)


# Op-amp and feedback network
@pytest.mark.parametrize("stage", range(4))
def test_opamp_fit_returns_a0_and_gbw(stage):
    a0, gbw = modelfit.opamp(opamp_gain(stage, 100), opamp_gain(stage, 500e3))
    print(f"INT{stage + 1}: A0 = {a0:.2f}, GBW = {gbw / 1e6:.3f} MHz")
    assert a0 == pytest.approx(A0[stage], rel=1e-3)
    assert gbw == pytest.approx(GBW[stage], rel=1e-3)


def test_opamp_fit_fails_on_rising_gain():
    with pytest.raises(modelfit.FitError):
        modelfit.opamp(10 + 0j, 20 + 0j)
    with pytest.raises(modelfit.FitError):
        modelfit.opamp(10 + 0j, 0j)


@pytest.mark.parametrize("stage", range(4))
def test_feedback_fit_returns_c_and_rz(stage):
    # Fit the op-amp first, as the bench does
    a0, gbw = modelfit.opamp(opamp_gain(stage, 100), opamp_gain(stage, 500e3))
    output = stage_output(stage, 500e3)
    capacitance, rz = modelfit.feedback(stage, output, 1.0, a0, gbw, R64, TAU64)
    print(f"INT{stage + 1}: C = {capacitance * 1e12:.4f} pF, Rz = {rz:.2f} ohm")
    assert capacitance == pytest.approx(C[stage], rel=1e-3)
    assert rz == pytest.approx(RZ[stage], rel=1e-3)


def test_feedback_fit_fails_on_an_inductive_answer():
    output = -stage_output(1, 500e3)
    with pytest.raises(modelfit.FitError):
        modelfit.feedback(1, output, 1.0, A0[1], GBW[1], R64, TAU64)


# Figures
@pytest.mark.parametrize("model, code, worst", [
    ({0: 101.0, 64: 200.0, 127: 291.0}, 127, 3.0),
    ({0: 97.0, 64: 200.0, 127: 303.0}, 0, 3.0),
    ({0: 100.0, 64: 205.0, 127: 300.0}, 64, 2.5),
])
def test_fc_error_takes_the_worst_code(model, code, worst):
    transistor = {0: 100.0, 64: 200.0, 127: 300.0}
    found = modelfit.fc_error_pct(model, transistor)
    print(f"fc error: {found[0]:.3f}% at code {found[1]}")
    assert found[0] == pytest.approx(worst, rel=1e-9)
    assert found[1] == code


def test_fc_error_fails_on_a_missing_or_bad_code():
    transistor = {0: 100.0, 64: 200.0, 127: 300.0}
    for model in ({0: 100.0, 64: 200.0}, {0: 100.0, 64: math.nan, 127: 300.0}, {0: 100.0, 64: 0.0, 127: 300.0}):
        with pytest.raises(modelfit.FitError):
            modelfit.fc_error_pct(model, transistor)


def ramp(big_at, sign):
    """Corners rising 1% a code, with one step of 2% (sign 1) or -2% (sign -1) after big_at."""
    corners, value = [], 300e3
    for code in range(ladder.CODES):
        corners.append(value)
        value *= 1.02 if (sign > 0 and code == big_at) else (0.98 if code == big_at else 1.01)
    return corners


@pytest.mark.parametrize("big_at, sign", [(5, 1), (120, 1), (5, -1), (120, -1)])
def test_largest_step_takes_the_worst_pair(big_at, sign):
    step, lower = modelfit.largest_step_pct(ramp(big_at, sign))
    print(f"largest step: {step:.3f}% from code {lower}")
    assert lower == big_at
    assert step == pytest.approx(2.0, rel=1e-9)


def test_largest_step_fails_on_missing_or_bad_codes():
    with pytest.raises(modelfit.FitError):
        modelfit.largest_step_pct(ramp(5, 1)[:-1])
    corners = ramp(5, 1)
    corners[40] = math.inf
    with pytest.raises(modelfit.FitError):
        modelfit.largest_step_pct(corners)


# Tool output
def test_rows_are_read_in_any_order():
    text = "fc 2 3.1e5\nnoise\nfc 0 3.0e5\nfc 1 3.05e5\n"
    assert modelfit.parse_rows(text, "fc", range(3)) == {0: 3.0e5, 1: 3.05e5, 2: 3.1e5}


@pytest.mark.parametrize("text", [
    "fc 0 3e5\nfc 1 3e5\n",
    "fc 0 3e5\nfc 1 3e5\nfc 2 x\n",
    "fc 0 3e5\nfc 1 3e5\nfc 2 nan\n",
    "fc 0 3e5\nfc 1 3e5\nfc 2 -3e5\n",
    "fc 0 3e5\nfc 1 3e5\nfc 1 3e5\nfc 2 3e5\n",
    "fc 0 3e5\nfc 1 3e5\nfc 2\n",
])
def test_rows_fail_when_missing_or_garbled(text):
    with pytest.raises(modelfit.FitError):
        modelfit.parse_rows(text, "fc", range(3))


WRDATA = """ frequency           y                   y
 1.000000000000e+03  1.0e-03  -2.0e-06
 5.000000000000e+05  1.0e-03  -1.0e-03
"""


def test_wrdata_blocks(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(WRDATA + WRDATA)
    blocks = modelfit.read_wrdata(path, ["y"])
    assert len(blocks) == 2
    assert modelfit.at(blocks[1], "y", 500e3) == pytest.approx(1e-3 - 1e-3j)
    with pytest.raises(modelfit.FitError):
        modelfit.at(blocks[0], "y", 250e3)


@pytest.mark.parametrize("text", [
    "",
    WRDATA.replace(" y ", " z "),
    WRDATA.replace("-1.0e-03", "nan"),
    WRDATA.replace("-1.0e-03", "-1.0e-0x"),
    WRDATA.replace("  -2.0e-06", ""),
    WRDATA.splitlines()[1] + "\n",
])
def test_wrdata_fails_when_garbled(tmp_path, text):
    path = tmp_path / "data.txt"
    path.write_text(text)
    with pytest.raises(modelfit.FitError):
        modelfit.read_wrdata(path, ["y"])


def test_wrdata_fails_without_a_file(tmp_path):
    with pytest.raises(modelfit.FitError):
        modelfit.read_wrdata(tmp_path / "none.txt", ["y"])


# Bench
def test_loads_match_the_top():
    """Banks that each integrator's output feeds in other integrators, counted from the netlists."""
    text = (ROOT / "spice" / "javrel.spice").read_text().replace("\n+", " ")
    ports, banks = {}, {}
    for cell in ("integ_in", "integ"):
        body = (ROOT / "spice" / f"{cell}.spice").read_text().replace("\n+", " ")
        ports[cell] = re.search(rf"^\.subckt {cell} (.*)$", body, re.M)[1].split()
        banks[cell] = [line.split()[1] for line in body.splitlines() if line.split()[-1:] == ["sprb"]]
    instances = []
    for line in text.splitlines():
        fields = [field for field in line.split() if "=" not in field]
        if fields and fields[0].lower().startswith("xint"):
            cell = fields[-1]
            instances.append((int(fields[0][4:]), cell, dict(zip(ports[cell], fields[1:-1]))))
    for stage, _, nets in instances:
        output = nets["outp"]
        count = sum(banks[cell].count(port) for other, cell, others in instances if other != stage
                    for port, net in others.items() if net == output)
        print(f"INT{stage}: {output} feeds {count} banks outside its cell")
        assert model.LOAD_BANKS[stage - 1] == count
        assert model.loads().count(f" y{stage}p mid ") == count


FAKE_SWEEP = """module javrel_sweep;
  string params;
  int first, last;
  initial begin
    if (!$value$plusargs("javrel_params=%s", params) || !$value$plusargs("first=%d", first)
        || !$value$plusargs("last=%d", last)) $fatal(1, "missing plusargs");
    for (int code = first; code <= last; code++) $display("fc %0d %e", code, 3.0e5 * (1.0 + 0.01 * code));
  end
endmodule
"""


def test_icarus_sweep_is_joined_from_its_slices(tmp_path, monkeypatch):
    (tmp_path / "model").mkdir()
    (tmp_path / "model" / "javrel.sv").write_text("module javrel;\nendmodule\n")
    (tmp_path / "model" / "javrel_measure.sv").write_text("package javrel_measure;\nendpackage\n")
    (tmp_path / "model" / "javrel_sweep.sv").write_text(FAKE_SWEEP)
    monkeypatch.setattr(model, "ROOT", tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    corners = model.model_corners(tmp_path / "javrel.params")
    assert corners[0] == pytest.approx(3.0e5, rel=1e-6)
    assert corners[127] == pytest.approx(3.0e5 * 2.27, rel=1e-6)
    (tmp_path / "model" / "javrel_sweep.sv").write_text(FAKE_SWEEP.replace("code <= last", "code < last"))
    with pytest.raises(modelfit.FitError):
        model.model_corners(tmp_path / "javrel.params")
