Javrel function bench
* Power-up, idle current, then 50 kHz and 2 MHz tones at mid code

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

* Filter at mid code t = 64 (coarse 011, fine 00000)
Xdut inp inn outp outn 0 vdd vdd 0 0 0 0 0 0 vdd ibias vcm_monitor vdd vss javrel

* ADC sampling capacitors
Clp outp 0 2p
Cln outn 0 2p

* Output difference and common mode
Bdm dm 0 V = v(outp) - v(outn)
Bcm cm 0 V = (v(outp) + v(outn))/2

.control
save dm cm vcm_monitor vdd#branch
tran 2n 65u 0 10n

* Settle from power-up: common mode within 10 mV of vcm, difference within 5 mV of its idle value
meas tran dm_idle avg v(dm) from=22u to=25u
let t_begin = 0
let t_end = 24.9u
let error = abs(v(cm) - v(vcm_monitor))
let band = 10m
.include settling.inc
let t_cm = settled_at
let error = abs(v(dm) - dm_idle)
let band = 5m
.include settling.inc
let t_dm = settled_at
if (t_cm ge 0) and (t_dm ge 0)
  let settle_us = max(t_cm, t_dm)*1e6
  print settle_us
else
  echo "settle_us = nan"
end

* Idle supply current
meas tran i_idle avg vdd#branch from=20u to=25u
let idd_ma = -i_idle*1e3
print idd_ma

* Tone amplitudes over one 50 kHz period, 20 us after the tones start
* The source amplitudes repeat a50 and a2m, which .control can't read.
let signal = v(dm)
let t_start = 45u
let t_stop = 65u
let fundamental = 50e3
.include harmonics.inc
let amp50 = h1
let fundamental = 2e6
.include harmonics.inc
let amp2m = h1
let gain_db = 20*log10(amp50/0.25)
let rejection_db = gain_db - 20*log10(amp2m/0.5)
print gain_db rejection_db
.endc
.end
