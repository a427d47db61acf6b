v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p0 lab=ibias}
C {devices/iopin.sym} -400 -360 0 0 {name=p1 lab=bias[3:0]}
C {devices/iopin.sym} -400 -320 0 0 {name=p2 lab=vcm}
C {devices/iopin.sym} -400 -280 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 -240 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=RB
W=0.35
L=30
model=res_high_po
spiceprefix=X
mult=1}
N 0 -230 0 -250 {lab=ibias}
C {lab_pin.sym} 0 -250 0 0 {name=l7 lab=ibias}
N 0 -170 0 -150 {lab=mirror_gate}
C {lab_pin.sym} 0 -150 0 0 {name=l9 lab=mirror_gate}
N -20 -200 -50 -200 {lab=vss}
C {lab_pin.sym} -50 -200 0 1 {name=l11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MC0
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
spiceprefix=X}
N 20 -30 20 -60 {lab=mirror_gate}
C {lab_pin.sym} 20 -60 0 0 {name=l14 lab=mirror_gate}
N -20 0 -60 0 {lab=ibias}
C {lab_pin.sym} -60 0 0 1 {name=l16 lab=ibias}
N 20 30 20 60 {lab=mid_ref}
C {lab_pin.sym} 20 60 0 0 {name=l18 lab=mid_ref}
N 20 0 50 0 {lab=vss}
C {lab_pin.sym} 50 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M0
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
spiceprefix=X}
N 20 170 20 140 {lab=mid_ref}
C {lab_pin.sym} 20 140 0 0 {name=l23 lab=mid_ref}
N -20 200 -60 200 {lab=mirror_gate}
C {lab_pin.sym} -60 200 0 1 {name=l25 lab=mirror_gate}
N 20 230 20 260 {lab=vss}
C {lab_pin.sym} 20 260 0 0 {name=l27 lab=vss}
N 20 200 50 200 {lab=vss}
C {lab_pin.sym} 50 200 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MC1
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
spiceprefix=X}
N 320 -30 320 -60 {lab=bias[0]}
C {lab_pin.sym} 320 -60 0 0 {name=l32 lab=bias[0]}
N 280 0 240 0 {lab=ibias}
C {lab_pin.sym} 240 0 0 1 {name=l34 lab=ibias}
N 320 30 320 60 {lab=mid0}
C {lab_pin.sym} 320 60 0 0 {name=l36 lab=mid0}
N 320 0 350 0 {lab=vss}
C {lab_pin.sym} 350 0 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M1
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
spiceprefix=X}
N 320 170 320 140 {lab=mid0}
C {lab_pin.sym} 320 140 0 0 {name=l41 lab=mid0}
N 280 200 240 200 {lab=mirror_gate}
C {lab_pin.sym} 240 200 0 1 {name=l43 lab=mirror_gate}
N 320 230 320 260 {lab=vss}
C {lab_pin.sym} 320 260 0 0 {name=l45 lab=vss}
N 320 200 350 200 {lab=vss}
C {lab_pin.sym} 350 200 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MC2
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
spiceprefix=X}
N 540 -30 540 -60 {lab=bias[1]}
C {lab_pin.sym} 540 -60 0 0 {name=l50 lab=bias[1]}
N 500 0 460 0 {lab=ibias}
C {lab_pin.sym} 460 0 0 1 {name=l52 lab=ibias}
N 540 30 540 60 {lab=mid1}
C {lab_pin.sym} 540 60 0 0 {name=l54 lab=mid1}
N 540 0 570 0 {lab=vss}
C {lab_pin.sym} 570 0 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=M2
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
spiceprefix=X}
N 540 170 540 140 {lab=mid1}
C {lab_pin.sym} 540 140 0 0 {name=l59 lab=mid1}
N 500 200 460 200 {lab=mirror_gate}
C {lab_pin.sym} 460 200 0 1 {name=l61 lab=mirror_gate}
N 540 230 540 260 {lab=vss}
C {lab_pin.sym} 540 260 0 0 {name=l63 lab=vss}
N 540 200 570 200 {lab=vss}
C {lab_pin.sym} 570 200 0 0 {name=l65 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 740 0 0 0 {name=MC3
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
spiceprefix=X}
N 760 -30 760 -60 {lab=bias[2]}
C {lab_pin.sym} 760 -60 0 0 {name=l68 lab=bias[2]}
N 720 0 680 0 {lab=ibias}
C {lab_pin.sym} 680 0 0 1 {name=l70 lab=ibias}
N 760 30 760 60 {lab=mid2}
C {lab_pin.sym} 760 60 0 0 {name=l72 lab=mid2}
N 760 0 790 0 {lab=vss}
C {lab_pin.sym} 790 0 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 740 200 0 0 {name=M3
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
spiceprefix=X}
N 760 170 760 140 {lab=mid2}
C {lab_pin.sym} 760 140 0 0 {name=l77 lab=mid2}
N 720 200 680 200 {lab=mirror_gate}
C {lab_pin.sym} 680 200 0 1 {name=l79 lab=mirror_gate}
N 760 230 760 260 {lab=vss}
C {lab_pin.sym} 760 260 0 0 {name=l81 lab=vss}
N 760 200 790 200 {lab=vss}
C {lab_pin.sym} 790 200 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MC4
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
spiceprefix=X}
N 980 -30 980 -60 {lab=bias[3]}
C {lab_pin.sym} 980 -60 0 0 {name=l86 lab=bias[3]}
N 940 0 900 0 {lab=ibias}
C {lab_pin.sym} 900 0 0 1 {name=l88 lab=ibias}
N 980 30 980 60 {lab=mid3}
C {lab_pin.sym} 980 60 0 0 {name=l90 lab=mid3}
N 980 0 1010 0 {lab=vss}
C {lab_pin.sym} 1010 0 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 200 0 0 {name=M4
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
spiceprefix=X}
N 980 170 980 140 {lab=mid3}
C {lab_pin.sym} 980 140 0 0 {name=l95 lab=mid3}
N 940 200 900 200 {lab=mirror_gate}
C {lab_pin.sym} 900 200 0 1 {name=l97 lab=mirror_gate}
N 980 230 980 260 {lab=vss}
C {lab_pin.sym} 980 260 0 0 {name=l99 lab=vss}
N 980 200 1010 200 {lab=vss}
C {lab_pin.sym} 1010 200 0 0 {name=l101 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 -400 0 0 {name=RT1
W=0.35
L=58
model=res_high_po
spiceprefix=X
mult=1}
N 1400 -430 1400 -450 {lab=vdd}
C {lab_pin.sym} 1400 -450 0 0 {name=l104 lab=vdd}
N 1400 -370 1400 -350 {lab=top1}
C {lab_pin.sym} 1400 -350 0 0 {name=l106 lab=top1}
N 1380 -400 1350 -400 {lab=vss}
C {lab_pin.sym} 1350 -400 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 200 0 0 {name=RD1
W=0.35
L=58
model=res_high_po
spiceprefix=X
mult=1}
N 1400 170 1400 150 {lab=vcm}
C {lab_pin.sym} 1400 150 0 0 {name=l111 lab=vcm}
N 1400 230 1400 250 {lab=bot1}
C {lab_pin.sym} 1400 250 0 0 {name=l113 lab=bot1}
N 1380 200 1350 200 {lab=vss}
C {lab_pin.sym} 1350 200 0 1 {name=l115 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 -280 0 0 {name=RT2
W=0.35
L=58
model=res_high_po
spiceprefix=X
mult=1}
N 1400 -310 1400 -330 {lab=top1}
C {lab_pin.sym} 1400 -330 0 0 {name=l118 lab=top1}
N 1400 -250 1400 -230 {lab=top2}
C {lab_pin.sym} 1400 -230 0 0 {name=l120 lab=top2}
N 1380 -280 1350 -280 {lab=vss}
C {lab_pin.sym} 1350 -280 0 1 {name=l122 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 320 0 0 {name=RD2
W=0.35
L=58
model=res_high_po
spiceprefix=X
mult=1}
N 1400 290 1400 270 {lab=bot1}
C {lab_pin.sym} 1400 270 0 0 {name=l125 lab=bot1}
N 1400 350 1400 370 {lab=bot2}
C {lab_pin.sym} 1400 370 0 0 {name=l127 lab=bot2}
N 1380 320 1350 320 {lab=vss}
C {lab_pin.sym} 1350 320 0 1 {name=l129 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 -160 0 0 {name=RT3
W=0.35
L=58
model=res_high_po
spiceprefix=X
mult=1}
N 1400 -190 1400 -210 {lab=top2}
C {lab_pin.sym} 1400 -210 0 0 {name=l132 lab=top2}
N 1400 -130 1400 -110 {lab=top3}
C {lab_pin.sym} 1400 -110 0 0 {name=l134 lab=top3}
N 1380 -160 1350 -160 {lab=vss}
C {lab_pin.sym} 1350 -160 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 440 0 0 {name=RD3
W=0.35
L=58
model=res_high_po
spiceprefix=X
mult=1}
N 1400 410 1400 390 {lab=bot2}
C {lab_pin.sym} 1400 390 0 0 {name=l139 lab=bot2}
N 1400 470 1400 490 {lab=bot3}
C {lab_pin.sym} 1400 490 0 0 {name=l141 lab=bot3}
N 1380 440 1350 440 {lab=vss}
C {lab_pin.sym} 1350 440 0 1 {name=l143 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 -40 0 0 {name=RT4
W=0.35
L=58
model=res_high_po
spiceprefix=X
mult=1}
N 1400 -70 1400 -90 {lab=top3}
C {lab_pin.sym} 1400 -90 0 0 {name=l146 lab=top3}
N 1400 -10 1400 10 {lab=vcm}
C {lab_pin.sym} 1400 10 0 0 {name=l148 lab=vcm}
N 1380 -40 1350 -40 {lab=vss}
C {lab_pin.sym} 1350 -40 0 1 {name=l150 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 560 0 0 {name=RD4
W=0.35
L=58
model=res_high_po
spiceprefix=X
mult=1}
N 1400 530 1400 510 {lab=bot3}
C {lab_pin.sym} 1400 510 0 0 {name=l153 lab=bot3}
N 1400 590 1400 610 {lab=vss}
C {lab_pin.sym} 1400 610 0 0 {name=l155 lab=vss}
N 1380 560 1350 560 {lab=vss}
C {lab_pin.sym} 1350 560 0 1 {name=l157 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -100 0 0 {name=CT model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
N 1700 -130 1700 -150 {lab=vcm}
C {lab_pin.sym} 1700 -150 0 0 {name=l160 lab=vcm}
N 1700 -70 1700 -50 {lab=vdd}
C {lab_pin.sym} 1700 -50 0 0 {name=l162 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 150 0 0 {name=CD model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
N 1700 120 1700 100 {lab=vcm}
C {lab_pin.sym} 1700 100 0 0 {name=l165 lab=vcm}
N 1700 180 1700 200 {lab=vss}
C {lab_pin.sym} 1700 200 0 0 {name=l167 lab=vss}
T {RB 0.35/30, about 31 kOhm: drops about 0.3 V, above the
cascode overdrive and below its Vth at every corner,
so M0 stays saturated with no extra bias branch} -120 -300 0 0 0.25 0.25 {}
T {M0 to M4 8/4: long for matching and output resistance,
about 0.2 V overdrive. One unit per op-amp, no m} -120 290 0 0 0.25 0.25 {}
T {MC0 to MC4 8/1: low overdrive cascodes. Each sink holds
10 uA from about 0.45 V up, below the op-amp diode at vdd-0.9 V} 260 -120 0 0 0.25 0.25 {}
T {RT, RD 0.35/58 units, about 59 kOhm each: the string
draws at most 5 uA at 1.98 V with res low at -40 C.
Equal units keep the two halves matched} 1480 -420 0 0 0.25 0.25 {}
T {CT, CD 32x32, about 2.1 pF each: split between the rails,
so vcm follows the supply ramp as a capacitive divider.
All of it on vss would leave vcm 2.4 us late at slow} 1760 -140 0 0 0.25 0.25 {}
T {vcm drives the CMFB reference gates of the four op-amps and nothing else.
The top-level vcm pin is a monitor output and must not be loaded:
its source resistance is about 117 kOhm (108 to 126 kOhm over the corners).} -400 -620 0 0 0.3 0.3 {}
