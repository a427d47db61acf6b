"""Input-referred noise after trim"""
import trimsearch

# One differential source drives both sides through ideal halves, so that
# .noise refers the output to it.
SOURCE = """Vd d 0 dc 0 ac 1
Ep sp cmin d 0 0.5
En sn cmin d 0 -0.5"""

# KLU breaks .noise, so this run uses the sparse solver.
MEASURE = """option sparse
noise v(outp,outn) vd dec 40 1k 500k
setplot noise2
let noise_uv = inoise_total*1e6
print noise_uv"""

trimsearch.run("noise", SOURCE, MEASURE)
