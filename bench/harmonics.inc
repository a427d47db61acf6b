* First and third harmonics of a transient signal
* Reads the vector signal in the current transient plot, fundamental (Hz),
* and t_start and t_stop, which must span a whole number of periods. Sets
* h1 and h3, the amplitudes, and hd3_dbc.
let harmonic_w = 2*pi*fundamental
let harmonic_s1 = signal*sin(harmonic_w*time)
let harmonic_c1 = signal*cos(harmonic_w*time)
let harmonic_s3 = signal*sin(3*harmonic_w*time)
let harmonic_c3 = signal*cos(3*harmonic_w*time)
meas tran harmonic_s1_int integ harmonic_s1 from=$&t_start to=$&t_stop
meas tran harmonic_c1_int integ harmonic_c1 from=$&t_start to=$&t_stop
meas tran harmonic_s3_int integ harmonic_s3 from=$&t_start to=$&t_stop
meas tran harmonic_c3_int integ harmonic_c3 from=$&t_start to=$&t_stop
let h1 = 2*sqrt(harmonic_s1_int^2 + harmonic_c1_int^2)/(t_stop - t_start)
let h3 = 2*sqrt(harmonic_s3_int^2 + harmonic_c3_int^2)/(t_stop - t_start)
let hd3_dbc = 20*log10(h3/h1)
