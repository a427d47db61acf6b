* mim_short, extracted by Magic
* Two 20.08 um units in parallel with less between their plates than two lone units hold.
.subckt mim_short top bot vss
X0 top bot sky130_fd_pr__cap_mim_m3_1 l=20.08 w=20.08
X1 top bot sky130_fd_pr__cap_mim_m3_1 l=20.08 w=20.08
C0 bot top 5.0e-14
C1 top vss 4.15e-15
.ends mim_short
