* mim_lone, extracted by Magic
* A lone 20.08 um cap_mim_m3_1 kit unit in the form that signoff extract writes,
* with the three capacitors that Magic's sky130A extraction gives it.
.subckt mim_lone top bot vss
X0 top bot sky130_fd_pr__cap_mim_m3_1 l=20.08 w=20.08
C0 bot top 3.61164e-14
C1 top vss 2.07507e-15
C2 bot vss 9.826e-15
.ends mim_lone
