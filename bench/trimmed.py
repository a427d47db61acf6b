"""Trimmed corner frequency"""
import trimsearch

SOURCE = """Vsp sp 0 dc {vdd/2} ac 0.5
Vsn sn 0 dc {vdd/2} ac 0.5 180"""

MEASURE = trimsearch.corner("g0_point", "fc") + """
let fc_khz = fc/1e3
print fc_khz"""

trimsearch.run("trimmed", SOURCE, MEASURE)
