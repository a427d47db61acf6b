"""HD3 of a 1 Vppd 50 kHz input after trim"""
import trimsearch

SOURCE = """Vsp sp cmin dc 0 ac 0.5 SIN(0 0.25 50k 0)
Vsn sn cmin dc 0 ac 0.5 180 SIN(0 -0.25 50k 0)"""

# Two periods let the start settle, the third is analysed.
MEASURE = f"""tran 2n 60u 0 20n
let signal = v(outp) - v(outn)
let fundamental = 50e3
let t_start = 40u
let t_stop = 60u
{trimsearch.include("harmonics.inc")}
print hd3_dbc

* The same in Bessel mode, trimmed with its own code
{trimsearch.bessel_trim_lines(trimsearch.trim.load_table())}
tran 2n 60u 0 20n
let signal = v(outp) - v(outn)
let fundamental = 50e3
let t_start = 40u
let t_stop = 60u
{trimsearch.include("harmonics.inc")}
let bessel_hd3_dbc = hd3_dbc
print bessel_hd3_dbc"""

trimsearch.run("hd3", SOURCE, MEASURE)
