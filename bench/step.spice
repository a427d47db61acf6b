Javrel step bench
* Differential input step at mid code, settling to 1% of the output step

.param vdd=1.8
.options num_threads=1
* Solve with KLU, as the AC benches of the filter do. noopiter goes straight
* to gmin stepping, which gives the same start as the plain Newton attempt here.
.options klu noopiter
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
Xdut inp inn outp outn 0 vdd vdd 0 0 0 0 0 0 vdd ibias vcm_monitor vdd vss javrel

* ADC sampling capacitors
Clp outp 0 2p
Cln outn 0 2p

Bdm dm 0 V = v(outp) - v(outn)

.control
save dm
tran 2n 30u 0 20n

* Settle to 1% of the output step
meas tran before avg v(dm) from=3u to=5u
meas tran after avg v(dm) from=27u to=30u
let error = abs(v(dm) - after)
let band = 0.01*abs(after - before)
let t_begin = 5u
let t_end = 30u
.include settling.inc
if settled_at ge 0
  let settle_us = (settled_at - 5u)*1e6
  print settle_us
else
  echo "settle_us = nan"
end
.endc
.end
