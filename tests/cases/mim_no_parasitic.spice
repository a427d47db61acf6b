* mim_no_parasitic, extracted by Magic
* Two units, the second on a net pair with no capacitor between its plates.
.subckt mim_no_parasitic top bot other vss
X0 top bot sky130_fd_pr__cap_mim_m3_1 l=20.08 w=20.08
X1 other bot sky130_fd_pr__cap_mim_m3_1 l=20.08 w=20.08
C0 bot top 3.61164e-14
C1 top vss 2.07507e-15
.ends mim_no_parasitic
