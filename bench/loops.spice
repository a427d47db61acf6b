Op-amp DM and CM loop gain in each integrator

.param vdd=1.8
.options num_threads=1
.include spice/cint.spice

* Supplies and common mode
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}

* Filter input at vcm through the source resistance
Rsrcp srcp vcm 1k
Rsrcn srcn vcm 1k

* INT1: two input banks, own feedback bank, INT2 bank
Ib1 ib1 0 10u
Xop1 vgp1 vgn1 oap1 oan1 vcm cmo1 cmc1 ib1 vdd 0 opamp
Cwop1 oap1 0 120f
Cwon1 oan1 0 120f
Cwgp1 vgp1 0 40f
Cwgn1 vgn1 0 40f
Cwcm1 cmc1 0 5f
Xc1p vgn1 outp1 cint1
Xc1n vgp1 outn1 cint1
Xr1_0p srcp vgp1 0 vdd vdd 0 0 0 0 0 vdd 0 sprb
Xr1_0n srcn vgn1 0 vdd vdd 0 0 0 0 0 vdd 0 sprb
Xr1_1p srcp vgp1 0 vdd vdd 0 0 0 0 0 vdd 0 sprb
Xr1_1n srcn vgn1 0 vdd vdd 0 0 0 0 0 vdd 0 sprb
Xr1_2p vcm vgp1 0 vdd vdd 0 0 0 0 0 vdd 0 sprb
Xr1_2n vcm vgn1 0 vdd vdd 0 0 0 0 0 vdd 0 sprb
Xr1_3p outp1 vgn1 0 vdd vdd 0 0 0 0 0 vdd 0 sprb
Xr1_3n outn1 vgp1 0 vdd vdd 0 0 0 0 0 vdd 0 sprb
Xr1_4p outp1 vcm 0 vdd vdd 0 0 0 0 0 vdd 0 sprb
Xr1_4n outn1 vcm 0 vdd vdd 0 0 0 0 0 vdd 0 sprb

* Break the DM loop in series with each output and the CM loop at the cmo-cmc wire
Vdp1 oap1 outp1 dc 0 ac 0
Vdn1 oan1 outn1 dc 0 ac 0
Idp1 0 oap1 dc 0 ac 0
Idn1 0 oan1 dc 0 ac 0
Vcp1 cmo1 cmc1 dc 0 ac 0
Icp1 0 cmo1 dc 0 ac 0

* INT2: banks from INT1 and INT3
Ib2 ib2 0 10u
Xop2 vgp2 vgn2 oap2 oan2 vcm cmo2 cmc2 ib2 vdd 0 opamp
Cwop2 oap2 0 120f
Cwon2 oan2 0 120f
Cwgp2 vgp2 0 40f
Cwgn2 vgn2 0 40f
Cwcm2 cmc2 0 5f
Xc2p vgn2 outp2 cint2
Xc2n vgp2 outn2 cint2
Xr2_0p vcm vgp2 0 vdd vdd 0 0 0 0 0 vdd 0 sprb
Xr2_0n vcm vgn2 0 vdd vdd 0 0 0 0 0 vdd 0 sprb
Xr2_1p vcm vgp2 0 vdd vdd 0 0 0 0 0 vdd 0 sprb
Xr2_1n vcm vgn2 0 vdd vdd 0 0 0 0 0 vdd 0 sprb
Xr2_2p outp2 vcm 0 vdd vdd 0 0 0 0 0 vdd 0 sprb
Xr2_2n outn2 vcm 0 vdd vdd 0 0 0 0 0 vdd 0 sprb
Xr2_3p outp2 vcm 0 vdd vdd 0 0 0 0 0 vdd 0 sprb
Xr2_3n outn2 vcm 0 vdd vdd 0 0 0 0 0 vdd 0 sprb

* Break the DM loop in series with each output and the CM loop at the cmo-cmc wire
Vdp2 oap2 outp2 dc 0 ac 0
Vdn2 oan2 outn2 dc 0 ac 0
Idp2 0 oap2 dc 0 ac 0
Idn2 0 oan2 dc 0 ac 0
Vcp2 cmo2 cmc2 dc 0 ac 0
Icp2 0 cmo2 dc 0 ac 0

* INT3: banks from INT2 and INT4
Ib3 ib3 0 10u
Xop3 vgp3 vgn3 oap3 oan3 vcm cmo3 cmc3 ib3 vdd 0 opamp
Cwop3 oap3 0 120f
Cwon3 oan3 0 120f
Cwgp3 vgp3 0 40f
Cwgn3 vgn3 0 40f
Cwcm3 cmc3 0 5f
Xc3p vgn3 outp3 cint3
Xc3n vgp3 outn3 cint3
Xr3_0p vcm vgp3 0 vdd vdd 0 0 0 0 0 vdd 0 sprb
Xr3_0n vcm vgn3 0 vdd vdd 0 0 0 0 0 vdd 0 sprb
Xr3_1p vcm vgp3 0 vdd vdd 0 0 0 0 0 vdd 0 sprb
Xr3_1n vcm vgn3 0 vdd vdd 0 0 0 0 0 vdd 0 sprb
Xr3_2p outp3 vcm 0 vdd vdd 0 0 0 0 0 vdd 0 sprb
Xr3_2n outn3 vcm 0 vdd vdd 0 0 0 0 0 vdd 0 sprb
Xr3_3p outp3 vcm 0 vdd vdd 0 0 0 0 0 vdd 0 sprb
Xr3_3n outn3 vcm 0 vdd vdd 0 0 0 0 0 vdd 0 sprb

* Break the DM loop in series with each output and the CM loop at the cmo-cmc wire
Vdp3 oap3 outp3 dc 0 ac 0
Vdn3 oan3 outn3 dc 0 ac 0
Idp3 0 oap3 dc 0 ac 0
Idn3 0 oan3 dc 0 ac 0
Vcp3 cmo3 cmc3 dc 0 ac 0
Icp3 0 cmo3 dc 0 ac 0

* INT4: bank from INT3, own feedback bank, ADC load
Ib4 ib4 0 10u
Xop4 vgp4 vgn4 oap4 oan4 vcm cmo4 cmc4 ib4 vdd 0 opamp
Cwop4 oap4 0 120f
Cwon4 oan4 0 120f
Cwgp4 vgp4 0 40f
Cwgn4 vgn4 0 40f
Cwcm4 cmc4 0 5f
Xc4p vgn4 outp4 cint4
Xc4n vgp4 outn4 cint4
Xr4_0p vcm vgp4 0 vdd vdd 0 0 0 0 0 vdd 0 sprb
Xr4_0n vcm vgn4 0 vdd vdd 0 0 0 0 0 vdd 0 sprb
Xr4_1p outp4 vgn4 0 vdd vdd 0 0 0 0 0 vdd 0 sprb
Xr4_1n outn4 vgp4 0 vdd vdd 0 0 0 0 0 vdd 0 sprb
Xr4_2p outp4 vcm 0 vdd vdd 0 0 0 0 0 vdd 0 sprb
Xr4_2n outn4 vcm 0 vdd vdd 0 0 0 0 0 vdd 0 sprb
Xr4_3p outp4 vcm 0 vdd vdd 0 0 0 0 0 vdd 0 sprb
Xr4_3n outn4 vcm 0 vdd vdd 0 0 0 0 0 vdd 0 sprb
Cadcp4 outp4 0 2p
Cadcn4 outn4 0 2p

* Break the DM loop in series with each output and the CM loop at the cmo-cmc wire
Vdp4 oap4 outp4 dc 0 ac 0
Vdn4 oan4 outn4 dc 0 ac 0
Idp4 0 oap4 dc 0 ac 0
Idn4 0 oan4 dc 0 ac 0
Vcp4 cmo4 cmc4 dc 0 ac 0
Icp4 0 cmo4 dc 0 ac 0

.save vgp1 vgn1 oap1 oan1 outp1 outn1 cmo1 vgp2 vgn2 oap2 oan2 outp2 outn2 cmo2 vgp3 vgn3 oap3 oan3 outp3 outn3 cmo3 vgp4 vgn4 oap4 oan4 outp4 outn4 cmo4
.save i(Vdp1) i(Vdn1) i(Vcp1) i(Vdp2) i(Vdn2) i(Vcp2) i(Vdp3) i(Vdn3) i(Vcp3) i(Vdp4) i(Vdn4) i(Vcp4)

* Sweep 40 points a decade from 10 Hz, so a frequency f sits at index 40*log10(f/10)
.control
set noaskquit

* Inject DM voltage, then DM current, antisymmetric on the two sides
foreach k 1 2 3 4
  alter Vdp$k acmag=1
  alter Vdn$k acmag=-1
end
ac dec 40 10 1g
foreach k 1 2 3 4
  alter Vdp$k acmag=0
  alter Vdn$k acmag=0
  alter Idp$k acmag=1
  alter Idn$k acmag=-1
end
ac dec 40 10 1g

* Inject CM voltage, then CM current, at the cmo-cmc break
foreach k 1 2 3 4
  alter Idp$k acmag=0
  alter Idn$k acmag=0
  alter Vcp$k acmag=1
end
ac dec 40 10 1g
foreach k 1 2 3 4
  alter Vcp$k acmag=0
  alter Icp$k acmag=1
end
ac dec 40 10 1g

let f = real(frequency)
let n = length(f)
let dm_worst = 1000
let cm_worst = 1000
let dm_bad = 0
let cm_bad = 0
foreach k 1 2 3 4

  * Form the Tian loop gains, DM on the half circuit
  let vv = (ac1.v(oap$k) - ac1.v(oan$k)) / 2
  let iv = (ac1.i(Vdp$k) - ac1.i(Vdn$k)) / 2
  let vi = (ac2.v(oap$k) - ac2.v(oan$k)) / 2
  let ii = (ac2.i(Vdp$k) - ac2.i(Vdn$k)) / 2
  let tdm = -1/(1 - 1/(2*(iv*vi - vv*ii) + vv + ii))
  let vv = ac3.v(cmo$k)
  let iv = ac3.i(Vcp$k)
  let vi = ac4.v(cmo$k)
  let ii = ac4.i(Vcp$k)
  let tcm = -1/(1 - 1/(2*(iv*vi - vv*ii) + vv + ii))

  * Divide by the feedback factor for the op-amp gain with its load
  let beta = (ac1.v(vgp$k) - ac1.v(vgn$k)) / (ac1.v(outp$k) - ac1.v(outn$k))
  let adm = tdm / beta
  let tdm_db = db(tdm)
  let tcm_db = db(tcm)
  let tdm_ph = 180/pi*ph(tdm)
  let tcm_ph = 180/pi*cph(tcm)

  * Find the first downward 0 dB crossing of each loop gain
  let idm = -1
  let icm = -1
  let i = 0
  while i lt n - 1
    if idm lt 0
      if tdm_db[i] ge 0 and tdm_db[i+1] lt 0
        let idm = i
      end
    end
    if icm lt 0
      if tcm_db[i] ge 0 and tcm_db[i+1] lt 0
        let icm = i
      end
    end
    let i = i + 1
  end

  * Report A0, the single-pole GBW from the gain at 1 MHz, and the loop gain at 150 kHz
  let a0 = db(adm[0])
  let gbw = mag(adm[200])
  let x = 40*log10(150e3/10)
  let j = floor(x)
  let lg = tdm_db[j] + (x - j)*(tdm_db[j+1] - tdm_db[j])
  echo "a0_db_$k = $&a0"
  echo "gbw_mhz_$k = $&gbw"
  echo "lg150k_db_$k = $&lg"

  * Take the DM margin at its crossing; above 180 deg it is positive feedback
  if idm ge 0
    let w = tdm_db[idm] / (tdm_db[idm] - tdm_db[idm+1])
    let pm = 180 + tdm_ph[idm] + w*(tdm_ph[idm+1] - tdm_ph[idm])
  else
    let pm = 1000
  end
  if pm le 180
    echo "dm_pm_$k = $&pm"
    if pm lt dm_worst
      let dm_worst = pm
    end
  else
    echo "dm_pm_$k = nan"
    let dm_bad = dm_bad + 1
  end

  * Unwrap the CM phase from DC, at 0 deg for negative and -180 deg for positive DC feedback
  let ref = 0
  if cos(tcm_ph[0]*pi/180) lt 0
    let ref = -180
  end
  let turns = floor((tcm_ph[0] - ref)/360 + 0.5)
  let tcm_ph = tcm_ph - 360*turns
  if icm ge 0
    let w = tcm_db[icm] / (tcm_db[icm] - tcm_db[icm+1])
    let pm = 180 + tcm_ph[icm] + w*(tcm_ph[icm+1] - tcm_ph[icm])
  else
    let pm = 1000
  end
  if pm le 180
    echo "cm_pm_$k = $&pm"
    if pm lt cm_worst
      let cm_worst = pm
    end
  else
    echo "cm_pm_$k = nan"
    let cm_bad = cm_bad + 1
  end
end

* Report the least margin of the four
if dm_bad eq 0
  echo "dm_pm_deg = $&dm_worst"
else
  echo "dm_pm_deg = nan"
end
if cm_bad eq 0
  echo "cm_pm_deg = $&cm_worst"
else
  echo "cm_pm_deg = nan"
end
.endc

.end
