* Integrating capacitors

* Eight equal cap_mim_m3_1 units
* Port top is the MIM's c0 (the metal4 top plate), bot its metal3 bottom plate.
* Units are sized from 2.0 fF/um2 and 0.15 fF/um of edge, the values that the
* kit's model gives for 20 um and 30 um squares at tt.
.subckt cint8 top bot w=20
XC0 top bot sky130_fd_pr__cap_mim_m3_1 W={w} L={w} MF=1
XC1 top bot sky130_fd_pr__cap_mim_m3_1 W={w} L={w} MF=1
XC2 top bot sky130_fd_pr__cap_mim_m3_1 W={w} L={w} MF=1
XC3 top bot sky130_fd_pr__cap_mim_m3_1 W={w} L={w} MF=1
XC4 top bot sky130_fd_pr__cap_mim_m3_1 W={w} L={w} MF=1
XC5 top bot sky130_fd_pr__cap_mim_m3_1 W={w} L={w} MF=1
XC6 top bot sky130_fd_pr__cap_mim_m3_1 W={w} L={w} MF=1
XC7 top bot sky130_fd_pr__cap_mim_m3_1 W={w} L={w} MF=1
.ends

* C1 = 13.10 pF, 16 x 0.819 pF
.subckt cint1 top bot
X1 top bot cint8 w=20.08
X2 top bot cint8 w=20.08
.ends

* Mode-switched sub-array
* Eight units whose top plate reaches the virtual ground vg through a native
* switch that on closes. Where off is high instead, the second switch ties the
* top plate to the plate node, so the idle units hold no charge and load
* nothing. Both switches sit where nothing swings, so their resistance is
* constant. A switch to vcm would conduct at power-up with its gate at 0 V.
.subckt csub vg plate on off vss w=20
X1 top plate cint8 w={w}
* 40/0.5 um, 8 fingers: 44 to 74 Ohm over the corners, under the 220 Ohm that keeps the Legendre shape within 0.1 dB
XMs vg on top vss sky130_fd_pr__nfet_03v3_nvt L=0.5 W=40 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* Hold switch carries no signal current: smallest native device
XMh top off plate vss sky130_fd_pr__nfet_03v3_nvt L=0.5 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends

* Complement of the mode pin, one in every integrator
* A static level that drives only switch gates (about 0.2 pF): minimum devices
.subckt modeinv in out vdd vss
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends
