* Input integrator INT1

* Its leaf cells, so that the drawn cell's schematic stands alone for LVS
.include ../build/xschem/opamp.spice
.include ../build/xschem/sprb.spice
.include cint.spice

* The filter input reaches the virtual grounds through two banks in parallel
* (R/2), which gives the ladder's 0 dB at DC. The own-output bank is the source
* termination, and fbp/fbn carry INT2's output, already crossed at the top.
.subckt integ_in inp inn fbp fbn outp outn oap oan cmo cmc vcm ibias
+ trim_coarse[2] trim_coarse[1] trim_coarse[0]
+ trim_fine[4] trim_fine[3] trim_fine[2] trim_fine[1] trim_fine[0] vdd vss

* Op-amp
* Its outputs (oap, oan) and its CMFB output and control (cmo, cmc) are
* ports of their own, joined to outp, outn and to each other by wires in the
* top, so that a bench can break both loops at the cell's ports.
Xamp vgp vgn oap oan vcm cmo cmc ibias vdd vss opamp

* Input banks, two per side
Xinp1 inp vgn trim_coarse[2] trim_coarse[1] trim_coarse[0] trim_fine[4] trim_fine[3] trim_fine[2] trim_fine[1] trim_fine[0] vdd vss sprb
Xinp2 inp vgn trim_coarse[2] trim_coarse[1] trim_coarse[0] trim_fine[4] trim_fine[3] trim_fine[2] trim_fine[1] trim_fine[0] vdd vss sprb
Xinn1 inn vgp trim_coarse[2] trim_coarse[1] trim_coarse[0] trim_fine[4] trim_fine[3] trim_fine[2] trim_fine[1] trim_fine[0] vdd vss sprb
Xinn2 inn vgp trim_coarse[2] trim_coarse[1] trim_coarse[0] trim_fine[4] trim_fine[3] trim_fine[2] trim_fine[1] trim_fine[0] vdd vss sprb

* Source termination
Xownp outp vgn trim_coarse[2] trim_coarse[1] trim_coarse[0] trim_fine[4] trim_fine[3] trim_fine[2] trim_fine[1] trim_fine[0] vdd vss sprb
Xownn outn vgp trim_coarse[2] trim_coarse[1] trim_coarse[0] trim_fine[4] trim_fine[3] trim_fine[2] trim_fine[1] trim_fine[0] vdd vss sprb

* INT2 feedback
Xfbp fbp vgn trim_coarse[2] trim_coarse[1] trim_coarse[0] trim_fine[4] trim_fine[3] trim_fine[2] trim_fine[1] trim_fine[0] vdd vss sprb
Xfbn fbn vgp trim_coarse[2] trim_coarse[1] trim_coarse[0] trim_fine[4] trim_fine[3] trim_fine[2] trim_fine[1] trim_fine[0] vdd vss sprb

* C1 pair
XC1p outp vgn cint1
XC1n outn vgp cint1

* Estimated wire loads until the core is drawn
* 40 fF on each virtual ground (about 150 um of metal to eight banks and C1),
* 120 fF on each output (about 450 um to INT2 and the own bank), 5 fF on cmo-cmc.
Cwvgp vgp vss 40f
Cwvgn vgn vss 40f
Cwop outp vss 120f
Cwon outn vss 120f
Cwcm cmc vss 5f
.ends
