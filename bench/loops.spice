Javrel op-amp loop gains in place
* Every op-amp in the whole filter, its DM loop broken by Tian probes between
* its outputs and its network's, its CM loop at the cmo-cmc wire

.param vdd=1.8
.options num_threads=1
.include ../spice/javrel.spice

* Supply, bias current and trim word
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 10u
Vc2 c2 0 0
Vc1 c1 0 {vdd}
Vc0 c0 0 {vdd}
Vf4 f4 0 0
Vf3 f3 0 0
Vf2 f2 0 0
Vf1 f1 0 0
Vf0 f0 0 0

* Legendre mode
Vmode mode 0 0
.csparam trim_level={vdd}

* Input through 1 kOhm per side at vdd/2, with a 1 Vppd 50 kHz tone for the transient
Vsp sp 0 dc {vdd/2} sin({vdd/2} 0.25 50k 0)
Vsn sn 0 dc {vdd/2} sin({vdd/2} -0.25 50k 0)
Rsp sp inp 1k
Rsn sn inn 1k

* The filter, as in javrel.spice (its output named y4 here), with the wires between each op-amp's outputs
* and its network's outputs, and between cmo and cmc, left open for the probes
Xbias ibias bias3 bias2 bias1 bias0 vcm vdd vss bias
Xint1 inp inn y2n y2p y1p y1n a1p a1n cmo1 cmc1 vcm bias0
+ c2 c1 c0 f4 f3 f2 f1 f0 mode vdd vss integ_in
Xint2 y1p y1n y3n y3p y2p y2n a2p a2n cmo2 cmc2 vcm bias1
+ c2 c1 c0 f4 f3 f2 f1 f0 mode vdd vss integ stage=2
Xint3 y2p y2n y4n y4p y3p y3n a3p a3n cmo3 cmc3 vcm bias2
+ c2 c1 c0 f4 f3 f2 f1 f0 mode vdd vss integ stage=3
Xint4 y3p y3n y4p y4n y4p y4n a4p a4n cmo4 cmc4 vcm bias3
+ c2 c1 c0 f4 f3 f2 f1 f0 mode vdd vss integ stage=4

* ADC sampling capacitors
Clp y4p 0 2p
Cln y4n 0 2p

* Probes: DM voltage in series with each output, DM current into the op-amp
* side, CM voltage and current at the cmo-cmc break
Vdp1 a1p y1p dc 0 ac 0
Vdn1 a1n y1n dc 0 ac 0
Idp1 0 a1p dc 0 ac 0
Idn1 0 a1n dc 0 ac 0
Vcp1 cmo1 cmc1 dc 0 ac 0
Icp1 0 cmo1 dc 0 ac 0
Vdp2 a2p y2p dc 0 ac 0
Vdn2 a2n y2n dc 0 ac 0
Idp2 0 a2p dc 0 ac 0
Idn2 0 a2n dc 0 ac 0
Vcp2 cmo2 cmc2 dc 0 ac 0
Icp2 0 cmo2 dc 0 ac 0
Vdp3 a3p y3p dc 0 ac 0
Vdn3 a3n y3n dc 0 ac 0
Idp3 0 a3p dc 0 ac 0
Idn3 0 a3n dc 0 ac 0
Vcp3 cmo3 cmc3 dc 0 ac 0
Icp3 0 cmo3 dc 0 ac 0
Vdp4 a4p y4p dc 0 ac 0
Vdn4 a4n y4n dc 0 ac 0
Idp4 0 a4p dc 0 ac 0
Idn4 0 a4n dc 0 ac 0
Vcp4 cmo4 cmc4 dc 0 ac 0
Icp4 0 cmo4 dc 0 ac 0

.control
set noaskquit
save a1p a1n y1p y1n cmo1 xint1.vgp xint1.vgn i(Vdp1) i(Vdn1) i(Vcp1)
save a2p a2n y2p y2n cmo2 xint2.vgp xint2.vgn i(Vdp2) i(Vdn2) i(Vcp2)
save a3p a3n y3p y3n cmo3 xint3.vgp xint3.vgn i(Vdp3) i(Vdn3) i(Vcp3)
save a4p a4n y4p y4n cmo4 xint4.vgp xint4.vgn i(Vdp4) i(Vdn4) i(Vcp4)

* Sweep 20 points a decade from 100 Hz, so a frequency f sits at index 20*log10(f/100)
compose codes values 0 31 64 96 127
let n_codes = length(codes)
let dm_all = vector(4*n_codes)
let cm_all = vector(4*n_codes)
let dm_ok = vector(4*n_codes)
let cm_ok = vector(4*n_codes)
let slot = 0
let c = 0
while c lt n_codes
  let code = codes[c]
  set code_name = "t$&code"
  .include program.inc

  foreach k 1 2 3 4
    * Clear the last loop's figures, so a failed step leaves none
    unlet vv iv vi ii tdm tcm beta adm a0 gbw lg dm_pm cm_pm

    * Inject DM and CM voltage together, then DM and CM current. The circuit
    * is symmetric, so the DM injection moves no CM node and the other way round.
    alter Vdp{$k} acmag=1
    alter Vdn{$k} acmag=-1
    alter Vcp{$k} acmag=1
    ac dec 20 100 1g
    set by_voltage = $curplot
    alter Vdp{$k} acmag=0
    alter Vdn{$k} acmag=0
    alter Vcp{$k} acmag=0
    alter Idp{$k} acmag=1
    alter Idn{$k} acmag=-1
    alter Icp{$k} acmag=1
    ac dec 20 100 1g
    set by_current = $curplot
    alter Idp{$k} acmag=0
    alter Idn{$k} acmag=0
    alter Icp{$k} acmag=0

    * Form the Tian loop gains, DM on the half circuit
    let vv = ({$by_voltage}.v(a{$k}p) - {$by_voltage}.v(a{$k}n)) / 2
    let iv = ({$by_voltage}.i(Vdp{$k}) - {$by_voltage}.i(Vdn{$k})) / 2
    let vi = ({$by_current}.v(a{$k}p) - {$by_current}.v(a{$k}n)) / 2
    let ii = ({$by_current}.i(Vdp{$k}) - {$by_current}.i(Vdn{$k})) / 2
    let tdm = -1/(1 - 1/(2*(iv*vi - vv*ii) + vv + ii))
    let vv = {$by_voltage}.v(cmo{$k})
    let iv = {$by_voltage}.i(Vcp{$k})
    let vi = {$by_current}.v(cmo{$k})
    let ii = {$by_current}.i(Vcp{$k})
    let tcm = -1/(1 - 1/(2*(iv*vi - vv*ii) + vv + ii))

    * Divide by the feedback factor for the op-amp gain with its load
    let beta = ({$by_voltage}.v(xint{$k}.vgp) - {$by_voltage}.v(xint{$k}.vgn)) / ({$by_voltage}.v(y{$k}p) - {$by_voltage}.v(y{$k}n))
    let adm = tdm / beta
    let tdm_db = db(tdm)
    let tcm_db = db(tcm)
    let tdm_ph = 180/pi*ph(tdm)
    let tcm_ph = 180/pi*cph(tcm)
    let n = length(tdm)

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

    * Report A0 at 100 Hz, the single-pole GBW from the gain at 1 MHz, and the loop gain at 150 kHz
    let a0 = db(adm[0])
    let gbw = mag(adm[80])
    let x = 20*log10(150e3/100)
    let j = floor(x)
    let lg = tdm_db[j] + (x - j)*(tdm_db[j+1] - tdm_db[j])
    echo "a0_db_{$k}_{$code_name} = $&a0"
    echo "gbw_mhz_{$k}_{$code_name} = $&gbw"
    echo "lg150k_db_{$k}_{$code_name} = $&lg"

    * Take the DM margin at its crossing; above 180 deg it is positive feedback
    let pm = 1000
    if idm ge 0
      let w = tdm_db[idm] / (tdm_db[idm] - tdm_db[idm+1])
      let pm = 180 + tdm_ph[idm] + w*(tdm_ph[idm+1] - tdm_ph[idm])
    end
    let dm_pm = pm

    * Unwrap the CM phase from DC, at 0 deg for negative and -180 deg for positive DC feedback
    let ref = 0
    if cos(tcm_ph[0]*pi/180) lt 0
      let ref = -180
    end
    let turns = floor((tcm_ph[0] - ref)/360 + 0.5)
    let tcm_ph = tcm_ph - 360*turns
    let pm = 1000
    if icm ge 0
      let w = tcm_db[icm] / (tcm_db[icm] - tcm_db[icm+1])
      let pm = 180 + tcm_ph[icm] + w*(tcm_ph[icm+1] - tcm_ph[icm])
    end
    let cm_pm = pm

    * Keep the margins in the constant plot
    set dm_value = "$&dm_pm"
    set cm_value = "$&cm_pm"
    setplot const
    destroy $by_voltage $by_current
    let dm_all[slot] = $dm_value
    let cm_all[slot] = $cm_value
    let dm_ok[slot] = dm_all[slot] le 180
    let cm_ok[slot] = cm_all[slot] le 180
    if dm_ok[slot]
      echo "dm_pm_{$k}_{$code_name} = $dm_value"
    else
      echo "dm_pm_{$k}_{$code_name} = nan"
    end
    if cm_ok[slot]
      echo "cm_pm_{$k}_{$code_name} = $cm_value"
    else
      echo "cm_pm_{$k}_{$code_name} = nan"
    end
    let slot = slot + 1
  end
  let c = c + 1
end

* Report the least margin of the four op-amps over the codes
let sense = -1
let values = dm_all
let valid = dm_ok
.include worst.inc
if invalid eq 0
  let dm_pm_deg = worst
  print dm_pm_deg
else
  echo "loops: $&invalid DM loops with no margin"
  echo "dm_pm_deg = nan"
end
let values = cm_all
let valid = cm_ok
.include worst.inc
if invalid eq 0
  let cm_pm_deg = worst
  print cm_pm_deg
else
  echo "loops: $&invalid CM loops with no margin"
  echo "cm_pm_deg = nan"
end

* Open-loop HD3 of each op-amp at mid code, from its input error while the
* filter passes 1 Vppd at 50 kHz, so every output swings about 1 Vppd
let code = 64
.include program.inc
option reltol=1e-5
tran 20n 60u 0 20n
let t_start = 40u
let t_stop = 60u
let fundamental = 50e3
foreach k 1 2 3 4
  unlet signal h1 h3 hd3_dbc swing_vppd
  let signal = v(a{$k}p) - v(a{$k}n)
  .include harmonics.inc
  let swing_vppd = 2*h1
  let signal = v(xint{$k}.vgp) - v(xint{$k}.vgn)
  .include harmonics.inc
  echo "swing_vppd_{$k} = $&swing_vppd"
  echo "ol_hd3_dbc_{$k} = $&hd3_dbc"
end
.endc

.end
