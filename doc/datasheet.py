"""Datasheet tables from the recorded runs"""
import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from javrel import trim  # noqa: E402

DATASHEET = ROOT / "doc" / "datasheet.md"
RUNS = ROOT / "doc" / "runs"
CORNERS = ("tt", "slow", "fast")
UNITS = {"uV": "µV", "us": "µs", "deg": "°", "%": "%", "kHz": "kHz", "dB": "dB", "dBc": "dBc", "mA": "mA",
         "mV": "mV"}

# Short names of the rows, in the order of the tables
RESULTS = {
    "passband_gain": "Passband gain at 50 kHz, tt, at mid code (t = 64), untrimmed",
    "passband_gain_corners": "Passband gain at 50 kHz, every corner, at mid code (t = 64), untrimmed",
    "stopband_rejection": "Rejection of 2 MHz against 50 kHz, at mid code (t = 64), untrimmed",
    "startup": "Start-up from the supply ramp, at mid code (t = 64), untrimmed",
    "dm_loop_stability": "DM loop phase margin, least of four op-amps",
    "cm_loop_stability": "CM loop phase margin, least of four op-amps",
    "closed_filter_settling": "Step settling to 1%, at mid code (t = 64), untrimmed",
    "trimmed_corner": "Trimmed −3 dB frequency, 27 °C, 1.62 to 1.98 V",
    "trimmed_corner_mismatch": "Trimmed −3 dB frequency, mismatch at tt",
    "trim_reach_down": "Trim reach below the mid-code corner",
    "trim_reach_up": "Trim reach above the mid-code corner",
    "trim_step": "Largest step across a coarse boundary",
    "trim_step_mismatch": "Largest step across a coarse boundary, mismatch at tt",
    "noise": "Input-referred noise, 1 kHz to 500 kHz, slow, 105 °C",
    "noise_stretch": "The same, stretch limit",
    "hd3": "HD3, 1 Vppd at 50 kHz, trimmed",
    "hd3_stretch": "The same, stretch limit",
    "supply_current": "Idle supply current, tt",
}
OWN = {
    "bank_linearity": "Bank HD3 alone, ±0.25 V",
    "opamp_return_to_vcm": "Op-amp return to vcm from 0 V",
    "filter_return_to_vcm": "Whole filter return to vcm from 0 V",
    "vcm_settling": "vcm settling after the supply ramp",
    "boundary_step_excess": "Coarse-boundary step against the bank's own step",
    "passband_shape": "Passband shape against optimum-L, −40 to 105 °C, every supply",
    "stopband_shape": "Stopband shape against optimum-L (stretch)",
    "table_error": "Code table error, 27 °C, 1.8 V",
    "trimmed_corner_mismatch_corners": "Trimmed corner, mismatch at slow and fast",
    "trim_step_mismatch_corners": "Coarse-boundary step, mismatch at slow and fast",
    "output_offset": "DC output offset, mismatch at tt",
    "output_common_mode": "DC output common mode against vcm, mismatch at tt",
}
MODEL = {
    "model_agreement": "Model corner against the transistors, t = 0, 64, 127",
    "trim_step_model": "Largest step over all 128 codes, model",
}


class RecordError(ValueError):
    pass


def load_rows():
    """Every row of the sign-off configuration, with its limits."""
    rows = {}
    for path in (ROOT / "signoff" / "javrel.limits.toml", ROOT / "signoff" / "javrel.toml"):
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            rows[spec["name"]] = spec
    return rows


def load_values(name):
    """A recorded run's values.csv, as (row, corner, settings, value, unit) tuples."""
    path = RUNS / f"{name}.csv"
    if not path.is_file():
        raise RecordError(f"{path}: no such run record")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows or set(rows[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise RecordError(f"{path}: not a signoff values.csv")
    found = []
    for row in rows:
        words = row["where"].split()
        if not words:
            raise RecordError(f"{path}: row {row['row']} has no corner")
        try:
            value = float(row["value"])
        except ValueError:
            raise RecordError(f"{path}: row {row['row']} has the value {row['value']!r}") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}: row {row['row']} has the value {value}")
        found.append((row["row"], words[0], " ".join(words[1:]), value, row["unit"]))
    return found


def limit_text(spec):
    unit = UNITS.get(spec.get("unit", ""), spec.get("unit", ""))
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g} {unit}"
    if "min" in spec:
        return f"≥ {spec['min']:g} {unit}".replace(" °", "°")
    return f"≤ {spec['max']:g} {unit}".replace(" °", "°")


def number(value):
    return f"{value:.3g}" if abs(value) < 10 else f"{value:.1f}"


def span(values):
    low, high = min(values), max(values)
    return number(low) if number(low) == number(high) else f"{number(low)} to {number(high)}"


def failed(spec, value):
    return ("min" in spec and value < spec["min"]) or ("max" in spec and value > spec["max"])


def cell(spec, records, corner, samples):
    """One table cell: the figures of a row at a corner, with or without the mismatch samples."""
    values = [value for row, where, settings, value, _ in records
              if row == spec["name"] and where == corner and ("sample" in settings) == samples]
    if not values:
        return "not run"
    text = span(values)
    misses = [value for value in values if failed(spec, value)]
    if misses:
        text += " **unmet**" if not spec.get("stretch") else " unmet (stretch)"
    return text


def corners_text(spec, records, samples=False):
    """The row's figures at tt, slow and fast; a dash where the row is not judged at a corner."""
    if "samples" in spec:
        return "—"
    judged = spec.get("corners", CORNERS)
    return ", ".join(cell(spec, records, corner, samples) if corner in judged else "—" for corner in CORNERS)


def table(rows, names, runs, columns):
    """A markdown results table: row, limit, then one column per run and kind."""
    header = "| Row | Limit | " + " | ".join(title for title, _, _ in columns) + " |"
    lines = [header, "|" + "---|" * (2 + len(columns))]
    for name, label in names.items():
        spec = rows[name]
        cells = []
        for _, run, samples in columns:
            cells.append(corners_text(spec, runs[run], samples) if not samples else mismatch_text(spec, runs[run]))
        lines.append(f"| {label} | {limit_text(spec)} | " + " | ".join(cells) + " |")
    return lines


def mismatch_text(spec, records):
    found = []
    for corner in CORNERS:
        text = cell(spec, records, corner, True)
        if text != "not run":
            found.append(f"{corner} {text}")
    return ", ".join(found) if found else "—"


def trim_table():
    """The code table in full, eight codes a line."""
    ratio = trim.load_table()
    lines = ["| t | +0 | +1 | +2 | +3 | +4 | +5 | +6 | +7 |", "|---|" + "---|" * 8]
    for start in range(0, trim.CODES, 8):
        lines.append(f"| {start} | " + " | ".join(f"{ratio[code]:.4f}" for code in range(start, start + 8)) + " |")
    return lines


def values_of(records, name, corner=None, samples=False, **settings):
    """Values of a row, optionally at one corner and with given settings ('temp': '105')."""
    found = []
    for row, where, text, value, _ in records:
        if row != name or (corner and where != corner) or ("sample" in text) != samples:
            continue
        words = dict(word.split("=", 1) for word in text.split() if "=" in word)
        if all(words.get(key) == str(wanted) for key, wanted in settings.items()):
            found.append(value)
    return found


def need(values, what):
    if not values:
        raise RecordError(f"no figures for {what}")
    return values


def budget(records, run, mismatch_run):
    """Error budget of the trimmed corner, each term from its row in the run."""
    ratio = trim.load_table()
    steps = [abs(ratio[code + 1] / ratio[code] - 1) * 100 for code in range(trim.CODES - 1)]
    quantisation = max(steps) / 2
    table_error = max(need(values_of(records, "table_error"), "table_error"))
    supply = 0.0
    mismatch = 0.0
    for corner in CORNERS:
        nominal = need(values_of(records, "trimmed_corner", corner, vdd=1.8), f"trimmed_corner at {corner}")[0]
        for value in need(values_of(records, "trimmed_corner", corner), f"trimmed_corner at {corner}"):
            supply = max(supply, abs(value / nominal - 1) * 100)
        for name in ("trimmed_corner_mismatch", "trimmed_corner_mismatch_corners"):
            for value in values_of(records, name, corner, samples=True):
                mismatch = max(mismatch, abs(value / nominal - 1) * 100)
    tester = 0.5
    total = quantisation + table_error + supply + mismatch + tester
    trimmed = [value for name in ("trimmed_corner", "trimmed_corner_mismatch", "trimmed_corner_mismatch_corners")
               for samples in (False, True) for value in values_of(records, name, samples=samples)]
    worst = max(abs(value / 500 - 1) * 100 for value in need(trimmed, "the trimmed corner"))
    return [
        "| Term | Figure | Source |",
        "|---|---|---|",
        f"| Quantisation, half the largest step of the code table | ±{quantisation:.2f}% | javrel/code_table.csv |",
        f"| Code table against the die, worst corner (row table_error) | ±{table_error:.2f}% | run {run} |",
        f"| Supply, 1.62 to 1.98 V against 1.8 V, trimmed, worst corner | ±{supply:.2f}% | run {run} |",
        f"| Mismatch, 10 samples at tt, slow and fast, against the nominal die | ±{mismatch:.2f}% | run {mismatch_run} |",
        f"| Tester's measurement of f_mid (assumed, not measured here) | ±{tester:.2f}% | assumption |",
        f"| Sum | ±{total:.2f}% | against ±3% |",
        f"| Worst trimmed corner simulated, every corner, supply and sample | {worst:.2f}% from 500 kHz | runs {run} and {mismatch_run} |",
    ]


def drift(records, log, run):
    """Untrimmed corner, the trim's code and the drift, per corner."""
    nominal, mismatch = trim_lines(log)
    lines = ["| Corner | Untrimmed corner | Over mismatch | Code picked | Drift at −40 °C | Drift at 105 °C |",
             "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        if corner not in nominal:
            raise RecordError(f"{log}: no trimmed line at {corner}, 27 C and 1.8 V")
        cold = need(values_of(records, "trimmed_drift", corner, temp=-40), f"trimmed_drift at {corner}, -40 C")
        hot = need(values_of(records, "trimmed_drift", corner, temp=105), f"trimmed_drift at {corner}, 105 C")
        spread = mismatch.get(corner)
        lines.append(f"| {corner} | {float(nominal[corner]['fmid_khz']):.1f} kHz | "
                     + (f"{spread['fmid_khz'].replace('..', ' to ')} kHz (codes {spread['code'].replace('..', ' to ')})"
                        if spread else "not run")
                     + f" | {int(float(nominal[corner]['code']))} | {span(cold)}% | {span(hot)}% |")
    lines.append("")
    lines.append(f"Figures from run {run}. The drift spans the three supplies, and the mismatch column 10 samples.")
    return lines


def trim_lines(log):
    """The trimmed bench's printed figures per corner: at 27 C and 1.8 V, and over the mismatch samples."""
    path = RUNS / f"{log}.log"
    if not path.is_file():
        raise RecordError(f"{path}: no such run output")
    nominal, mismatch = {}, {}
    for line in path.read_text().splitlines():
        match = re.match(r"trimmed (\w+) (.*?): (.*)", line)
        if not match:
            continue
        figures = {}
        for item in match[3].split(", "):
            name, sep, value = item.partition("=")
            if sep:
                figures[name] = re.sub(r"\(sigma .*?\)", "", value)
        if "fmid_khz" not in figures or "code" not in figures:
            raise RecordError(f"{path}: trimmed line without fmid_khz or code: {line[:80]}")
        settings = match[2].split()
        if "mismatch" in settings and "temp=27" in settings:
            mismatch[match[1]] = figures
        elif settings == ["temp=27", "vdd=1.8"]:
            nominal[match[1]] = figures
    return nominal, mismatch


def replace(text, block, lines, source):
    """Put generated lines between a block's markers, with a first line that says where they come from."""
    pattern = re.compile(rf"(<!-- begin {block} -->\n).*?(<!-- end {block} -->)", re.S)
    if not pattern.search(text):
        raise RecordError(f"{DATASHEET}: no block {block}")
    body = f"*Generated by `doc/datasheet.py` from {source}. Do not edit.*\n\n" + "\n".join(lines) + "\n"
    return pattern.sub(lambda match: match[1] + body + match[2], text)


def main():
    parser = argparse.ArgumentParser(description="Write the datasheet's tables from recorded runs.")
    parser.add_argument("--schematic", required=True, help="run record with every block as its schematic")
    parser.add_argument("--extracted", required=True, help="run record with the extracted INT1")
    parser.add_argument("--model", help="run record of the model bench")
    parser.add_argument("--mismatch", help="run record whose mismatch samples the tables quote (default --extracted)")
    args = parser.parse_args()
    try:
        rows = load_rows()
        mismatch = args.mismatch or args.extracted
        runs = {name: load_values(name) for name in (args.schematic, args.extracted, args.model, mismatch) if name}
        text = DATASHEET.read_text()
        columns = [("Schematic: tt, slow, fast", args.schematic, False),
                   ("Extracted INT1: tt, slow, fast", args.extracted, False),
                   (f"Mismatch, extracted INT1, run {mismatch}", mismatch, True)]
        source = f"runs {', '.join(dict.fromkeys((args.schematic, args.extracted, mismatch)))} (doc/runs/)"
        text = replace(text, "results", table(rows, RESULTS, runs, columns), source)
        text = replace(text, "own-rows", table(rows, OWN, runs, columns), source)
        if args.model:
            model_columns = [("Model against extracted INT1: tt, slow, fast", args.model, False)]
            text = replace(text, "model-rows", table(rows, MODEL, runs, model_columns),
                           f"run {args.model} (doc/runs/)")
        text = replace(text, "trim-table", trim_table(), "javrel/code_table.csv")
        # Nominal figures from the extracted run, samples from the mismatch run
        merged = [record for record in runs[args.extracted] if "sample" not in record[2]]
        merged += [record for record in runs[mismatch] if "sample" in record[2]]
        text = replace(text, "budget", budget(merged, args.extracted, mismatch),
                       f"runs {args.extracted} and {mismatch} and javrel/code_table.csv")
        text = replace(text, "drift", drift(runs[args.extracted], args.extracted, args.extracted),
                       f"run {args.extracted} (doc/runs/)")
        DATASHEET.write_text(text)
        print(f"datasheet: wrote the tables of {DATASHEET.relative_to(ROOT)}")
    except (RecordError, trim.TableError) as problem:
        print(f"datasheet: error: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
