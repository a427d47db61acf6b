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
+ trim_fine[4] trim_fine[3] trim_fine[2] trim_fine[1] trim_fine[0] bessel vdd vss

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

* Bessel sub-arrays, switched in with bessel high
* C1 grows to the Bessel set's 1.0085 x g1 x 8.376 pF = 18.93 pF: eight
* units of 18.94 um add 5.83 pF per side. The 1.0085 scales the whole
* Bessel set (spice/integ.spice).
Xmode bessel legendre vdd vss modeinv
XC1bp vgn platep bessel legendre vdd vss csub w=18.94
XC1bn vgp platen bessel legendre vdd vss csub w=18.94

* Phase-lead resistors, bottom plate to output
* Sized as in integ, Rz C1 = 1/(2 pi GBW beta) + 1.7 ns, with GBW = 34.7 MHz
* and beta = 0.88 (four banks on each virtual ground). That is 6.9 ns, so
* Rz = 527 Ohm, 3.37 um of the 2.85 um res_high_po.
XRzp platep outp vss sky130_fd_pr__res_high_po_2p85 l=3.37
XRzn platen outn vss sky130_fd_pr__res_high_po_2p85 l=3.37

* No wire loads here: the cell is drawn, and its extraction gives them.
.ends
