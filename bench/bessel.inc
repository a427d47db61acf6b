* Bessel shape and group delay of an AC response
* Reads response, response_rel and fc, as corner.inc leaves them, in the
* current AC plot. The ideal is 105/B4(s), scaled so that it falls 3.0103 dB
* at fc. Sets bessel_pass_db, the largest magnitude deviation from 0.1 fc to
* 0.9 fc, in dB; gd0_ns, the group delay at the second point; and gd_var_pct,
* the largest departure of the group delay from gd0 up to fc, in percent of
* gd0, with the delay at fc itself interpolated. Each stays -1 where its
* band holds no frequency point.
let bessel_f = real(frequency)
let bessel_x = 2.11391767*bessel_f/fc
let bessel_re = bessel_x^4 - 45*bessel_x^2 + 105
let bessel_im = 105*bessel_x - 10*bessel_x^3
let bessel_ideal_db = 20*log10(105) - 10*log10(bessel_re^2 + bessel_im^2)
let bessel_deviation = abs(response_rel - bessel_ideal_db)
let bessel_in_pass = (bessel_f ge 0.1*fc) and (bessel_f le 0.9*fc)
let bessel_pass_db = -1
if vecmax(bessel_in_pass) gt 0
  let bessel_pass_db = vecmax(bessel_deviation*bessel_in_pass)
end

* Group delay by central differences of the continuous phase
let gd_phase = cph(response)
let gd_n = length(bessel_f)
let gd_s = bessel_f*0
let gd_i = 1
while gd_i lt gd_n - 1
  let gd_s[gd_i] = -(gd_phase[gd_i+1] - gd_phase[gd_i-1])/(2*pi*(bessel_f[gd_i+1] - bessel_f[gd_i-1]))
  let gd_i = gd_i + 1
end

* Largest departure from the low-frequency delay, up to fc
let gd0_ns = -1
let gd_var_pct = -1
if (gd_n gt 3) and (fc gt 0)
  let gd0_ns = gd_s[1]*1e9
  let gd_var_pct = 0
  let gd_i = 1
  while gd_i lt gd_n - 1
    let gd_at = -1
    if bessel_f[gd_i] le fc
      let gd_at = gd_s[gd_i]
    end
    if (bessel_f[gd_i] gt fc) and (bessel_f[gd_i-1] le fc) and (gd_i gt 1)
      let gd_at = gd_s[gd_i-1] + (fc - bessel_f[gd_i-1])*(gd_s[gd_i] - gd_s[gd_i-1])/(bessel_f[gd_i] - bessel_f[gd_i-1])
    end
    if gd_at gt 0
      let gd_departure = abs(gd_at/gd_s[1] - 1)*100
      if gd_departure gt gd_var_pct
        let gd_var_pct = gd_departure
      end
    end
    let gd_i = gd_i + 1
  end
end
