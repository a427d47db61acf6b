Javrel function bench
* Power-up, idle current, then 50 kHz and 2 MHz tones at mid code, in
* Legendre mode and then in Bessel mode

.param vdd=1.8
.param a50=0.25 a2m=0.5
.options num_threads=1
* Solve with KLU, as the AC benches of the filter do. noopiter goes straight
* to gmin stepping, which gives the same start as the plain Newton attempt here.
.options klu noopiter
.include ../spice/javrel.spice

* Supply ramp and bias current
Vdd vdd 0 PWL(0 0 1u {vdd})
Vss vss 0 0
Ibias vdd ibias PWL(0 0 1u 10u)

* Input held at 0 V through the ramp, then at vdd/2 with both tones
* The common mode steps with a 1 ns edge once the supply has settled.
Vcm cmin 0 PWL(0 0 1u 0 1.001u {vdd/2})
Vt50p t50p cmin SIN(0 {a50/2} 50k 25u)
Vt50n t50n cmin SIN(0 {-a50/2} 50k 25u)
Vt2mp sp t50p SIN(0 {a2m/2} 2meg 25u)
Vt2mn sn t50n SIN(0 {-a2m/2} 2meg 25u)
Rsp sp inp 1k
Rsn sn inn 1k

* Mode pin, Legendre (gain 0) until the control section selects Bessel
* It follows the supply, as a pin driven by the chip's own logic would.
Emode mode 0 vdd 0 0

* Filter at mid code t = 64 (coarse 011, fine 00000)
Xdut inp inn outp outn 0 vdd vdd 0 0 0 0 0 mode vdd ibias vcm_monitor vdd vss javrel

* ADC sampling capacitors
Clp outp 0 2p
Cln outn 0 2p

* Output difference and common mode
Bdm dm 0 V = v(outp) - v(outn)
Bcm cm 0 V = (v(outp) + v(outn))/2

.control
save dm cm vcm_monitor vdd#branch
tran 2n 65u 0 10n

.include function.inc
if settle_us ge 0
  print settle_us
else
  echo "settle_us = nan"
end
print idd_ma gain_db rejection_db

* Bessel mode, from power-up again
alter Emode gain = 1
tran 2n 65u 0 10n
.include function.inc
if settle_us ge 0
  echo "bessel_settle_us = $&settle_us"
else
  echo "bessel_settle_us = nan"
end
echo "bessel_idd_ma = $&idd_ma"
echo "bessel_gain_db = $&gain_db"
echo "bessel_rejection_db = $&rejection_db"
.endc
.end
