Javrel step bench
* Differential input step at mid code, settling to 1% of the output step

.param vdd=1.8
.options num_threads=1
.include ../spice/javrel.spice

Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 10u

* Input at vdd/2, 0.2 V differential step at 5 us with 1 ns edges
Vcm cmin 0 {vdd/2}
Vsp sp cmin PWL(0 0 5u 0 5.001u 0.1)
Vsn sn cmin PWL(0 0 5u 0 5.001u -0.1)
Rsp sp inp 1k
Rsn sn inn 1k

* Filter at mid code t = 64
Xdut inp inn outp outn 0 vdd vdd 0 0 0 0 0 ibias vcm_monitor vdd vss javrel

* ADC sampling capacitors
Clp outp 0 2p
Cln outn 0 2p

Bdm dm 0 V = v(outp) - v(outn)

.control
save dm
tran 2n 30u 0 20n

* Settling: last time outside 1% of the output step
meas tran before avg v(dm) from=3u to=5u
meas tran after avg v(dm) from=27u to=30u
let band = 0.01*abs(after - before)
let miss = abs(v(dm) - after) - band
meas tran t_last when miss=0 cross=last
let settle_us = (t_last - 5u)*1e6
print settle_us
.endc
.end
