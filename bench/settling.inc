* Settling time of an error waveform
* Reads the vector error (never negative) in the current transient plot,
* band, t_begin and t_end. Sets settled_at, the last time in t_begin to t_end
* at which error is at or above band, or t_begin where it never is. Sets it
* to -1 where error is still at or above band in the last tenth of the span,
* which means that it has not settled.
let settle_peak = 0
meas tran settle_peak max error from=$&t_begin to=$&t_end
let settle_hold = t_end - 0.1*(t_end - t_begin)
let settle_tail = 0
meas tran settle_tail max error from=$&settle_hold to=$&t_end
let settled_at = t_begin
if settle_peak ge band
  meas tran settled_at when error=$&band cross=last from=$&t_begin to=$&t_end
end
if settle_tail ge band
  let settled_at = -1
end
