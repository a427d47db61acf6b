Javrel start from the all-low state
* Every integrator output released from 0 V with the supply up

.param vdd=1.8
.options num_threads=1
.include ../spice/javrel.spice

* Supply, bias current and input common mode
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 10u
Vsp sp 0 {vdd/2}
Vsn sn 0 {vdd/2}
Rsp sp inp 1k
Rsn sn inn 1k

* Filter at mid code t = 64
Xdut inp inn outp outn 0 vdd vdd 0 0 0 0 0 0 vdd ibias vcm_monitor vdd vss javrel

* ADC sampling capacitors
Clp outp 0 2p
Cln outn 0 2p

* All-low state: the operating point is solved with these nodes held at 0 V
.ic v(xdut.y1p)=0 v(xdut.y1n)=0 v(xdut.y2p)=0 v(xdut.y2n)=0 v(xdut.y3p)=0 v(xdut.y3n)=0 v(outp)=0 v(outn)=0

.control
save outp outn xdut.y1p xdut.y1n xdut.y2p xdut.y2n xdut.y3p xdut.y3n vcm_monitor
tran 5n 30u 0 20n

* Common-mode error of each integrator and the output difference
let e1 = abs((v(xdut.y1p) + v(xdut.y1n))/2 - v(vcm_monitor))
let e2 = abs((v(xdut.y2p) + v(xdut.y2n))/2 - v(vcm_monitor))
let e3 = abs((v(xdut.y3p) + v(xdut.y3n))/2 - v(vcm_monitor))
let e4 = abs((v(outp) + v(outn))/2 - v(vcm_monitor))
let ed = abs(v(outp) - v(outn))

* Settle: every integrator within 10 mV of vcm and the output difference within 10 mV
let error = e1
let error = error*(error ge e2) + e2*(e2 gt error)
let error = error*(error ge e3) + e3*(e3 gt error)
let error = error*(error ge e4) + e4*(e4 gt error)
let error = error*(error ge ed) + ed*(ed gt error)
let band = 10m
let t_begin = 0
let t_end = 30u
.include settling.inc
if settled_at ge 0
  let settle_us = settled_at*1e6
  print settle_us
else
  echo "settle_us = nan"
end
.endc
.end
