Javrel output offset and common mode
* DC output difference and common mode at mid code, input at vdd/2

.param vdd=1.8
.options num_threads=1
.include ../spice/javrel.spice

Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 10u

* Input at vdd/2 through 1 kOhm per side
Vsp sp 0 {vdd/2}
Vsn sn 0 {vdd/2}
Rsp sp inp 1k
Rsn sn inn 1k

* Filter at mid code t = 64
Xdut inp inn outp outn 0 vdd vdd 0 0 0 0 0 0 vdd ibias vcm_monitor vdd vss javrel

* ADC sampling capacitors
Clp outp 0 2p
Cln outn 0 2p

.control
op
let offset_mv = (v(outp) - v(outn))*1e3
let cm_error_mv = ((v(outp) + v(outn))/2 - v(vcm_monitor))*1e3
print offset_mv cm_error_mv
.endc
.end
