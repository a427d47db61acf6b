Op-amp input noise
* One op-amp, open loop about its symmetric operating point, input-referred
* noise density from the differential input source

.param vdd=1.8
.options num_threads=1
.include ../spice/javrel.spice

* Supplies, common mode and bias current
Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Ib ib 0 10u

* One differential source at the inputs, about vcm, split by ideal halves
* Each input follows the opposite output at DC through an ideal 1 MH
* inductor, which sets the operating point, and the source at AC through an
* ideal 1 F capacitor, so from 20 kHz the op-amp runs open loop.
Vd d 0 dc 0 ac 1
Edp sp vcm d 0 0.5
Edn sn vcm d 0 -0.5
Cdp sp inp 1
Cdn sn inn 1
Lfp outn inp 1e6
Lfn outp inn 1e6

* The op-amp with its CMFB wire closed, INT4's load on each output
Xamp inp inn outp outn vcm cm cm ib vdd 0 opamp
Clp outp 0 2p
Cln outn 0 2p
Xlp outp vcm 0 vdd vdd 0 0 0 0 0 vdd 0 sprb
Xln outn vcm 0 vdd vdd 0 0 0 0 0 vdd 0 sprb

.control
option sparse
noise v(outp,outn) vd lin 5 20k 100k
setplot noise1
let input_noise_20k_nv = inoise_spectrum[0]*1e9
let input_noise_100k_nv = inoise_spectrum[4]*1e9
print input_noise_20k_nv input_noise_100k_nv
.endc
.end
