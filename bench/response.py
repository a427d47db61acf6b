"""Trimmed response and group delay of both modes, for the datasheet"""
import trimsearch

SOURCE = """Vsp sp cmin dc 0 ac 0.5
Vsn sn cmin dc 0 ac 0.5 180"""

# One sweep in each mode, each trimmed with its own code, written to the run folder
SWEEP = """{corner}
{bessel}
let magnitude_db = response_rel
let delay_ns = gd_s*1e9
let {mode}_fc_khz = fc/1e3
print {mode}_fc_khz
wrdata response_{mode}.txt magnitude_db delay_ns
echo "response: wrote response_{mode}.txt"
"""


def sweep(mode):
    return SWEEP.format(corner=trimsearch.corner("fc"), bessel=trimsearch.include("bessel.inc"), mode=mode)


MEASURE = f"""set wr_singlescale
set wr_vecnames
set numdgt = 8
{sweep("legendre")}
{trimsearch.bessel_trim_lines(trimsearch.trim.load_table())}
{sweep("bessel")}"""

trimsearch.run("response", SOURCE, MEASURE)
