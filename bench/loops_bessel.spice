Javrel op-amp loop gains in place, Bessel mode
* Every op-amp in the whole filter with the Bessel capacitors switched in, as
* in loops.spice, at the ends and the middle of the trim range

.param vdd=1.8
.options num_threads=1
* Every operating point of the filter needs gmin stepping, so the plain Newton
* attempt before it is skipped. KLU is the faster solver here.
.options klu noopiter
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

* Bessel mode
Vmode mode 0 {vdd}
.csparam trim_level={vdd}

* Input through 1 kOhm per side at vdd/2
Vsp sp 0 dc {vdd/2}
Vsn sn 0 dc {vdd/2}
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

* Bessel mode at three codes
compose codes values 0 64 127
.include loop_gain.inc
.endc

.end
