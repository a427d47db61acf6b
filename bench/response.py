"""Trimmed response and group delay of both modes, for the datasheet"""
import trimsearch

SOURCE = """Vsp sp cmin dc 0 ac 0.5
Vsn sn cmin dc 0 ac 0.5 180"""

# One sweep in each mode, each trimmed with its own code, written to the run folder
SWEEP = """ac dec 50 1k 10meg
let response = v(outp) - v(outn)
{corner}
if fc le 0
  echo "corner: no -3 dB frequency found"
  quit 1
end
{bessel}
let magnitude_db = response_rel
let delay_ns = gd_s*1e9
let {mode}_fc_khz = fc/1e3
print {mode}_fc_khz
wrdata response_{mode}.txt magnitude_db delay_ns
echo "response: wrote response_{mode}.txt"
"""


def sweep(mode):
    return SWEEP.format(corner=trimsearch.include("corner.inc"), bessel=trimsearch.include("bessel.inc"), mode=mode)


MEASURE = f"""set wr_singlescale
set wr_vecnames
set numdgt = 8
{sweep("legendre")}
{trimsearch.bessel_trim_lines(trimsearch.trim.load_table())}
{sweep("bessel")}"""

trimsearch.run("response", SOURCE, MEASURE)
