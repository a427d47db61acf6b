v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CM diode through RL1 and RL2,
about 8 uA, 1:11.2 with M3} -190 -875 0 0 0.2 0.2 {}
T {load, 7.2x MRD, long and large for
low gm and flicker noise} -410 -850 0 0 0.2 0.2 {}
T {CM sense of the first stage,
high against the DM load} -190 -688 0 0 0.2 0.2 {}
T {LVT for the 0.81 V input common
mode, weak inversion for gm and
noise} -430 -470 0 0 0.2 0.2 {}
T {CMFB sink, long for low gm and flicker
noise, strong enough at full cmc to
start the second stage} -500 -250 0 0 0.2 0.2 {}
T {class-A driver, wide for about
1.1 mS at 85 uA into the 2 pF
ADC load} -1140 -720 0 0 0.2 0.2 {}
T {output sink, 8.5x
reference, 85 uA} -1140 -290 0 0 0.2 0.2 {}
T {nulling resistor, above 1/gm of M3
so the zero sits in the left half
plane} -720 -610 0 0 0.2 0.2 {}
T {Miller capacitor, about 2.6 pF,
sets GBW with gm of M1} -720 -520 0 0 0.2 0.2 {}
T {matched to MLD1} 190 -875 0 1 0.2 0.2 {}
T {matched to MLF1} 410 -850 0 1 0.2 0.2 {}
T {matched to RL1} 190 -688 0 1 0.2 0.2 {}
T {matched to M1} 430 -470 0 1 0.2 0.2 {}
T {matched to MS1} 500 -250 0 1 0.2 0.2 {}
T {matched to M3} 1140 -720 0 1 0.2 0.2 {}
T {matched to M5} 1140 -290 0 1 0.2 0.2 {}
T {matched to RZ1} 720 -610 0 1 0.2 0.2 {}
T {matched to CC1} 720 -520 0 1 0.2 0.2 {}
T {takes the sunk 10 uA} -2400 -850 0 0 0.2 0.2 {}
T {1:1 copy, 10 uA into the NMOS
reference} -2050 -850 0 0 0.2 0.2 {}
T {NMOS reference at 10 uA, low
overdrive for the tail
headroom} -2050 -380 0 0 0.2 0.2 {}
T {replica diode, 5 uA} -1540 -830 0 0 0.2 0.2 {}
T {replica of M1 at 1/12, its current
sets MLF so the fixed load vanishes
with the pair} -1860 -740 0 0 0.2 0.2 {}
T {matched to MR1, drains
joined so the DM signal
cancels} -1450 -570 0 0 0.2 0.2 {}
T {replica tail, 1/12 of MT} -1540 -400 0 0 0.2 0.2 {}
T {tail, 6x reference, 60 uA} 20 -330 0 0 0.2 0.2 {}
T {zero near the CM crossing
for phase lead} 1410 -770 0 0 0.2 0.2 {}
T {dominant pole of the CM
loop, below the output
pole with the 2 pF ADC
load} 1400 -640 0 0 0.2 0.2 {}
T {sense resistor above 200 kOhm at every
corner} 1820 -790 0 0 0.2 0.2 {}
T {matched to RS1} 2180 -790 0 1 0.2 0.2 {}
T {zero that cancels the sense
pole} 1640 -560 0 0 0.2 0.2 {}
T {matched to CS1} 2360 -560 0 1 0.2 0.2 {}
T {sense input, LVT for the 0.81 V
common mode, low current for a
low gm} 2020 -460 0 0 0.2 0.2 {}
T {reference input,
matched to MC1} 2780 -440 0 0 0.2 0.2 {}
T {CMFB tail, about 1 uA} 2660 -320 0 0 0.2 0.2 {}
T {mirror input, long for a high
output resistance at cmo} 2740 -830 0 0 0.2 0.2 {}
T {mirror output, matched
to MPC2} 2320 -860 0 0 0.2 0.2 {}
T {Javrel op-amp: two-stage Miller, NMOS LVT input, resistive-sense CMFB} -2290 -1140 0 0 0.4 0.4 {}
N -2230 -1000 -2230 -930 {}
N -2070 -1000 -2070 -930 {}
N -2190 -900 -2150 -900 {}
N -2150 -900 -2110 -900 {}
N -2230 -870 -2230 -840 {}
N -2230 -840 -2230 -760 {}
N -2230 -840 -2150 -840 {}
N -2150 -900 -2150 -840 {}
N -2290 -760 -2230 -760 {}
N -2070 -870 -2070 -640 {}
N -2070 -640 -2070 -480 {}
N -2070 -480 -2070 -450 {}
N -2110 -480 -2110 -420 {}
N -2110 -480 -2070 -480 {}
N -2070 -390 -2070 -100 {}
N -2070 -640 -2010 -640 {}
N -1560 -1000 -1560 -930 {}
N -1600 -900 -1600 -840 {}
N -1600 -840 -1560 -840 {}
N -1560 -870 -1560 -840 {}
N -1560 -840 -1560 -780 {}
N -1650 -780 -1650 -630 {}
N -1650 -780 -1560 -780 {}
N -1560 -780 -1470 -780 {}
N -1470 -780 -1470 -630 {}
N -1470 -780 -1390 -780 {}
N -1650 -570 -1650 -520 {}
N -1650 -520 -1560 -520 {}
N -1560 -520 -1470 -520 {}
N -1470 -570 -1470 -520 {}
N -1560 -520 -1560 -470 {}
N -1560 -410 -1560 -100 {}
N -1710 -600 -1690 -600 {}
N -1430 -600 -1410 -600 {}
N -1620 -440 -1600 -440 {}
N -200 -1000 -200 -930 {}
N -420 -1000 -420 -930 {}
N -140 -770 -130 -770 {}
N -200 -870 -200 -800 {}
N -200 -800 -200 -640 {}
N -200 -800 -110 -800 {}
N -110 -740 -110 -700 {}
N -110 -700 0 -700 {}
N -200 -640 -200 -550 {}
N -200 -490 -200 -440 {}
N -200 -440 0 -440 {}
N -280 -520 -240 -520 {}
N -420 -870 -420 -640 {}
N -520 -640 -520 -330 {}
N -520 -270 -520 -100 {}
N -420 -640 -200 -640 {}
N -520 -640 -420 -640 {}
N -820 -640 -520 -640 {}
N -920 -640 -820 -640 {}
N -960 -1000 -960 -670 {}
N -820 -640 -820 -610 {}
N -860 -580 -840 -580 {}
N -820 -550 -820 -520 {}
N -820 -460 -820 -420 {}
N -960 -420 -820 -420 {}
N -960 -610 -960 -520 {}
N -960 -520 -960 -420 {}
N -960 -420 -960 -330 {}
N -960 -270 -960 -100 {}
N -920 -300 -900 -300 {}
N -1040 -520 -960 -520 {}
N 200 -1000 200 -930 {}
N 420 -1000 420 -930 {}
N 130 -770 140 -770 {}
N 200 -870 200 -800 {}
N 200 -800 200 -640 {}
N 110 -800 200 -800 {}
N 110 -740 110 -700 {}
N 0 -700 110 -700 {}
N 200 -640 200 -550 {}
N 200 -490 200 -440 {}
N 0 -440 200 -440 {}
N 240 -520 280 -520 {}
N 420 -870 420 -640 {}
N 520 -640 520 -330 {}
N 520 -270 520 -100 {}
N 200 -640 420 -640 {}
N 420 -640 520 -640 {}
N 520 -640 820 -640 {}
N 820 -640 920 -640 {}
N 960 -1000 960 -670 {}
N 820 -640 820 -610 {}
N 840 -580 860 -580 {}
N 820 -550 820 -520 {}
N 820 -460 820 -420 {}
N 820 -420 960 -420 {}
N 960 -610 960 -520 {}
N 960 -520 960 -420 {}
N 960 -420 960 -330 {}
N 960 -270 960 -100 {}
N 900 -300 920 -300 {}
N 960 -520 1040 -520 {}
N 0 -900 0 -700 {}
N -160 -900 0 -900 {}
N 0 -900 160 -900 {}
N 0 -440 0 -400 {}
N 0 -340 0 -100 {}
N -60 -370 -40 -370 {}
N 1700 -700 1700 -670 {}
N 1700 -700 1900 -700 {}
N 1900 -700 1900 -670 {}
N 2300 -700 2300 -670 {}
N 2100 -700 2300 -700 {}
N 2100 -700 2100 -670 {}
N 1700 -610 1700 -580 {}
N 1700 -580 1900 -580 {}
N 1900 -580 2000 -580 {}
N 2000 -580 2100 -580 {}
N 2100 -580 2300 -580 {}
N 2300 -610 2300 -580 {}
N 1900 -610 1900 -580 {}
N 2100 -610 2100 -580 {}
N 2000 -580 2000 -480 {}
N 1660 -700 1700 -700 {}
N 2300 -700 2340 -700 {}
N 1860 -640 1880 -640 {}
N 2120 -640 2140 -640 {}
N 2520 -1000 2520 -930 {}
N 2760 -1000 2760 -930 {}
N 2560 -900 2640 -900 {}
N 2640 -900 2720 -900 {}
N 2640 -900 2640 -840 {}
N 2640 -840 2760 -840 {}
N 2520 -870 2520 -800 {}
N 2520 -800 2520 -510 {}
N 2760 -870 2760 -840 {}
N 2760 -840 2760 -510 {}
N 2000 -480 2480 -480 {}
N 2800 -480 2840 -480 {}
N 2520 -450 2520 -420 {}
N 2520 -420 2640 -420 {}
N 2640 -420 2760 -420 {}
N 2760 -450 2760 -420 {}
N 2640 -420 2640 -380 {}
N 2640 -320 2640 -100 {}
N 2580 -350 2600 -350 {}
N 1300 -800 2520 -800 {}
N 1240 -800 1300 -800 {}
N 1300 -800 1300 -770 {}
N 1260 -740 1280 -740 {}
N 1300 -710 1300 -670 {}
N 1300 -610 1300 -100 {}
N -2290 -1000 2760 -1000 {}
N -2290 -100 2760 -100 {}
C {devices/iopin.sym} -280 -520 0 1 {name=p1 lab=inp}
C {devices/iopin.sym} 280 -520 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -1040 -520 0 1 {name=p3 lab=outp}
C {devices/iopin.sym} 1040 -520 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} 2840 -480 0 0 {name=p5 lab=vcm}
C {devices/iopin.sym} 1240 -800 0 1 {name=p6 lab=cmo}
C {devices/iopin.sym} -560 -300 0 1 {name=p7 lab=cmc}
C {devices/iopin.sym} -2290 -760 0 1 {name=p8 lab=ibias}
C {devices/iopin.sym} -2290 -1000 0 1 {name=p9 lab=vdd}
C {devices/iopin.sym} -2290 -100 0 1 {name=p10 lab=vss}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -2210 -900 0 1 {name=MPB
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
body=vdd}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -2090 -900 0 0 {name=MPN
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
body=vdd}
C {sky130_fd_pr/nfet3_01v8.sym} -2090 -420 0 0 {name=MNB
W=4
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
C {devices/lab_pin.sym} -2010 -640 0 1 {name=l1 sig_type=std_logic lab=nbias}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -1580 -900 0 0 {name=MRD
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
body=vdd}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -1670 -600 0 0 {name=MR1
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
model=nfet_01v8_lvt
spiceprefix=X
body=vss}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -1450 -600 0 1 {name=MR2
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
model=nfet_01v8_lvt
spiceprefix=X
body=vss}
C {devices/lab_pin.sym} -1390 -780 0 1 {name=l2 sig_type=std_logic lab=rd}
C {devices/lab_wire.sym} -1600 -520 0 0 {name=l3 sig_type=std_logic lab=rtail}
C {sky130_fd_pr/nfet3_01v8.sym} -1580 -440 0 0 {name=MRT
W=2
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
C {devices/lab_pin.sym} -1710 -600 0 0 {name=l4 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -1410 -600 0 1 {name=l5 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -1620 -440 0 0 {name=l6 sig_type=std_logic lab=nbias}
C {sky130_fd_pr/pfet3_01v8.sym} -180 -900 0 1 {name=MLD1
W=10
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
body=vdd}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -440 -900 0 0 {name=MLF1
W=14.4
L=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
body=vdd}
C {devices/lab_pin.sym} -460 -900 0 0 {name=l7 sig_type=std_logic lab=rd}
C {sky130_fd_pr/res_high_po.sym} -110 -770 0 0 {name=RL1
W=0.35
L=475
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -140 -770 0 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} -60 -700 0 0 {name=l9 sig_type=std_logic lab=g1}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -220 -520 0 0 {name=M1
W=96
L=1
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
body=vss}
C {sky130_fd_pr/nfet3_01v8.sym} -540 -300 0 0 {name=MS1
W=4
L=8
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
C {sky130_fd_pr/pfet3_01v8.sym} -940 -640 0 1 {name=M3
W=112
L=1
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
body=vdd}
C {devices/lab_wire.sym} -300 -640 0 0 {name=l10 sig_type=std_logic lab=d1p}
C {sky130_fd_pr/res_high_po.sym} -820 -580 0 0 {name=RZ1
W=0.69
L=4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -860 -580 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -820 -490 0 0 {name=CC1 model=cap_mim_m3_1 W=36 L=36 MF=1 spiceprefix=X}
C {devices/lab_wire.sym} -820 -535 0 0 {name=l12 sig_type=std_logic lab=zp}
C {sky130_fd_pr/nfet3_01v8.sym} -940 -300 0 1 {name=M5
W=34
L=1
nf=6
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
C {devices/lab_pin.sym} -900 -300 0 1 {name=l13 sig_type=std_logic lab=nbias}
C {sky130_fd_pr/pfet3_01v8.sym} 180 -900 0 0 {name=MLD2
W=10
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
body=vdd}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 440 -900 0 1 {name=MLF2
W=14.4
L=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
body=vdd}
C {devices/lab_pin.sym} 460 -900 0 1 {name=l14 sig_type=std_logic lab=rd}
C {sky130_fd_pr/res_high_po.sym} 110 -770 0 1 {name=RL2
W=0.35
L=475
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 140 -770 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 220 -520 0 1 {name=M2
W=96
L=1
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
body=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 540 -300 0 1 {name=MS2
W=4
L=8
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
C {devices/lab_pin.sym} 560 -300 0 1 {name=l16 sig_type=std_logic lab=cmc}
C {sky130_fd_pr/pfet3_01v8.sym} 940 -640 0 0 {name=M4
W=112
L=1
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
body=vdd}
C {devices/lab_wire.sym} 300 -640 0 0 {name=l17 sig_type=std_logic lab=d1n}
C {sky130_fd_pr/res_high_po.sym} 820 -580 0 1 {name=RZ2
W=0.69
L=4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 860 -580 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 -490 0 1 {name=CC2 model=cap_mim_m3_1 W=36 L=36 MF=1 spiceprefix=X}
C {devices/lab_wire.sym} 820 -535 0 0 {name=l19 sig_type=std_logic lab=zn}
C {sky130_fd_pr/nfet3_01v8.sym} 940 -300 0 0 {name=M6
W=34
L=1
nf=6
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
C {devices/lab_pin.sym} 900 -300 0 0 {name=l20 sig_type=std_logic lab=nbias}
C {sky130_fd_pr/nfet3_01v8.sym} -20 -370 0 0 {name=MT
W=24
L=1
nf=4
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
C {devices/lab_wire.sym} -100 -440 0 0 {name=l21 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -60 -370 0 0 {name=l22 sig_type=std_logic lab=nbias}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -640 0 0 {name=CS1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1900 -640 0 0 {name=RS1
W=0.35
L=220
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 2100 -640 0 1 {name=RS2
W=0.35
L=220
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 -640 0 1 {name=CS2 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_wire.sym} 1940 -580 0 0 {name=l23 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1660 -700 0 0 {name=l24 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2340 -700 0 1 {name=l25 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1860 -640 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2140 -640 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2540 -900 0 1 {name=MPC1
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
body=vdd}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2740 -900 0 0 {name=MPC2
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
body=vdd}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2500 -480 0 0 {name=MC1
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
body=vss}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2780 -480 0 1 {name=MC2
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
body=vss}
C {devices/lab_wire.sym} 2760 -700 0 0 {name=l28 sig_type=std_logic lab=dc2}
C {devices/lab_wire.sym} 2610 -420 0 0 {name=l29 sig_type=std_logic lab=ctail}
C {sky130_fd_pr/nfet3_01v8.sym} 2620 -350 0 0 {name=MCT
W=0.8
L=2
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
C {devices/lab_pin.sym} 2580 -350 0 0 {name=l30 sig_type=std_logic lab=nbias}
C {sky130_fd_pr/res_high_po.sym} 1300 -740 0 0 {name=RCM
W=0.69
L=140
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1260 -740 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -640 0 0 {name=CCM model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_wire.sym} 1300 -690 0 0 {name=l32 sig_type=std_logic lab=cm1}
