"""HD3 of a 1 Vppd 50 kHz input after trim"""
import trimsearch

SOURCE = """Vcm cmin 0 {vdd/2}
Vsp sp cmin dc 0 ac 0.5 SIN(0 0.25 50k 0)
Vsn sn cmin dc 0 ac 0.5 180 SIN(0 -0.25 50k 0)"""

# Products of the output difference with the first and third harmonics
EXTRA = """Bdm dm 0 V = v(outp) - v(outn)
Bs1 s1 0 V = v(dm)*sin(6.283185307179586*50e3*time)
Bc1 c1q 0 V = v(dm)*cos(6.283185307179586*50e3*time)
Bs3 s3 0 V = v(dm)*sin(6.283185307179586*150e3*time)
Bc3 c3q 0 V = v(dm)*cos(6.283185307179586*150e3*time)"""

# Two periods let the start settle, the third is analysed.
MEASURE = """tran 2n 60u 0 20n
meas tran s1_int integ v(s1) from=40u to=60u
meas tran c1_int integ v(c1q) from=40u to=60u
meas tran s3_int integ v(s3) from=40u to=60u
meas tran c3_int integ v(c3q) from=40u to=60u
let hd3_dbc = 20*log10(sqrt(s3_int^2 + c3_int^2)/sqrt(s1_int^2 + c1_int^2))
print hd3_dbc"""

trimsearch.run("hd3", SOURCE, MEASURE, extra=EXTRA, saves="s1 c1q s3 c3q")
