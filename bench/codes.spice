Javrel codes bench
* Corner frequency at the ends, mid code and either side of each coarse boundary

.param vdd=1.8
.options num_threads=1
* Every operating point of the filter needs gmin stepping, so the plain Newton
* attempt before it is skipped. KLU is the faster solver here.
.options klu noopiter
.include ../spice/javrel.spice

Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 10u

* Trim word, mid code until the control section programs it
Vc2 c2 0 0
Vc1 c1 0 {vdd}
Vc0 c0 0 {vdd}
Vf4 f4 0 0
Vf3 f3 0 0
Vf2 f2 0 0
Vf1 f1 0 0
Vf0 f0 0 0

* Legendre mode, enabled
Vmode mode 0 0
Venable enable 0 {vdd}
.csparam trim_level={vdd}

* Input through 1 kOhm per side at vdd/2
Vsp sp 0 dc {vdd/2} ac 0.5
Vsn sn 0 dc {vdd/2} ac 0.5 180
Rsp sp inp 1k
Rsn sn inn 1k

Xdut inp inn outp outn c2 c1 c0 f4 f3 f2 f1 f0 mode enable ibias vcm_monitor vdd vss javrel

* ADC sampling capacitors
Clp outp 0 2p
Cln outn 0 2p

* One more bank on the same word, for its resistance at 1 kHz
* Its b end is held at vdd/2, as at a virtual ground, and a takes 1 A of AC.
Vbank bank_b 0 {vdd/2}
Ibank 0 bank_a dc 0 ac 1
Xbank bank_a bank_b c2 c1 c0 f4 f3 f2 f1 f0 vdd vss sprb

.control
save outp outn bank_a
set corner_response = "v(outp) - v(outn)"
compose codes values 0 31 32 63 64 95 96 97 127
let fc_all = codes*0
let ohms_all = codes*0
let bad = 0
let k = 0
while k < length(codes)
  let code = codes[k]
  .include program.inc

  * Measure its corner, and the bank's resistance at 1 kHz from the same sweep
  .include corner.inc
  let bank_ohms = real(v(bank_a)[0])
  set fc_value = "$&fc"
  set ohms_value = "$&bank_ohms"
  setplot const
  let fc_all[k] = $fc_value
  let ohms_all[k] = $ohms_value
  if fc_all[k] le 0
    let bad = bad + 1
  end
  let k = k + 1
end

* Corners and resistances
let fc_t0_khz = fc_all[0]/1e3
let fc_t31_khz = fc_all[1]/1e3
let fc_t32_khz = fc_all[2]/1e3
let fc_t63_khz = fc_all[3]/1e3
let fc_t64_khz = fc_all[4]/1e3
let fc_t95_khz = fc_all[5]/1e3
let fc_t96_khz = fc_all[6]/1e3
let fc_t97_khz = fc_all[7]/1e3
let fc_t127_khz = fc_all[8]/1e3
print fc_t0_khz fc_t31_khz fc_t32_khz fc_t63_khz fc_t64_khz fc_t95_khz fc_t96_khz fc_t97_khz fc_t127_khz
let bank_t64_kohm = ohms_all[4]/1e3
print bank_t64_kohm

* Reach from mid code, steps across the coarse boundaries, and their excess over the bank's own steps
if bad eq 0
  let reach_down_pct = (1 - fc_all[0]/fc_all[4])*100
  let reach_up_pct = (fc_all[8]/fc_all[4] - 1)*100
  let step_31_32 = abs(fc_all[2]/fc_all[1] - 1)*100
  let step_63_64 = abs(fc_all[4]/fc_all[3] - 1)*100
  let step_95_96 = abs(fc_all[6]/fc_all[5] - 1)*100
  let step_96_97 = abs(fc_all[7]/fc_all[6] - 1)*100
  let bank_step_31_32 = abs(ohms_all[1]/ohms_all[2] - 1)*100
  let bank_step_63_64 = abs(ohms_all[3]/ohms_all[4] - 1)*100
  let bank_step_95_96 = abs(ohms_all[5]/ohms_all[6] - 1)*100
  print reach_down_pct reach_up_pct step_31_32 step_63_64 step_95_96 step_96_97
  print bank_step_31_32 bank_step_63_64 bank_step_95_96
  compose values values step_31_32 step_63_64 step_95_96
  compose valid values 1 1 1
  let sense = 1
  .include worst.inc
  let largest_step_pct = worst
  print largest_step_pct
  let excess_31_32 = abs(step_31_32 - bank_step_31_32)
  let excess_63_64 = abs(step_63_64 - bank_step_63_64)
  let excess_95_96 = abs(step_95_96 - bank_step_95_96)
  compose values values excess_31_32 excess_63_64 excess_95_96
  .include worst.inc
  let boundary_excess_pct = worst
  print boundary_excess_pct
else
  echo "codes: $&bad codes gave no corner"
  echo "reach_down_pct = nan"
  echo "reach_up_pct = nan"
  echo "largest_step_pct = nan"
  echo "boundary_excess_pct = nan"
end
.endc
.end
