* Resistor bank HD3, sprb alone
.param vdd=1.8
.param vcm={vdd/2}
.options num_threads=1 reltol=1e-5 abstol=1e-14 vntol=1e-7

* drive, virtual grounds and trim levels
va a 0 dc {vcm} sin({vcm} 0.25 50k)
vhi hi 0 {vdd}
vlo lo 0 0
vsup vdd 0 {vdd}
vb96 b96 0 {vcm}
vb100 b100 0 {vcm}
vb16 b16 0 {vcm}
vb31 b31 0 {vcm}

* banks at codes 96, 100, 16 and 31 (pins: coarse[2:0], fine[4:0])
x96 a b96 hi hi hi lo lo lo lo lo vdd 0 sprb
x100 a b100 hi hi hi lo lo hi lo lo vdd 0 sprb
x16 a b16 lo lo lo hi lo lo lo lo vdd 0 sprb
x31 a b31 lo lo lo hi hi hi hi hi vdd 0 sprb

.save i(vb96) i(vb100) i(vb16) i(vb31)

.control
* Skip the first period, then take two whole periods
tran 10n 60u 20u 10n
let t_start = 20u
let t_stop = 60u
let fundamental = 50e3
let worst = -1000
let failed = 0

foreach code 96 100 16 31
  * Clear the last code's figures, so a failed step reads as nan
  unlet signal h1 h3 hd3_dbc
  let signal = -i(vb{$code})
  .include harmonics.inc
  if h1 > 1e-7
    let hd3_t{$code} = hd3_dbc
    print hd3_t{$code}
    if hd3_dbc > worst
      let worst = hd3_dbc
    end
  else
    echo "hd3_t{$code} = nan"
    let failed = 1
  end
end

if failed = 0
  let hd3_dbc = worst
  print hd3_dbc
else
  echo "hd3_dbc = nan"
end
.endc
.end
