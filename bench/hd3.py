"""HD3 of a 1 Vppd 50 kHz input after trim"""
import trimsearch

SOURCE = """Vcm cmin 0 {vdd/2}
Vsp sp cmin dc 0 ac 0.5 SIN(0 0.25 50k 0)
Vsn sn cmin dc 0 ac 0.5 180 SIN(0 -0.25 50k 0)"""

EXTRA = "Bdm dm 0 V = v(outp) - v(outn)\n" + trimsearch.products(50e3)

# Two periods let the start settle, the third is analysed.
MEASURE = "tran 2n 60u 0 20n\n" + trimsearch.harmonics("40u", "60u") + "\nprint hd3_dbc"

trimsearch.run("hd3", SOURCE, MEASURE, extra=EXTRA, saves="s1 c1q s3 c3q")
