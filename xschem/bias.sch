v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RB 0.35/30, about 31 kOhm: drops about 0.3 V, above the
cascode overdrive and below its Vth at every corner,
so M0 stays saturated with no extra bias branch} -420 -720 0 0 0.25 0.25 {}
T {MC0 to MC4 8/1: low overdrive cascodes. Each sink holds
10 uA from about 0.45 V up, below the op-amp diode at vdd-0.9 V} 200 -700 0 0 0.25 0.25 {}
T {M0 to M4 8/4: long for matching and output resistance,
about 0.2 V overdrive. One unit per op-amp, no m} 1000 -260 0 0 0.25 0.25 {}
T {RT, RD 0.35/58 units, about 59 kOhm each: the string
draws at most 5 uA at 1.98 V with res low at -40 C.
Equal units keep the two halves matched} 1600 -760 0 0 0.25 0.25 {}
T {CT, CD 32x32, about 2.1 pF each: split between the rails,
so vcm follows the supply ramp as a capacitive divider.
All of it on vss would leave vcm 2.4 us late at slow} 2100 -320 0 0 0.25 0.25 {}
T {vcm drives the CMFB reference gates of the four op-amps and nothing else.
The top-level vcm pin is a monitor output and must not be loaded:
its source resistance is about 117 kOhm (108 to 126 kOhm over the corners).} -300 -960 0 0 0.3 0.3 {}
N 0 -560 0 -530 {}
N -40 -500 -20 -500 {}
N 0 -470 0 -450 {}
N 0 -450 0 -430 {}
N 0 -370 0 -230 {}
N 0 -170 0 0 {}
N 0 -450 100 -450 {}
N 100 -450 100 -200 {}
N 40 -200 100 -200 {}
N -100 -400 -40 -400 {}
N -100 -560 -100 -400 {}
N -300 -560 -100 -560 {}
N -100 -560 0 -560 {}
N 0 -560 150 -560 {}
N 150 -560 370 -560 {}
N 370 -560 590 -560 {}
N 590 -560 810 -560 {}
N 150 -400 210 -400 {}
N 150 -560 150 -400 {}
N 250 -470 250 -430 {}
N 250 -370 250 -230 {}
N 250 -170 250 0 {}
N 190 -200 210 -200 {}
N 370 -400 430 -400 {}
N 370 -560 370 -400 {}
N 470 -470 470 -430 {}
N 470 -370 470 -230 {}
N 470 -170 470 0 {}
N 410 -200 430 -200 {}
N 590 -400 650 -400 {}
N 590 -560 590 -400 {}
N 690 -470 690 -430 {}
N 690 -370 690 -230 {}
N 690 -170 690 0 {}
N 630 -200 650 -200 {}
N 810 -400 870 -400 {}
N 810 -560 810 -400 {}
N 910 -470 910 -430 {}
N 910 -370 910 -230 {}
N 910 -170 910 0 {}
N 850 -200 870 -200 {}
N 1500 -800 1500 -760 {}
N 1460 -730 1480 -730 {}
N 1500 -700 1500 -680 {}
N 1460 -650 1480 -650 {}
N 1500 -620 1500 -600 {}
N 1460 -570 1480 -570 {}
N 1500 -540 1500 -520 {}
N 1460 -490 1480 -490 {}
N 1500 -460 1500 -420 {}
N 1500 -420 1500 -380 {}
N 1460 -350 1480 -350 {}
N 1500 -320 1500 -300 {}
N 1460 -270 1480 -270 {}
N 1500 -240 1500 -220 {}
N 1460 -190 1480 -190 {}
N 1500 -160 1500 -140 {}
N 1460 -110 1480 -110 {}
N 1500 -80 1500 0 {}
N 1460 -730 1460 0 {}
N 2000 -800 2000 -550 {}
N 2000 -490 2000 -420 {}
N 2000 -420 2000 -350 {}
N 2000 -290 2000 0 {}
N 1500 -420 2000 -420 {}
N 2000 -420 2160 -420 {}
N -300 -800 2000 -800 {}
N -300 0 2000 0 {}
C {devices/iopin.sym} -300 -560 0 1 {name=p0 lab=ibias}
C {devices/iopin.sym} 1000 -470 0 0 {name=p1 lab=bias[3:0]}
C {devices/iopin.sym} 2160 -420 0 0 {name=p2 lab=vcm}
C {devices/iopin.sym} -300 -800 0 1 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 0 0 1 {name=p4 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -500 0 0 {name=RB
W=0.35
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -40 -500 0 0 {name=l1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} -20 -400 0 0 {name=MC0
W=8
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
body=vss}
C {devices/lab_wire.sym} 0 -450 0 0 {name=l2 sig_type=std_logic lab=mirror_gate}
C {sky130_fd_pr/nfet3_01v8.sym} 20 -200 0 1 {name=M0
W=8
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
body=vss}
C {devices/lab_wire.sym} 0 -300 0 0 {name=l3 sig_type=std_logic lab=mid_ref}
C {sky130_fd_pr/nfet3_01v8.sym} 230 -400 0 0 {name=MC1
W=8
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
body=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 230 -200 0 0 {name=M1
W=8
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
body=vss}
C {devices/lab_pin.sym} 250 -470 0 1 {name=l4 sig_type=std_logic lab=bias[0]}
C {devices/lab_wire.sym} 250 -300 0 0 {name=l5 sig_type=std_logic lab=mid0}
C {devices/lab_pin.sym} 190 -200 0 0 {name=l6 sig_type=std_logic lab=mirror_gate}
C {sky130_fd_pr/nfet3_01v8.sym} 450 -400 0 0 {name=MC2
W=8
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
body=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 450 -200 0 0 {name=M2
W=8
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
body=vss}
C {devices/lab_pin.sym} 470 -470 0 1 {name=l7 sig_type=std_logic lab=bias[1]}
C {devices/lab_wire.sym} 470 -300 0 0 {name=l8 sig_type=std_logic lab=mid1}
C {devices/lab_pin.sym} 410 -200 0 0 {name=l9 sig_type=std_logic lab=mirror_gate}
C {sky130_fd_pr/nfet3_01v8.sym} 670 -400 0 0 {name=MC3
W=8
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
body=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 670 -200 0 0 {name=M3
W=8
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
body=vss}
C {devices/lab_pin.sym} 690 -470 0 1 {name=l10 sig_type=std_logic lab=bias[2]}
C {devices/lab_wire.sym} 690 -300 0 0 {name=l11 sig_type=std_logic lab=mid2}
C {devices/lab_pin.sym} 630 -200 0 0 {name=l12 sig_type=std_logic lab=mirror_gate}
C {sky130_fd_pr/nfet3_01v8.sym} 890 -400 0 0 {name=MC4
W=8
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
body=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 890 -200 0 0 {name=M4
W=8
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
body=vss}
C {devices/lab_pin.sym} 910 -470 0 1 {name=l13 sig_type=std_logic lab=bias[3]}
C {devices/lab_wire.sym} 910 -300 0 0 {name=l14 sig_type=std_logic lab=mid3}
C {devices/lab_pin.sym} 850 -200 0 0 {name=l15 sig_type=std_logic lab=mirror_gate}
C {sky130_fd_pr/res_high_po.sym} 1500 -730 0 0 {name=RT1
W=0.35
L=58
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_wire.sym} 1500 -690 0 0 {name=l16 sig_type=std_logic lab=top1}
C {sky130_fd_pr/res_high_po.sym} 1500 -650 0 0 {name=RT2
W=0.35
L=58
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_wire.sym} 1500 -610 0 0 {name=l17 sig_type=std_logic lab=top2}
C {sky130_fd_pr/res_high_po.sym} 1500 -570 0 0 {name=RT3
W=0.35
L=58
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_wire.sym} 1500 -530 0 0 {name=l18 sig_type=std_logic lab=top3}
C {sky130_fd_pr/res_high_po.sym} 1500 -490 0 0 {name=RT4
W=0.35
L=58
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1500 -350 0 0 {name=RD1
W=0.35
L=58
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_wire.sym} 1500 -310 0 0 {name=l19 sig_type=std_logic lab=bot1}
C {sky130_fd_pr/res_high_po.sym} 1500 -270 0 0 {name=RD2
W=0.35
L=58
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_wire.sym} 1500 -230 0 0 {name=l20 sig_type=std_logic lab=bot2}
C {sky130_fd_pr/res_high_po.sym} 1500 -190 0 0 {name=RD3
W=0.35
L=58
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_wire.sym} 1500 -150 0 0 {name=l21 sig_type=std_logic lab=bot3}
C {sky130_fd_pr/res_high_po.sym} 1500 -110 0 0 {name=RD4
W=0.35
L=58
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -520 2 0 {name=CT model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -320 0 0 {name=CD model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
