* Integrating capacitors

* One capacitor of 16 equal cap_mim_m3_1 units
* Port top is the MIM's c0 (the metal4 top plate), bot its metal3 bottom plate.
* The unit is sized per capacitor from 2.0 fF/um2 and 0.15 fF/um of edge, the
* values that the kit's model gives for 20 um and 30 um squares at tt.
.subckt cint top bot w=20
XC0 top bot sky130_fd_pr__cap_mim_m3_1 W={w} L={w} MF=1
XC1 top bot sky130_fd_pr__cap_mim_m3_1 W={w} L={w} MF=1
XC2 top bot sky130_fd_pr__cap_mim_m3_1 W={w} L={w} MF=1
XC3 top bot sky130_fd_pr__cap_mim_m3_1 W={w} L={w} MF=1
XC4 top bot sky130_fd_pr__cap_mim_m3_1 W={w} L={w} MF=1
XC5 top bot sky130_fd_pr__cap_mim_m3_1 W={w} L={w} MF=1
XC6 top bot sky130_fd_pr__cap_mim_m3_1 W={w} L={w} MF=1
XC7 top bot sky130_fd_pr__cap_mim_m3_1 W={w} L={w} MF=1
XC8 top bot sky130_fd_pr__cap_mim_m3_1 W={w} L={w} MF=1
XC9 top bot sky130_fd_pr__cap_mim_m3_1 W={w} L={w} MF=1
XC10 top bot sky130_fd_pr__cap_mim_m3_1 W={w} L={w} MF=1
XC11 top bot sky130_fd_pr__cap_mim_m3_1 W={w} L={w} MF=1
XC12 top bot sky130_fd_pr__cap_mim_m3_1 W={w} L={w} MF=1
XC13 top bot sky130_fd_pr__cap_mim_m3_1 W={w} L={w} MF=1
XC14 top bot sky130_fd_pr__cap_mim_m3_1 W={w} L={w} MF=1
XC15 top bot sky130_fd_pr__cap_mim_m3_1 W={w} L={w} MF=1
.ends

* C1 = 13.10 pF, 16 x 0.819 pF
.subckt cint1 top bot
X1 top bot cint w=20.08
.ends

* C2 = 16.41 pF, 16 x 1.026 pF
.subckt cint2 top bot
X1 top bot cint w=22.49
.ends

* C3 = 12.37 pF, 16 x 0.773 pF
.subckt cint3 top bot
X1 top bot cint w=19.51
.ends

* C4 = 9.07 pF, 16 x 0.567 pF
.subckt cint4 top bot
X1 top bot cint w=16.69
.ends
