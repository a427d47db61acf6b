Op-amp return to vcm from all-low outputs

.param vdd=1.8
.options num_threads=1
.include spice/cint.spice

* Supplies and common mode
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Ib ib 0 10u

* Op-amp in the INT4 network
Xop vgp vgn outp outn vcm cmo cmo ib vdd 0 opamp
Cwop outp 0 120f
Cwon outn 0 120f
Cwgp vgp 0 40f
Cwgn vgn 0 40f
Cwcm cmo 0 5f
Xcp vgn outp cint4
Xcn vgp outn cint4
Xr0p vcm vgp 0 vdd vdd 0 0 0 0 0 vdd 0 sprb
Xr0n vcm vgn 0 vdd vdd 0 0 0 0 0 vdd 0 sprb
Xr1p outp vgn 0 vdd vdd 0 0 0 0 0 vdd 0 sprb
Xr1n outn vgp 0 vdd vdd 0 0 0 0 0 vdd 0 sprb
Xr2p outp vcm 0 vdd vdd 0 0 0 0 0 vdd 0 sprb
Xr2n outn vcm 0 vdd vdd 0 0 0 0 0 vdd 0 sprb
Cadcp outp 0 2p
Cadcn outn 0 2p

* Start from both inputs and both outputs at 0 V with the supply up
.ic v(vgp)=0 v(vgn)=0 v(outp)=0 v(outn)=0
.save outp outn vcm i(Vdd)

.control
set noaskquit
tran 10n 20u

* Find the last time either output is 10 mV or more from vcm
let err = abs(v(outp) - v(vcm))
let errn = abs(v(outn) - v(vcm))
let err = err * (err ge errn) + errn * (errn gt err)
let t = time
let n = length(t)
let last = -1
let i = 0
while i lt n
  if err[i] ge 10m
    let last = i
  end
  let i = i + 1
end

* Interpolate the settling time; an output still away from vcm at the end gives no figure
if last ge 0 and last lt n - 1
  let w = (err[last] - 10m) / (err[last] - err[last+1])
  let settle = (t[last] + w*(t[last+1] - t[last])) * 1e6
  echo "settle_us = $&settle"
else
  echo "settle_us = nan"
end

* Take the op-amp supply current at the end of the run
let idd = -i(Vdd)[n - 1] * 1e6
echo "idd_ua = $&idd"
.endc

.end
