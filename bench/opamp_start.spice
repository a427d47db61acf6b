Op-amp return to vcm from all-low outputs

.param vdd=1.8
.options num_threads=1
.include ../spice/javrel.spice

* Supplies, common mode and bias current
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Ib ib 0 10u

* Op-amp in the product's INT4 cell at mid code, INT3's outputs held at vcm
Xint4 vcm vcm outp outn outp outn outp outn cm cm vcm ib
+ 0 vdd vdd 0 0 0 0 0 0 vdd 0 integ stage=4
Cadcp outp 0 2p
Cadcn outn 0 2p

* Start from both inputs and both outputs at 0 V with the supply up
.ic v(xint4.vgp)=0 v(xint4.vgn)=0 v(outp)=0 v(outn)=0
.save outp outn vcm i(Vdd)

.control
set noaskquit
tran 10n 20u

* Settle: both outputs within 10 mV of vcm
let error_p = abs(v(outp) - v(vcm))
let error_n = abs(v(outn) - v(vcm))
let error = error_p*(error_p ge error_n) + error_n*(error_n gt error_p)
let band = 10m
let t_begin = 0
let t_end = 20u
.include settling.inc
if settled_at ge 0
  let settle = settled_at*1e6
  echo "settle_us = $&settle"
else
  echo "settle_us = nan"
end

* Take the supply current at the end of the run
let idd = -i(Vdd)[length(time) - 1] * 1e6
echo "idd_ua = $&idd"
.endc

.end
