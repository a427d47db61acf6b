* Deviation of an AC response from the optimum-L magnitude
* Reads response_rel and fc, as corner.inc leaves them, in the current AC
* plot. The ideal fourth-order magnitude is |H|^2 = 1/(1 + 3x^2 - 8x^3 + 6x^4)
* with x = (f/fc)^2. Sets shape_pass_db, the largest deviation from 0.1 fc to
* 0.9 fc, and shape_stop_db, the largest from 1.5 fc to 4 fc, both in dB and
* both -1 where a band holds no frequency point.
let shape_f = real(frequency)
let shape_x = (shape_f/fc)^2
let shape_ideal_db = -10*log10(1 + 3*shape_x^2 - 8*shape_x^3 + 6*shape_x^4)
let shape_deviation = abs(response_rel - shape_ideal_db)
let shape_in_pass = (shape_f ge 0.1*fc) and (shape_f le 0.9*fc)
let shape_in_stop = (shape_f ge 1.5*fc) and (shape_f le 4*fc)
let shape_pass_db = -1
let shape_stop_db = -1
if vecmax(shape_in_pass) gt 0
  let shape_pass_db = vecmax(shape_deviation*shape_in_pass)
end
if vecmax(shape_in_stop) gt 0
  let shape_stop_db = vecmax(shape_deviation*shape_in_stop)
end
