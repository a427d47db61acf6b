Javrel bias cell: vcm start-up and mirror sinks
.param vdd=1.8
.options num_threads=1

* Supply ramp, 0 to vdd in 1 us
Vsup sup 0 pwl(0 0 1u {vdd})
Vidd sup vdd_cell 0

* Bias cell
Xbias ibias bias3 bias2 bias1 bias0 vcm vdd_cell 0 bias

* Reference current, kept off the cell's supply meter
Iin sup ibias 10u

* Op-amp diode stand-ins at vdd - 0.8 V
* Each source follows the ramp but never goes below 0 V, which would forward-bias the drain junctions.
Vb0 bias0 0 pwl(0 0 {0.8u/vdd} 0 1u {vdd-0.8})
Vb1 bias1 0 pwl(0 0 {0.8u/vdd} 0 1u {vdd-0.8})
Vb2 bias2 0 pwl(0 0 {0.8u/vdd} 0 1u {vdd-0.8})
Vb3 bias3 0 pwl(0 0 {0.8u/vdd} 0 1u {vdd-0.8})

* CMFB gates and wire on vcm
Cvcm vcm 0 0.3p

.control
save v(vcm) v(sup) vidd#branch vb0#branch vb1#branch vb2#branch vb3#branch
tran 2n 6u 0 2n

* Check the run reached its end
let last = length(time) - 1
if time[last] < 5.99e-6
  echo "bias: transient stopped early, no figures"
  quit 1
end

* Find the last time vcm was outside 1% of its final value
let vfinal = v(vcm)[last]
let outside = abs(v(vcm) - vfinal) gt (0.01 * vfinal)
let vcm_settle_us = vecmax(time * outside) * 1e6 - 1
if vcm_settle_us < 0
  let vcm_settle_us = 0
end

* Take errors and currents at the end
let vcm_error_mv = (vfinal - v(sup)[last] / 2) * 1e3
let s0 = -vb0#branch[last] * 1e6
let s1 = -vb1#branch[last] * 1e6
let s2 = -vb2#branch[last] * 1e6
let s3 = -vb3#branch[last] * 1e6
let low01 = (s0 + s1 - abs(s0 - s1)) / 2
let low23 = (s2 + s3 - abs(s2 - s3)) / 2
let sink_min_ua = (low01 + low23 - abs(low01 - low23)) / 2
let high01 = (s0 + s1 + abs(s0 - s1)) / 2
let high23 = (s2 + s3 + abs(s2 - s3)) / 2
let sink_max_ua = (high01 + high23 + abs(high01 - high23)) / 2
let idd_ua = vidd#branch[last] * 1e6

print vcm_settle_us vcm_error_mv sink_min_ua sink_max_ua idd_ua
.endc

.end
