* Integrator with two inputs, INT2 to INT4

* Each input pair (ap, an) reaches the virtual grounds through one bank per
* side, so the output is -(ap1-an1 + ap2-an2)/(sRC). Signs are set by the
* wiring above. The unit width w sets the capacitor (see cint.spice).
.subckt integ ap1 an1 ap2 an2 outp outn oap oan cmo cmc vcm ibias
+ trim_coarse[2] trim_coarse[1] trim_coarse[0]
+ trim_fine[4] trim_fine[3] trim_fine[2] trim_fine[1] trim_fine[0] vdd vss w=20

* Op-amp, with its outputs and cmo, cmc as ports, as in integ_in
Xamp vgp vgn oap oan vcm cmo cmc ibias vdd vss opamp

* Input banks
Xa1p ap1 vgn trim_coarse[2] trim_coarse[1] trim_coarse[0] trim_fine[4] trim_fine[3] trim_fine[2] trim_fine[1] trim_fine[0] vdd vss sprb
Xa1n an1 vgp trim_coarse[2] trim_coarse[1] trim_coarse[0] trim_fine[4] trim_fine[3] trim_fine[2] trim_fine[1] trim_fine[0] vdd vss sprb
Xa2p ap2 vgn trim_coarse[2] trim_coarse[1] trim_coarse[0] trim_fine[4] trim_fine[3] trim_fine[2] trim_fine[1] trim_fine[0] vdd vss sprb
Xa2n an2 vgp trim_coarse[2] trim_coarse[1] trim_coarse[0] trim_fine[4] trim_fine[3] trim_fine[2] trim_fine[1] trim_fine[0] vdd vss sprb

* Capacitor pair, 16 units of w x w um per side
XCp outp vgn cint w={w}
XCn outn vgp cint w={w}

* Estimated wire loads until the core is drawn
* 40 fF on each virtual ground, 120 fF on each output (runs to two other
* integrators), 5 fF on cmo-cmc.
Cwvgp vgp vss 40f
Cwvgn vgn vss 40f
Cwop outp vss 120f
Cwon outn vss 120f
Cwcm cmc vss 5f
.ends
