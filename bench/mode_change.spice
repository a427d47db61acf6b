Javrel mode change bench
* bessel switched in each direction while the filter runs with a 0.5 V
* differential DC input, settling to 1% of the final output

.param vdd=1.8
.options num_threads=1
.include ../spice/javrel.spice

Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 10u

* Input at vdd/2 with 0.5 V differential
Vcm cmin 0 {vdd/2}
Vsp sp cmin 0.25
Vsn sn cmin -0.25
Rsp sp inp 1k
Rsn sn inn 1k

* Bessel at 5 us, Legendre again at 35 us, 1 ns edges
Vmode mode 0 PWL(0 0 5u 0 5.001u {vdd} 35u {vdd} 35.001u 0)

* Filter at mid code t = 64
Xdut inp inn outp outn 0 vdd vdd 0 0 0 0 0 mode vdd ibias vcm_monitor vdd vss javrel

* ADC sampling capacitors
Clp outp 0 2p
Cln outn 0 2p

Bdm dm 0 V = v(outp) - v(outn)

.control
save dm
tran 2n 65u 0 20n

* Legendre to Bessel: back within 1% of the Bessel output
meas tran before avg v(dm) from=3u to=5u
meas tran bessel_final avg v(dm) from=32u to=35u
let error = abs(v(dm) - bessel_final)
let band = 0.01*abs(bessel_final)
let t_begin = 5u
let t_end = 35u
.include settling.inc
let to_bessel_us = -1
if settled_at ge 0
  let to_bessel_us = (settled_at - 5u)*1e6
end

* Bessel to Legendre: back within 1% of the Legendre output
meas tran legendre_final avg v(dm) from=62u to=65u
let error = abs(v(dm) - legendre_final)
let band = 0.01*abs(legendre_final)
let t_begin = 35u
let t_end = 65u
.include settling.inc
let to_legendre_us = -1
if settled_at ge 0
  let to_legendre_us = (settled_at - 35u)*1e6
end

* Report each direction and the slower one
print before bessel_final legendre_final
if (to_bessel_us ge 0) and (to_legendre_us ge 0)
  let settle_us = max(to_bessel_us, to_legendre_us)
  print to_bessel_us to_legendre_us settle_us
else
  echo "mode_change: not settled, to_bessel_us = $&to_bessel_us, to_legendre_us = $&to_legendre_us"
  echo "settle_us = nan"
end
.endc
.end
