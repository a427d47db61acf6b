* Javrel filter top

* Leapfrog of the doubly terminated Legendre ladder. With y1..y4 the
* differential integrator outputs, the wiring below realises
*   INT1  y1 = -(2 vin + y1 - y2)/(s R C1)
*   INT2  y2 = -(y1 - y3)/(s R C2)
*   INT3  y3 = -(y2 - y4)/(s R C3)
*   INT4  y4 = -(y3 + y4)/(s R C4)
* which gives out = y4 = vin at DC. A minus sign is a crossed pair of wires.
* Each integrator's op-amp outputs join its network outputs, and its cmo its
* cmc, by the wires below (the repeated nets of each instance).
* vcm is a monitor output of the internal divider (about 117 kOhm source): it
* must not be loaded.
.include integ_in.spice
.include integ.spice

.subckt javrel inp inn outp outn
+ trim_coarse[2] trim_coarse[1] trim_coarse[0]
+ trim_fine[4] trim_fine[3] trim_fine[2] trim_fine[1] trim_fine[0]
+ bessel enable ibias vcm vdd vss

* bessel high selects the Bessel response. enable is not used yet: the
* filter runs whatever its level.

* Bias tree and vcm
Xbias ibias bias3 bias2 bias1 bias0 vcm vdd vss bias

* INT1, C1 = 13.10 pF
Xint1 inp inn y2n y2p y1p y1n y1p y1n cm1 cm1 vcm bias0
+ trim_coarse[2] trim_coarse[1] trim_coarse[0] trim_fine[4] trim_fine[3] trim_fine[2] trim_fine[1] trim_fine[0] bessel vdd vss integ_in

* INT2, C2 = 16.41 pF
Xint2 y1p y1n y3n y3p y2p y2n y2p y2n cm2 cm2 vcm bias1
+ trim_coarse[2] trim_coarse[1] trim_coarse[0] trim_fine[4] trim_fine[3] trim_fine[2] trim_fine[1] trim_fine[0] bessel vdd vss integ stage=2

* INT3, C3 = 12.37 pF
Xint3 y2p y2n outn outp y3p y3n y3p y3n cm3 cm3 vcm bias2
+ trim_coarse[2] trim_coarse[1] trim_coarse[0] trim_fine[4] trim_fine[3] trim_fine[2] trim_fine[1] trim_fine[0] bessel vdd vss integ stage=3

* INT4, C4 = 9.07 pF, load termination by its own bank
Xint4 y3p y3n outp outn outp outn outp outn cm4 cm4 vcm bias3
+ trim_coarse[2] trim_coarse[1] trim_coarse[0] trim_fine[4] trim_fine[3] trim_fine[2] trim_fine[1] trim_fine[0] bessel vdd vss integ stage=4
.ends
