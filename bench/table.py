"""Corner against trim code, over its mid-code value"""
import argparse
import concurrent.futures
import os
import sys

import trimsearch
from javrel import trim

# Both sides of each coarse boundary, and every fourth code
CHECKED = sorted(set(range(0, trim.CODES, 4)) | {31, 32, 63, 64, 95, 96, 127})

SOURCE = """Vsp sp cmin dc 0 ac 0.5
Vsn sn cmin dc 0 ac 0.5 180"""

SWEEP = """compose codes values {codes}
let fc_all = codes*0
let k = 0
while k < length(codes)
  let code = codes[k]
  {program}
{corner}
  echo "row $&code $&fc"
  set fc_value = "$&fc"
  setplot const
  let fc_all[k] = $fc_value
  let k = k + 1
end"""

# Ratio to mid code against the committed table, worst over the codes
CHECK = """let ratio = fc_all/fc_all[{mid}]
compose table_ratio values {table}
let values = abs(ratio/table_ratio - 1)*100
let valid = values*0 + 1
let sense = 1
{worst}
let table_error_pct = worst
let worst_code = codes[worst_at]
print table_error_pct worst_code"""


def sweep(codes):
    """Control lines that measure the corner at each code and print a row for each."""
    corner = "\n".join("  " + line for line in trimsearch.corner("fc").splitlines())
    return SWEEP.format(codes=" ".join(str(code) for code in codes), program=trimsearch.PROGRAM, corner=corner)


def check(codes, table):
    """Control lines that compare the swept ratios with the table's."""
    return CHECK.format(mid=codes.index(trim.MID_CODE), table=" ".join(f"{table[code]:.6f}" for code in codes),
                        worst=trimsearch.include("worst.inc"))


def deck(name, codes, body):
    vdd, _ = trimsearch.point()
    return trimsearch.deck(name, SOURCE, f"let trim_level = {vdd}\n" + body)


def main():
    parser = argparse.ArgumentParser(description="Corner of the filter against the trim code.")
    parser.add_argument("--all", action="store_true", help="every code, for make table, with no check")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once for --all")
    args = parser.parse_args()

    # Check the committed table at the row's codes
    if not args.all:
        table = trim.load_table()
        trimsearch.simulate("table", deck("table", CHECKED, sweep(CHECKED) + "\n" + check(CHECKED, table)))
        return 0

    # Sweep every code in interleaved slices, one ngspice run each
    jobs = max(1, args.jobs)
    slices = [list(range(start, trim.CODES, jobs)) for start in range(jobs)]
    names = [f"table_{index}" for index in range(jobs)]
    print(f"table: {trim.CODES} codes in {jobs} runs", flush=True)
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        runs = [pool.submit(trimsearch.simulate, name, deck(name, codes, sweep(codes)))
                for name, codes in zip(names, slices)]
        for run in runs:
            run.result()
    return 0


if __name__ == "__main__":
    sys.exit(main())
