"""Input-referred noise after trim"""
import trimsearch

# One differential source drives both sides through ideal halves, so that
# .noise refers the output to it.
SOURCE = """Vd d 0 dc 0 ac 1
Ep sp cmin d 0 0.5
En sn cmin d 0 -0.5"""

# The noise analysis's operating point fails to converge at 105 C when it starts
# from the 27 C solution of the trim search, so the circuit is rebuilt first. A
# reset restores the deck's sources, so the code is programmed again after it.
# KLU breaks .noise, so this run uses the sparse solver. The input-referred
# density goes to noise_density.txt in the run folder, for the datasheet's plot.
MEASURE = f"""reset
{trimsearch.PROGRAM}
option sparse
noise v(outp,outn) vd dec 40 1k 500k
setplot noise1
wrdata noise_density.txt inoise_spectrum
setplot noise2
let noise_uv = inoise_total*1e6
print noise_uv

* The same in Bessel mode, trimmed with its own code, after another rebuild
option klu
{trimsearch.bessel_trim_lines(trimsearch.trim.load_table())}
reset
let code = bessel_code
{trimsearch.PROGRAM}
alter Vmode dc = $&trim_level
option sparse
noise v(outp,outn) vd dec 40 1k 500k
setplot noise3
wrdata bessel_noise_density.txt inoise_spectrum
setplot noise4
let bessel_noise_uv = inoise_total*1e6
print bessel_noise_uv"""

trimsearch.run("noise", SOURCE, MEASURE)
