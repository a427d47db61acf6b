INT1 excess phase
* INT1 alone at mid code, from its input, against the single-pole response
* with its own DC gain and -3 dB frequency

.param vdd=1.8
.options num_threads=1
.include ../spice/integ_in.spice

* Supply, common mode and bias current
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vdd/2}
Ib ib 0 10u

* Input through 1 kOhm per side at vdd/2
Vsp sp 0 dc {vdd/2} ac 0.5
Vsn sn 0 dc {vdd/2} ac 0.5 180
Rsp sp inp 1k
Rsn sn inn 1k

* INT1 with INT2's output held at vcm, its wires closed as in the top
Xint1 inp inn vcm vcm y1p y1n y1p y1n cm cm vcm ib
+ 0 vdd vdd 0 0 0 0 0 0 vdd vss integ_in

* INT2's input banks as its load, their far ends at a virtual ground
Xload_p y1p vcm 0 vdd vdd 0 0 0 0 0 vdd vss sprb
Xload_n y1n vcm 0 vdd vdd 0 0 0 0 0 vdd vss sprb

.control
save y1p y1n
set corner_response = "v(y1p) - v(y1n)"
.include corner.inc

* INT1 inverts, so its phase is taken against -response
let phase_deg = 180/pi*cph(-response)
let single_pole_deg = -180/pi*atan(real(frequency)/fc)
let error_deg = phase_deg - single_pole_deg
meas ac phase_error_deg find error_deg at=500k
if fc gt 0
  let excess_phase_deg = abs(phase_error_deg)
  let fc_khz = fc/1e3
  print fc_khz g0_db phase_error_deg excess_phase_deg
else
  echo "excess_phase_deg = nan"
end
.endc
.end
