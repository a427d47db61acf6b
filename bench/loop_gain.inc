* Loop gains of the four op-amps in place
* Reads codes, the trim codes to measure, and trim_level, and needs the
* deck's Tian probes and save list as in loops.spice. Sweeps 20 points a
* decade from 100 Hz, so a frequency f sits at index 20*log10(f/100). Echoes
* A0 at 100 Hz, the single-pole GBW from the gain at 1 MHz, the loop gain at
* 150 kHz and both margins of every op-amp at every code, and sets
* dm_pm_deg and cm_pm_deg, the least margins over them, or echoes them as nan
* where a loop has no margin.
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
