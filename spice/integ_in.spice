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

* C1 pair, top plate on the virtual ground
XC1p vgn platep cint1
XC1n vgp platen cint1

* Phase-lead resistors, bottom plate to output
* Sized as in integ, Rz C1 = 1/(2 pi GBW beta) + 1.7 ns, with GBW = 34.7 MHz
* and beta = 0.88 (four banks on each virtual ground). That is 6.9 ns, so
* Rz = 527 Ohm, 3.37 um of the 2.85 um res_high_po.
XRzp platep outp vss sky130_fd_pr__res_high_po_2p85 l=3.37
XRzn platen outn vss sky130_fd_pr__res_high_po_2p85 l=3.37

* Estimated wire loads until the core is drawn
* 40 fF on each virtual ground (about 150 um of metal to eight banks and C1),
* 120 fF on each output (about 450 um to INT2 and the own bank), 5 fF on cmo-cmc.
* 136 fF on each C1 bottom plate, which the kit's MIM model lacks: 16 metal3
* plates of 20.36 um square over field oxide at 12.4 aF/um2 and 41 aF/um of edge.
Cwvgp vgp vss 40f
Cwvgn vgn vss 40f
Cwop outp vss 120f
Cwon outn vss 120f
Cwcm cmc vss 5f
Cwbp platep vss 136f
Cwbn platen vss 136f
.ends
