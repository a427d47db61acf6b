"""Trim search deck for the command benches"""
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from javrel import trim  # noqa: E402

F_TARGET = trim.TARGET_HZ
BENCH = ROOT / "bench"


def include(name):
    """Include line for one of the measurement pieces in bench/."""
    return f".include {BENCH / name}"


def corner(name):
    """Control lines that run the corner's sweep and leave the -3 dB frequency of v(outp)-v(outn) in name."""
    return f"""set corner_response = "v(outp) - v(outn)"
{include("corner.inc")}
if fc le 0
  echo "corner: no -3 dB frequency found"
  quit 1
end
let {name} = fc"""


def search(ratios, target_hz=F_TARGET, fmid="fmid"):
    """Control lines that pick the code whose f(t)/f(64) lies nearest to target over the vector fmid, into code and clamped."""
    values = " ".join(f"{value:.9f}" for value in ratios)
    return f"""compose ratio values {values}
let target = {target_hz}/{fmid}
let code = 0
let error = 1e9
let t = 0
while t < length(ratio)
  let miss = abs(ratio[t] - target)
  if miss < error
    let error = miss
    let code = t
  end
  let t = t + 1
end
let clamped = (target lt ratio[0]) + (target gt ratio[length(ratio) - 1])"""


# Program the code held in the vector code, at the level in trim_level
PROGRAM = include("program.inc")


def conditions(vdd, temp):
    """Control lines that set the supply, the input common mode and the temperature without a reset."""
    return f"""alter Vdd dc = {vdd}
alter Vcm dc = {vdd / 2}
let trim_level = {vdd}
option temp = {temp}"""


# The cells that signoff supplies come before javrel.spice, whose includes bring
# the schematic copies of the same cells again. ngspice keeps the first
# definition of a subcircuit, so the supplied ones, the extracted integ_in
# among them, are the ones simulated (tests/test_benches.py checks this).
DECK = """Javrel {name} bench
.include "{header}"
.include "{netlist}"
.include "{root}/spice/javrel.spice"

* Every operating point of the filter needs gmin stepping, so the plain Newton
* attempt before it is skipped. KLU is the faster solver here.
.options klu noopiter

* Supply, bias current and trim word at mid code
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Ibias vdd ibias 10u
Vc2 c2 0 0
Vc1 c1 0 {{vdd}}
Vc0 c0 0 {{vdd}}
Vf4 f4 0 0
Vf3 f3 0 0
Vf2 f2 0 0
Vf1 f1 0 0
Vf0 f0 0 0

* Legendre mode, enabled
Vmode mode 0 0
Venable enable 0 {{vdd}}

* Input through 1 kOhm per side about vdd/2
Vcm cmin 0 {{vdd/2}}
{source}
Rsp sp inp 1k
Rsn sn inn 1k

Xdut inp inn outp outn c2 c1 c0 f4 f3 f2 f1 f0 mode enable ibias vcm_monitor vdd vss javrel

* ADC sampling capacitors
Clp outp 0 2p
Cln outn 0 2p
{extra}
.control
save outp outn {saves}
{body}
.endc
.end
"""

TRIM = """
* Measure the corner at mid code, 27 C and 1.8 V, as the tester does
{tester}
alter Vmode dc = 0
let code = 64
{program}
{corner}
let fmid_khz = fmid/1e3
print fmid_khz

* Pick the code whose f(t)/f(64) lies nearest to 500 kHz/f_mid
{search}
print code clamped

* Program the code at the point's supply and temperature
{point}
{program}
"""


def point():
    """Supply and temperature of the point that signoff runs, from its environment."""
    return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])


# The same procedure in Bessel mode, with its own mid-code corner and code
BESSEL_TRIM = """
* Measure the Bessel corner at mid code, 27 C and 1.8 V
{tester}
alter Vmode dc = $&trim_level
let code = 64
{program}
{corner}
let bessel_fmid_khz = bessel_fmid/1e3
print bessel_fmid_khz

* Pick the Bessel code from the same table
{search}
let bessel_code = code
let bessel_clamped = clamped
print bessel_code bessel_clamped

* Program it at the point's supply and temperature
{point}
alter Vmode dc = $&trim_level
{program}
"""


def bessel_trim_lines(table):
    """Control lines of the production trim in Bessel mode, which leave the filter at the point's conditions."""
    vdd, temp = point()
    return BESSEL_TRIM.format(tester=conditions(1.8, 27), program=PROGRAM, corner=corner("bessel_fmid"),
                              search=search(table, fmid="bessel_fmid"), point=conditions(vdd, temp))


def trim_lines(table):
    """Control lines of the production trim, which leave the filter at the point's conditions."""
    vdd, temp = point()
    return TRIM.format(tester=conditions(1.8, 27), program=PROGRAM, corner=corner("fmid"),
                       search=search(table), point=conditions(vdd, temp))


def deck(name, source, body, extra="", saves=""):
    """Deck text around the cells that signoff supplies."""
    return DECK.format(name=name, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                       root=ROOT, source=source, extra=extra, saves=saves, body=body)


def simulate(name, text):
    """Run one deck with ngspice in the run folder, echo its output, and fail on any error."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    path = folder / f"{name}.spice"
    path.write_text(text)
    print(f"{name}: running {path}", flush=True)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    print(done.stdout, flush=True)
    failed = [line for line in (done.stdout + done.stderr).splitlines()
              if "failed!" in line or line.lstrip().lower().startswith("error")]
    if done.returncode != 0 or failed:
        print(done.stderr, file=sys.stderr)
        sys.exit(f"{name}: ngspice exited with {done.returncode}" + "".join(f"\n  {line}" for line in failed))
    return done.stdout


def run(name, source, measure, extra="", saves=""):
    """Trim the filter as the tester does, then run measure at the point's conditions."""
    table = trim.load_table()
    return simulate(name, deck(name, source, trim_lines(table) + "\n" + measure, extra, saves))
