"""Trimmed corner frequency"""
import trimsearch

SOURCE = """Vsp sp 0 dc {vdd/2} ac 0.5
Vsn sn 0 dc {vdd/2} ac 0.5 180"""

MEASURE = """ac dec 100 1k 3meg
let gain = db(v(outp) - v(outn))
meas ac g0_point find gain at=1k
let gain_rel = gain - g0_point
meas ac fc when gain_rel=-3.0103 fall=1
let fc_khz = fc/1e3
print fc_khz"""

trimsearch.run("trimmed", SOURCE, MEASURE)
