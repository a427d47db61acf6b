* Integrator with two inputs, INT2 to INT4

* Each input pair (ap, an) reaches the virtual grounds through one bank per
* side, so the output is -(ap1-an1 + ap2-an2)/(sRC). Signs are set by the
* wiring above. stage (2, 3 or 4) picks the capacitor from the table below.
.subckt integ ap1 an1 ap2 an2 outp outn oap oan cmo cmc vcm ibias
+ trim_coarse[2] trim_coarse[1] trim_coarse[0]
+ trim_fine[4] trim_fine[3] trim_fine[2] trim_fine[1] trim_fine[0] bessel vdd vss stage=2

* Capacitor per side, eight kept units of wk and eight Legendre-only units of ws
* The kept part is the Bessel set, 1.0085 x g x 8.376 pF, and the two
* together are the Legendre value. The 1.0085 is fitted on transistors with
* the extracted INT1, so that one code lands both modes' corners within 1%.
*   stage  Legendre   Bessel    wk        ws
*   C2     16.41 pF   9.14 pF   23.75 um  21.16 um
*   C3     12.37 pF   5.68 pF   18.69 um  20.29 um
*   C4      9.07 pF   1.97 pF   10.95 um  20.92 um
.param wk = {stage == 2 ? 23.75 : stage == 3 ? 18.69 : 10.95}
.param ws = {stage == 2 ? 21.16 : stage == 3 ? 20.29 : 20.92}
.param cl = {8*(2.0e-15*wk*wk + 0.6e-15*wk) + 8*(2.0e-15*ws*ws + 0.6e-15*ws)}

* Op-amp, with its outputs and cmo, cmc as ports, as in integ_in
Xamp vgp vgn oap oan vcm cmo cmc ibias vdd vss opamp

* Input banks
Xa1p ap1 vgn trim_coarse[2] trim_coarse[1] trim_coarse[0] trim_fine[4] trim_fine[3] trim_fine[2] trim_fine[1] trim_fine[0] vdd vss sprb
Xa1n an1 vgp trim_coarse[2] trim_coarse[1] trim_coarse[0] trim_fine[4] trim_fine[3] trim_fine[2] trim_fine[1] trim_fine[0] vdd vss sprb
Xa2p ap2 vgn trim_coarse[2] trim_coarse[1] trim_coarse[0] trim_fine[4] trim_fine[3] trim_fine[2] trim_fine[1] trim_fine[0] vdd vss sprb
Xa2n an2 vgp trim_coarse[2] trim_coarse[1] trim_coarse[0] trim_fine[4] trim_fine[3] trim_fine[2] trim_fine[1] trim_fine[0] vdd vss sprb

* Capacitor pair, top plate on the virtual ground
XCp vgn platep cint8 w={wk}
XCn vgp platen cint8 w={wk}

* Legendre-only units, switched out with bessel high
Xmode bessel legendre vdd vss modeinv
XCsp vgn platep legendre bessel vdd vss csub w={ws}
XCsn vgp platen legendre bessel vdd vss csub w={ws}

* Phase-lead resistors, bottom plate to output
* The op-amp's finite bandwidth lags each integrator by f/(beta GBW), and the
* banks' own capacitance delays their current by about 1.7 ns at mid code.
* Rz C = 1/(2 pi GBW beta) + 1.7 ns cancels both: 6.8 ns for GBW = 34 MHz and
* the high-frequency feedback factor beta = C/(C + Cvg) of 0.89 to 0.94 (loops
* bench, mid code). The 2.85 um res_high_po is 143 Ohm + 114 Ohm/um at tt, so
* l = (6.8 ns/C - 143)/114 gives 2.38 um (415 Ohm) for C2, 3.57 um (550 Ohm)
* for C3 and 5.32 um (749 Ohm) for C4, sized on the Legendre C.
XRzp platep outp vss sky130_fd_pr__res_high_po_2p85 l={(6.8e-9/cl - 143)/114}
XRzn platen outn vss sky130_fd_pr__res_high_po_2p85 l={(6.8e-9/cl - 143)/114}

* Estimated wire loads until the core is drawn
* 40 fF on each virtual ground, 120 fF on each output (runs to two other
* integrators), 5 fF on cmo-cmc. The kit's MIM model has no bottom-plate
* capacitance: 16 metal3 plates of (w + 0.28) um square (0.14 um around the
* MIM) over field oxide give 12.4 aF/um2 and 41 aF/um of edge (the kit's Magic
* extraction values), so
* 163 fF for C2, 130 fF for C3 and 102 fF for C4, kept and switched units
* together.
Cwvgp vgp vss 40f
Cwvgn vgn vss 40f
Cwop outp vss 120f
Cwon outn vss 120f
Cwcm cmc vss 5f
Cwbp platep vss {8*(12.4e-18*(wk + 0.28)*(wk + 0.28) + 41e-18*4*(wk + 0.28)) + 8*(12.4e-18*(ws + 0.28)*(ws + 0.28) + 41e-18*4*(ws + 0.28))}
Cwbn platen vss {8*(12.4e-18*(wk + 0.28)*(wk + 0.28) + 41e-18*4*(wk + 0.28)) + 8*(12.4e-18*(ws + 0.28)*(ws + 0.28) + 41e-18*4*(ws + 0.28))}
.ends
