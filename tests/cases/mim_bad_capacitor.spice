* mim_bad_capacitor, extracted by Magic
* The capacitor between the plates has lost its value.
.subckt mim_bad_capacitor top bot vss
X0 top bot sky130_fd_pr__cap_mim_m3_1 l=20.08 w=20.08
C0 bot top
C1 top vss 2.07507e-15
.ends mim_bad_capacitor
