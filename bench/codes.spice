Javrel codes bench
* Corner frequency at the ends, mid code and either side of each coarse boundary

.param vdd=1.8
.param tc2=0 tc1=1 tc0=1 tf4=0 tf3=0 tf2=0 tf1=0 tf0=0
.options num_threads=1
.include ../spice/javrel.spice

Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 10u

* Trim word
Vc2 c2 0 {tc2*vdd}
Vc1 c1 0 {tc1*vdd}
Vc0 c0 0 {tc0*vdd}
Vf4 f4 0 {tf4*vdd}
Vf3 f3 0 {tf3*vdd}
Vf2 f2 0 {tf2*vdd}
Vf1 f1 0 {tf1*vdd}
Vf0 f0 0 {tf0*vdd}

* Input through 1 kOhm per side at vdd/2
Vsp sp 0 dc {vdd/2} ac 0.5
Vsn sn 0 dc {vdd/2} ac 0.5 180
Rsp sp inp 1k
Rsn sn inn 1k

Xdut inp inn outp outn c2 c1 c0 f4 f3 f2 f1 f0 ibias vcm_monitor vdd vss javrel

* ADC sampling capacitors
Clp outp 0 2p
Cln outn 0 2p

.control
save outp outn
compose codes values 0 31 32 63 64 95 96 97 127
let fc = codes*0
let k = 0
while k < length(codes)
  let code = codes[k]

  * Program the code
  let coarse = floor(code/32)
  let fine = code - 32*coarse
  let b = coarse ge 3
  alterparam tc2 = $&b
  let b = coarse ge 2
  alterparam tc1 = $&b
  let b = coarse ge 1
  alterparam tc0 = $&b
  let b = floor(fine/16)
  alterparam tf4 = $&b
  let b = floor(fine/8) - 2*floor(fine/16)
  alterparam tf3 = $&b
  let b = floor(fine/4) - 2*floor(fine/8)
  alterparam tf2 = $&b
  let b = floor(fine/2) - 2*floor(fine/4)
  alterparam tf1 = $&b
  let b = fine - 2*floor(fine/2)
  alterparam tf0 = $&b
  reset

  * Measure its corner
  ac dec 100 1k 3meg
  let gain = db(v(outp) - v(outn))
  meas ac g0 find gain at=1k
  let gain_rel = gain - g0
  meas ac f3db when gain_rel=-3.0103 fall=1
  set fc_value = "$&f3db"
  setplot const
  let fc[k] = $fc_value
  let k = k + 1
end

* Reach from mid code, and steps across the coarse boundaries
let fc_t0_khz = fc[0]/1e3
let fc_t31_khz = fc[1]/1e3
let fc_t32_khz = fc[2]/1e3
let fc_t63_khz = fc[3]/1e3
let fc_t64_khz = fc[4]/1e3
let fc_t95_khz = fc[5]/1e3
let fc_t96_khz = fc[6]/1e3
let fc_t97_khz = fc[7]/1e3
let fc_t127_khz = fc[8]/1e3
print fc_t0_khz fc_t31_khz fc_t32_khz fc_t63_khz fc_t64_khz fc_t95_khz fc_t96_khz fc_t97_khz fc_t127_khz
let reach_down_pct = (1 - fc[0]/fc[4])*100
let reach_up_pct = (fc[8]/fc[4] - 1)*100
let step_31_32 = abs(fc[2]/fc[1] - 1)*100
let step_63_64 = abs(fc[4]/fc[3] - 1)*100
let step_95_96 = abs(fc[6]/fc[5] - 1)*100
let step_96_97 = abs(fc[7]/fc[6] - 1)*100
let boundary_steps = vector(3)
let boundary_steps[0] = step_31_32
let boundary_steps[1] = step_63_64
let boundary_steps[2] = step_95_96
let largest_step_pct = vecmax(boundary_steps)
print reach_down_pct reach_up_pct step_31_32 step_63_64 step_95_96 step_96_97 largest_step_pct
.endc
.end
