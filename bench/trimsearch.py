"""Trim search deck for the command benches"""
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from javrel import trim  # noqa: E402

F_TARGET = 500e3


def corner(gain_name, corner_name):
    """Control lines that measure the -3 dB frequency of v(outp)-v(outn) against its 1 kHz gain."""
    return f"""ac dec 100 1k 3meg
let gain = db(v(outp) - v(outn))
meas ac {gain_name} find gain at=1k
let gain_rel = gain - {gain_name}
meas ac {corner_name} when gain_rel=-3.0103 fall=1"""


def search(ratios, target_hz=F_TARGET):
    """Control lines that pick the code whose R(t)/R(64) lies nearest to fmid/target, into code and clamped."""
    values = " ".join(f"{value:.6f}" for value in ratios)
    return f"""compose ratio values {values}
let target = fmid/{target_hz}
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
let clamped = (target gt ratio[0]) + (target lt ratio[length(ratio) - 1])"""


# Thermometer coarse bits from the b end, binary fine bits
PROGRAM = """let coarse = floor(code/32)
let fine = code - 32*coarse
let b = coarse ge 3
alterparam tc2 = $&b
let b = coarse ge 2
alterparam tc1 = $&b
let b = coarse ge 1
alterparam tc0 = $&b
let b = floor(fine/16)
alterparam tf4 = $&b
let b = floor(fine/8) - 2*floor(fine/16)
alterparam tf3 = $&b
let b = floor(fine/4) - 2*floor(fine/8)
alterparam tf2 = $&b
let b = floor(fine/2) - 2*floor(fine/4)
alterparam tf1 = $&b
let b = fine - 2*floor(fine/2)
alterparam tf0 = $&b"""


def harmonics(start, stop):
    """Control lines that give hd3_dbc from the products over [start, stop], a whole number of periods."""
    return f"""meas tran s1_int integ v(s1) from={start} to={stop}
meas tran c1_int integ v(c1q) from={start} to={stop}
meas tran s3_int integ v(s3) from={start} to={stop}
meas tran c3_int integ v(c3q) from={start} to={stop}
let hd3_dbc = 20*log10(sqrt(s3_int^2 + c3_int^2)/sqrt(s1_int^2 + c1_int^2))"""


def products(frequency):
    """B sources that multiply v(dm) with the first and third harmonics of frequency."""
    omega = f"{6.283185307179586 * frequency:.10g}"
    return f"""Bs1 s1 0 V = v(dm)*sin({omega}*time)
Bc1 c1q 0 V = v(dm)*cos({omega}*time)
Bs3 s3 0 V = v(dm)*sin(3*{omega}*time)
Bc3 c3q 0 V = v(dm)*cos(3*{omega}*time)"""


DECK = """Javrel {name} bench
.include "{header}"
.include "{netlist}"
.include "{root}/spice/javrel.spice"
.param tc2=0 tc1=1 tc0=1 tf4=0 tf3=0 tf2=0 tf1=0 tf0=0

* Supply, bias current and trim word
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Ibias vdd ibias 10u
Vc2 c2 0 {{tc2*vdd}}
Vc1 c1 0 {{tc1*vdd}}
Vc0 c0 0 {{tc0*vdd}}
Vf4 f4 0 {{tf4*vdd}}
Vf3 f3 0 {{tf3*vdd}}
Vf2 f2 0 {{tf2*vdd}}
Vf1 f1 0 {{tf1*vdd}}
Vf0 f0 0 {{tf0*vdd}}

* Input through 1 kOhm per side at vdd/2
{source}
Rsp sp inp 1k
Rsn sn inn 1k

Xdut inp inn outp outn c2 c1 c0 f4 f3 f2 f1 f0 ibias vcm_monitor vdd vss javrel

* ADC sampling capacitors
Clp outp 0 2p
Cln outn 0 2p
{extra}
.control
save outp outn {saves}

* Measure the corner at mid code, 27 C and 1.8 V, as the tester does
alterparam vdd=1.8
reset
option temp=27
{corner}
let fmid_khz = fmid/1e3
print fmid_khz

* Pick the code whose R(t)/R(64) lies nearest to f_mid/500 kHz
{search}
print code clamped

* Program the code
{program}

* Return to the point's supply and temperature
alterparam vdd={vdd_point}
reset
{measure}
.endc
.end
"""


def run(name, source, measure, extra="", saves=""):
    """Write the deck, run ngspice once, and echo its figures."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    table = trim.load_table(ROOT / "javrel" / "code_table.csv")
    deck = DECK.format(name=name, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                       root=ROOT, source=source, extra=extra, saves=saves, corner=corner("g0", "fmid"),
                       search=search(table), program=PROGRAM, vdd_point=os.environ["SIGNOFF_VDD"], measure=measure)
    path = folder / f"{name}.spice"
    path.write_text(deck)
    print(f"{name}: running {path}", flush=True)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    print(done.stdout)
    failed = [line for line in (done.stdout + done.stderr).splitlines()
              if "failed!" in line or line.lstrip().lower().startswith("error")]
    if done.returncode != 0 or failed:
        print(done.stderr, file=sys.stderr)
        sys.exit(f"{name}: ngspice exited with {done.returncode}" + "".join(f"\n  {line}" for line in failed))
