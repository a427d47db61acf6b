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
* Eight units whose top plate reaches the virtual ground vg through a T of
* two native switches that on closes. Where off is high instead, a second T
* ties the top plate to the plate node, so the idle units hold no charge and
* load nothing. A native device with 0 V on its gate conducts once one of its
* terminals comes within about 0.65 V of it, and the plate node swings with
* the output, so neither switch may stand alone between the two nodes while
* it is open: the midpoint of each open T is pulled to vdd. The device at the
* virtual ground then sees a steady source and drain and stays off, and the
* leak of the outer one flows from vdd into the plate node, which the op-amp
* drives. No switch goes to vcm, because a native device with its gate at
* 0 V conducts while its terminals sit near 0 V at power-up.
.subckt csub vg plate on off vdd vss w=20
X1 top plate cint8 w={w}

* Mode T, vg to the top plate
* 40/0.5 um, 8 fingers, each: the pair measures 92 to 180 Ohm over the
* corners and crossings at 1.62 and 1.98 V (bench mode_switch), under the
* 220 Ohm that keeps the Legendre shape within 0.1 dB
XMs1 vg on mid vss sky130_fd_pr__nfet_03v3_nvt L=0.5 W=40 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMs2 mid on top vss sky130_fd_pr__nfet_03v3_nvt L=0.5 W=40 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* Long, narrow pull-up: it carries only the outer device's leak (under 2 uA
* with the plate at 0.45 V at ff and 105 C), and 6 to 18 uA at most limits
* what the inner device passes into vg while vg sits near 0 V at power-up
XMsu mid on vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* Hold T, top plate to the plate node
* It carries no signal current: smallest native devices, and the same pull-up
XMh1 top off hmid vss sky130_fd_pr__nfet_03v3_nvt L=0.5 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMh2 hmid off plate vss sky130_fd_pr__nfet_03v3_nvt L=0.5 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMhu hmid off vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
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
