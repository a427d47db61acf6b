Javrel function bench
* Power-up, idle current, then 50 kHz and 2 MHz tones at mid code

.param vdd=1.8
.param a50=0.25 a2m=0.5
.options num_threads=1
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
Xdut inp inn outp outn 0 vdd vdd 0 0 0 0 0 ibias vcm_monitor vdd vss javrel

* ADC sampling capacitors
Clp outp 0 2p
Cln outn 0 2p

* Output difference and common mode, and their products with the tones
Bdm dm 0 V = v(outp) - v(outn)
Bcm cm 0 V = (v(outp) + v(outn))/2
Bs50 s50 0 V = v(dm)*sin(6.283185307179586*50e3*(time - 25e-6))
Bc50 c50 0 V = v(dm)*cos(6.283185307179586*50e3*(time - 25e-6))
Bs2m s2m 0 V = v(dm)*sin(6.283185307179586*2e6*(time - 25e-6))
Bc2m c2m 0 V = v(dm)*cos(6.283185307179586*2e6*(time - 25e-6))

.control
save dm cm vcm_monitor s50 c50 s2m c2m vdd#branch
tran 2n 65u 0 10n

* Settling from power-up: last time the output common mode is 10 mV or more
* from vcm, or the difference 5 mV or more from its idle value
meas tran dm_idle avg v(dm) from=22u to=25u
let cm_error = abs(v(cm) - v(vcm_monitor))
let dm_error = abs(v(dm) - dm_idle)
meas tran cm_peak max cm_error from=0 to=24.9u
meas tran dm_peak max dm_error from=0 to=24.9u

* An error that never leaves its band has settled from the start
let t_cm = 0
let t_dm = 0
if cm_peak ge 10m
  meas tran t_cm when cm_error=10m cross=last to=24.9u
end
if dm_peak ge 5m
  meas tran t_dm when dm_error=5m cross=last to=24.9u
end
meas tran cm_end max cm_error from=22u to=25u
meas tran dm_end max dm_error from=22u to=25u

* Outputs still away at the end of the idle window have not settled
if (cm_end lt 10m) and (dm_end lt 5m)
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
let a50 = 0.25
let a2m = 0.5
meas tran s50_int integ v(s50) from=45u to=65u
meas tran c50_int integ v(c50) from=45u to=65u
meas tran s2m_int integ v(s2m) from=45u to=65u
meas tran c2m_int integ v(c2m) from=45u to=65u
let amp50 = 2*sqrt(s50_int^2 + c50_int^2)/20u
let amp2m = 2*sqrt(s2m_int^2 + c2m_int^2)/20u
let gain_db = 20*log10(amp50/a50)
let rejection_db = gain_db - 20*log10(amp2m/a2m)
print gain_db rejection_db
.endc
.end
