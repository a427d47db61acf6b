v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Javrel op-amp: two-stage Miller, NMOS LVT input, resistive-sense CMFB} 0 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vcm}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=cmo}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=cmc}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=ibias}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPB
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
spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l_MPB_D sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_MPB_G sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l_MPB_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l_MPB_B sig_type=std_logic lab=vdd}
T {takes the sunk 10 uA} -20 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 0 0 0 {name=MPN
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
spiceprefix=X}
C {devices/lab_pin.sym} 440 30 0 0 {name=l_MPN_D sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 400 0 0 0 {name=l_MPN_G sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l_MPN_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 0 0 0 {name=l_MPN_B sig_type=std_logic lab=vdd}
T {1:1 copy, 10 uA into the NMOS reference} 400 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MNB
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
spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l_MNB_D sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 820 0 0 0 {name=l_MNB_G sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 860 30 0 0 {name=l_MNB_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 0 0 0 {name=l_MNB_B sig_type=std_logic lab=vss}
T {NMOS reference at 10 uA, low overdrive for the tail headroom} 820 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 0 0 0 {name=M1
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
spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l_M1_D sig_type=std_logic lab=d1p}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l_M1_G sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l_M1_S sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l_M1_B sig_type=std_logic lab=vss}
T {LVT for the 0.81 V input common mode, weak inversion for gm and noise} 1240 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 0 0 0 {name=M2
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
spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l_M2_D sig_type=std_logic lab=d1n}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l_M2_G sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l_M2_S sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l_M2_B sig_type=std_logic lab=vss}
T {matched to M1} 1660 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MT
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
spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l_MT_D sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l_MT_G sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l_MT_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l_MT_B sig_type=std_logic lab=vss}
T {tail, 6x reference, 60 uA} 2080 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 220 0 0 {name=MR1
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
spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l_MR1_D sig_type=std_logic lab=rd}
C {devices/lab_pin.sym} -20 220 0 0 {name=l_MR1_G sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 250 0 0 {name=l_MR1_S sig_type=std_logic lab=rtail}
C {devices/lab_pin.sym} 20 220 0 0 {name=l_MR1_B sig_type=std_logic lab=vss}
T {replica of M1 at 1/12, its current sets MLF so the fixed load vanishes with the pair} -20 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 220 0 0 {name=MR2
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
spiceprefix=X}
C {devices/lab_pin.sym} 440 190 0 0 {name=l_MR2_D sig_type=std_logic lab=rd}
C {devices/lab_pin.sym} 400 220 0 0 {name=l_MR2_G sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 440 250 0 0 {name=l_MR2_S sig_type=std_logic lab=rtail}
C {devices/lab_pin.sym} 440 220 0 0 {name=l_MR2_B sig_type=std_logic lab=vss}
T {matched to MR1, drains joined so the DM signal cancels} 400 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 220 0 0 {name=MRT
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
spiceprefix=X}
C {devices/lab_pin.sym} 860 190 0 0 {name=l_MRT_D sig_type=std_logic lab=rtail}
C {devices/lab_pin.sym} 820 220 0 0 {name=l_MRT_G sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 860 250 0 0 {name=l_MRT_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 220 0 0 {name=l_MRT_B sig_type=std_logic lab=vss}
T {replica tail, 1/12 of MT} 820 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 220 0 0 {name=MRD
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
spiceprefix=X}
C {devices/lab_pin.sym} 1280 250 0 0 {name=l_MRD_D sig_type=std_logic lab=rd}
C {devices/lab_pin.sym} 1240 220 0 0 {name=l_MRD_G sig_type=std_logic lab=rd}
C {devices/lab_pin.sym} 1280 190 0 0 {name=l_MRD_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 220 0 0 {name=l_MRD_B sig_type=std_logic lab=vdd}
T {replica diode, 5 uA} 1240 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 220 0 0 {name=MLF1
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
spiceprefix=X}
C {devices/lab_pin.sym} 1700 250 0 0 {name=l_MLF1_D sig_type=std_logic lab=d1p}
C {devices/lab_pin.sym} 1660 220 0 0 {name=l_MLF1_G sig_type=std_logic lab=rd}
C {devices/lab_pin.sym} 1700 190 0 0 {name=l_MLF1_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 220 0 0 {name=l_MLF1_B sig_type=std_logic lab=vdd}
T {load, 7.2x MRD, long and large for low gm and flicker noise} 1660 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 220 0 0 {name=MLF2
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
spiceprefix=X}
C {devices/lab_pin.sym} 2120 250 0 0 {name=l_MLF2_D sig_type=std_logic lab=d1n}
C {devices/lab_pin.sym} 2080 220 0 0 {name=l_MLF2_G sig_type=std_logic lab=rd}
C {devices/lab_pin.sym} 2120 190 0 0 {name=l_MLF2_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 220 0 0 {name=l_MLF2_B sig_type=std_logic lab=vdd}
T {matched to MLF1} 2080 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MLD1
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
spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l_MLD1_D sig_type=std_logic lab=d1p}
C {devices/lab_pin.sym} -20 440 0 0 {name=l_MLD1_G sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 20 410 0 0 {name=l_MLD1_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 440 0 0 {name=l_MLD1_B sig_type=std_logic lab=vdd}
T {CM diode through RL1 and RL2, about 8 uA, 1:11.2 with M3} -20 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 440 0 0 {name=MLD2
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
spiceprefix=X}
C {devices/lab_pin.sym} 440 470 0 0 {name=l_MLD2_D sig_type=std_logic lab=d1n}
C {devices/lab_pin.sym} 400 440 0 0 {name=l_MLD2_G sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 440 410 0 0 {name=l_MLD2_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 440 0 0 {name=l_MLD2_B sig_type=std_logic lab=vdd}
T {matched to MLD1} 400 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 440 0 0 {name=RL1
W=0.35
L=475
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 410 0 0 {name=l_RL1_P sig_type=std_logic lab=d1p}
C {devices/lab_pin.sym} 840 470 0 0 {name=l_RL1_M sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 820 440 0 0 {name=l_RL1_B sig_type=std_logic lab=vss}
T {CM sense of the first stage, high against the DM load} 820 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 440 0 0 {name=RL2
W=0.35
L=475
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1260 410 0 0 {name=l_RL2_P sig_type=std_logic lab=d1n}
C {devices/lab_pin.sym} 1260 470 0 0 {name=l_RL2_M sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1240 440 0 0 {name=l_RL2_B sig_type=std_logic lab=vss}
T {matched to RL1} 1240 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 440 0 0 {name=MS1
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
spiceprefix=X}
C {devices/lab_pin.sym} 1700 410 0 0 {name=l_MS1_D sig_type=std_logic lab=d1p}
C {devices/lab_pin.sym} 1660 440 0 0 {name=l_MS1_G sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 1700 470 0 0 {name=l_MS1_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 440 0 0 {name=l_MS1_B sig_type=std_logic lab=vss}
T {CMFB sink, long for low gm and flicker noise, strong enough at full cmc to start the second stage} 1660 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 440 0 0 {name=MS2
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
spiceprefix=X}
C {devices/lab_pin.sym} 2120 410 0 0 {name=l_MS2_D sig_type=std_logic lab=d1n}
C {devices/lab_pin.sym} 2080 440 0 0 {name=l_MS2_G sig_type=std_logic lab=cmc}
C {devices/lab_pin.sym} 2120 470 0 0 {name=l_MS2_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 440 0 0 {name=l_MS2_B sig_type=std_logic lab=vss}
T {matched to MS1} 2080 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=M3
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
spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 0 {name=l_M3_D sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 660 0 0 {name=l_M3_G sig_type=std_logic lab=d1p}
C {devices/lab_pin.sym} 20 630 0 0 {name=l_M3_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 660 0 0 {name=l_M3_B sig_type=std_logic lab=vdd}
T {class-A driver, wide for about 1.1 mS at 85 uA into the 2 pF ADC load} -20 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 660 0 0 {name=M4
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
spiceprefix=X}
C {devices/lab_pin.sym} 440 690 0 0 {name=l_M4_D sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 400 660 0 0 {name=l_M4_G sig_type=std_logic lab=d1n}
C {devices/lab_pin.sym} 440 630 0 0 {name=l_M4_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 660 0 0 {name=l_M4_B sig_type=std_logic lab=vdd}
T {matched to M3} 400 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 660 0 0 {name=M5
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
spiceprefix=X}
C {devices/lab_pin.sym} 860 630 0 0 {name=l_M5_D sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 820 660 0 0 {name=l_M5_G sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 860 690 0 0 {name=l_M5_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 660 0 0 {name=l_M5_B sig_type=std_logic lab=vss}
T {output sink, 8.5x reference, 85 uA} 820 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 660 0 0 {name=M6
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
spiceprefix=X}
C {devices/lab_pin.sym} 1280 630 0 0 {name=l_M6_D sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1240 660 0 0 {name=l_M6_G sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1280 690 0 0 {name=l_M6_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 660 0 0 {name=l_M6_B sig_type=std_logic lab=vss}
T {matched to M5} 1240 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 660 0 0 {name=CC1 model=cap_mim_m3_1 W=36 L=36 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 630 0 0 {name=l_CC1_c0 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 1680 690 0 0 {name=l_CC1_c1 sig_type=std_logic lab=outp}
T {Miller capacitor, about 2.6 pF, sets GBW with gm of M1} 1660 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 660 0 0 {name=CC2 model=cap_mim_m3_1 W=36 L=36 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 630 0 0 {name=l_CC2_c0 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 2100 690 0 0 {name=l_CC2_c1 sig_type=std_logic lab=outn}
T {matched to CC1} 2080 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 880 0 0 {name=RZ1
W=0.69
L=4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 850 0 0 {name=l_RZ1_P sig_type=std_logic lab=d1p}
C {devices/lab_pin.sym} 0 910 0 0 {name=l_RZ1_M sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} -20 880 0 0 {name=l_RZ1_B sig_type=std_logic lab=vss}
T {nulling resistor, above 1/gm of M3 so the zero sits in the left half plane} -20 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 880 0 0 {name=RZ2
W=0.69
L=4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 420 850 0 0 {name=l_RZ2_P sig_type=std_logic lab=d1n}
C {devices/lab_pin.sym} 420 910 0 0 {name=l_RZ2_M sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 400 880 0 0 {name=l_RZ2_B sig_type=std_logic lab=vss}
T {matched to RZ1} 400 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 880 0 0 {name=RS1
W=0.35
L=220
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 840 850 0 0 {name=l_RS1_P sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 840 910 0 0 {name=l_RS1_M sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 820 880 0 0 {name=l_RS1_B sig_type=std_logic lab=vss}
T {sense resistor above 200 kOhm at every corner} 820 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 880 0 0 {name=RS2
W=0.35
L=220
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1260 850 0 0 {name=l_RS2_P sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1260 910 0 0 {name=l_RS2_M sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1240 880 0 0 {name=l_RS2_B sig_type=std_logic lab=vss}
T {matched to RS1} 1240 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 880 0 0 {name=CS1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 850 0 0 {name=l_CS1_c0 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1680 910 0 0 {name=l_CS1_c1 sig_type=std_logic lab=mid}
T {zero that cancels the sense pole} 1660 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 880 0 0 {name=CS2 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 850 0 0 {name=l_CS2_c0 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2100 910 0 0 {name=l_CS2_c1 sig_type=std_logic lab=mid}
T {matched to CS1} 2080 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1100 0 0 {name=MC1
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
spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l_MC1_D sig_type=std_logic lab=cmo}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l_MC1_G sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l_MC1_S sig_type=std_logic lab=ctail}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l_MC1_B sig_type=std_logic lab=vss}
T {sense input, LVT for the 0.81 V common mode, low current for a low gm} -20 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1100 0 0 {name=MC2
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
spiceprefix=X}
C {devices/lab_pin.sym} 440 1070 0 0 {name=l_MC2_D sig_type=std_logic lab=dc2}
C {devices/lab_pin.sym} 400 1100 0 0 {name=l_MC2_G sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 440 1130 0 0 {name=l_MC2_S sig_type=std_logic lab=ctail}
C {devices/lab_pin.sym} 440 1100 0 0 {name=l_MC2_B sig_type=std_logic lab=vss}
T {reference input, matched to MC1} 400 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1100 0 0 {name=MCT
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
spiceprefix=X}
C {devices/lab_pin.sym} 860 1070 0 0 {name=l_MCT_D sig_type=std_logic lab=ctail}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l_MCT_G sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 860 1130 0 0 {name=l_MCT_S sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 1100 0 0 {name=l_MCT_B sig_type=std_logic lab=vss}
T {CMFB tail, about 1 uA} 820 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 1100 0 0 {name=MPC2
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
spiceprefix=X}
C {devices/lab_pin.sym} 1280 1130 0 0 {name=l_MPC2_D sig_type=std_logic lab=dc2}
C {devices/lab_pin.sym} 1240 1100 0 0 {name=l_MPC2_G sig_type=std_logic lab=dc2}
C {devices/lab_pin.sym} 1280 1070 0 0 {name=l_MPC2_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 1100 0 0 {name=l_MPC2_B sig_type=std_logic lab=vdd}
T {mirror input, long for a high output resistance at cmo} 1240 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 1100 0 0 {name=MPC1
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
spiceprefix=X}
C {devices/lab_pin.sym} 1700 1130 0 0 {name=l_MPC1_D sig_type=std_logic lab=cmo}
C {devices/lab_pin.sym} 1660 1100 0 0 {name=l_MPC1_G sig_type=std_logic lab=dc2}
C {devices/lab_pin.sym} 1700 1070 0 0 {name=l_MPC1_S sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 1100 0 0 {name=l_MPC1_B sig_type=std_logic lab=vdd}
T {mirror output, matched to MPC2} 1660 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1100 0 0 {name=CCM model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1070 0 0 {name=l_CCM_c0 sig_type=std_logic lab=cm1}
C {devices/lab_pin.sym} 2100 1130 0 0 {name=l_CCM_c1 sig_type=std_logic lab=vss}
T {dominant pole of the CM loop, below the output pole with the 2 pF ADC load} 2080 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1320 0 0 {name=RCM
W=0.69
L=140
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1290 0 0 {name=l_RCM_P sig_type=std_logic lab=cmo}
C {devices/lab_pin.sym} 0 1350 0 0 {name=l_RCM_M sig_type=std_logic lab=cm1}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l_RCM_B sig_type=std_logic lab=vss}
T {zero near the CM crossing for phase lead} -20 1365 0 0 0.2 0.2 {}
