* Start-up, idle current and tone gains of the function bench
* Reads the transient plot of bench/function.spice: dm, cm, vcm_monitor and
* vdd#branch. Sets settle_us (-1 where it has not settled by 24.9 us),
* idd_ma, gain_db and rejection_db.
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
let settle_us = -1
if (t_cm ge 0) and (t_dm ge 0)
  let settle_us = max(t_cm, t_dm)*1e6
end

* Idle supply current
meas tran i_idle avg vdd#branch from=20u to=25u
let idd_ma = -i_idle*1e3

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
