v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {closes branch 0 (160 units), 0.75 um} 730 -390 0 0 0.2 0.2 {}
T {closes branch 1 (80 units), 1.5 um} 1070 -390 0 0 0.2 0.2 {}
T {closes branch 2 (40 units), 3 um} 1410 -390 0 0 0.2 0.2 {}
T {closes branch 3 (20 units), 6 um} 1750 -390 0 0 0.2 0.2 {}
T {closes branch 4 (10 units), 12 um} 2090 -390 0 0 0.2 0.2 {}
T {bypasses seg2} 2820 -640 0 0 0.2 0.2 {}
T {bypasses seg1} 2820 -840 0 0 0.2 0.2 {}
T {bypasses seg0} 2820 -1040 0 0 0.2 0.2 {}
T {Series-parallel resistor bank} -180 -1440 0 0 0.6 0.6 {}
T {String from b: seg0 (trim_coarse[0]), seg1 ([1]), seg2 ([2]), parallel bank x-y, 18k fixed y-a.} -180 -1360 0 0 0.3 0.3 {}
T {Code t = 32 * (coarse ones) + fine. trim_fine[i] closes branch i of 2^i unit conductance, so R falls as t rises.} -180 -1320 0 0 0.3 0.3 {}
T {Unit counts per segment come from python3 -m javrel.sprb (tests/test_sprb.py checks them).} -180 -1280 0 0 0.3 0.3 {}
T {Fine switches scale with their branch, so R_on / R_branch is equal and the binary weights hold.} 660 -190 0 0 0.25 0.25 {}
T {Fine switches are native NMOS at L 0.5, about 1 % of their branch. They all flip at each coarse boundary, so their on-capacitance is kept to 50 fF in all.} 660 -160 0 0 0.25 0.25 {}
T {Coarse switches: native NMOS at L 0.5, 48 um (nf 12) on
seg0 and seg1, 96 um (nf 24) on seg2. With body effect
the threshold is near 0.2 V at the 0.81 V common mode,
so they keep about 0.5 V of overdrive at ss, 1.62 V and
-40 C.} 3060 -960 0 0 0.25 0.25 {}
T {48 um gives 42 to 59 Ohm over the corners (under 6 Ohm
of it with supply), 98 fF on and 20 fF off. The LVT gate
it replaces (240/0.15 NMOS, 24/0.35 PMOS) had 515 fF on.} 3060 -840 0 0 0.25 0.25 {}
T {seg2's switch alone joins the path at codes 96 to 127,
where the bank is lowest, so it is twice as wide to keep
the table within 0.5 % of the ideal bank. No PMOS,
n-well or inverter: node capacitance delays the bank
current and moves the corner at each coarse boundary.} 3060 -740 0 0 0.25 0.25 {}
T {Unit: res_high_po_0p69, L=3.13 um, 2.0 kOhm
at tt and 27 C, so R(64) = 40.1 kOhm with
the switches.} -180 -700 0 0 0.3 0.3 {}
T {Body (third) pin of every unit on vss. One
instance per unit, never m or mult.} -180 -620 0 0 0.3 0.3 {}
T {Each R...[1:N] symbol is a vector of N unit
instances in series. Its bus labels name the
chain from the top node (unit 1) to the
bottom node (unit N).} -180 -540 0 0 0.3 0.3 {}
N 0 -350 0 -330 {}
N 0 -270 0 -250 {}
N -40 -300 -20 -300 {}
N 340 -350 340 -330 {}
N 340 -270 340 -250 {}
N 300 -300 320 -300 {}
N 700 -560 700 -490 {}
N 700 -430 700 -400 {}
N 740 -460 760 -460 {}
N 700 -350 700 -330 {}
N 700 -270 700 -250 {}
N 660 -300 680 -300 {}
N 1040 -560 1040 -490 {}
N 1040 -430 1040 -400 {}
N 1080 -460 1100 -460 {}
N 1040 -350 1040 -330 {}
N 1040 -270 1040 -250 {}
N 1000 -300 1020 -300 {}
N 1380 -560 1380 -490 {}
N 1380 -430 1380 -400 {}
N 1420 -460 1440 -460 {}
N 1380 -350 1380 -330 {}
N 1380 -270 1380 -250 {}
N 1340 -300 1360 -300 {}
N 1720 -560 1720 -490 {}
N 1720 -430 1720 -400 {}
N 1760 -460 1780 -460 {}
N 1720 -350 1720 -330 {}
N 1720 -270 1720 -250 {}
N 1680 -300 1700 -300 {}
N 2060 -560 2060 -490 {}
N 2060 -430 2060 -400 {}
N 2100 -460 2120 -460 {}
N 2060 -350 2060 -330 {}
N 2060 -270 2060 -250 {}
N 2020 -300 2040 -300 {}
N 700 -560 1040 -560 {}
N 1040 -560 1380 -560 {}
N 1380 -560 1720 -560 {}
N 1720 -560 2060 -560 {}
N 2060 -560 2760 -560 {}
N 2480 -710 2480 -690 {}
N 2480 -630 2480 -610 {}
N 2440 -660 2460 -660 {}
N 2800 -660 2820 -660 {}
N 2760 -630 2760 -560 {}
N 2480 -910 2480 -890 {}
N 2480 -830 2480 -810 {}
N 2440 -860 2460 -860 {}
N 2800 -860 2820 -860 {}
N 2760 -830 2760 -690 {}
N 2480 -1110 2480 -1090 {}
N 2480 -1030 2480 -1010 {}
N 2440 -1060 2460 -1060 {}
N 2800 -1060 2820 -1060 {}
N 2760 -1030 2760 -890 {}
N 2760 -1160 2760 -1090 {}
N 2760 -1160 2860 -1160 {}
C {devices/iopin.sym} -180 -250 0 1 {name=p6 lab=a}
C {devices/iopin.sym} 2860 -1160 0 0 {name=p8 lab=b}
C {devices/iopin.sym} 3060 -1160 0 0 {name=p10 lab=trim_coarse[2:0]}
C {devices/iopin.sym} 660 -720 0 0 {name=p12 lab=trim_fine[4:0]}
C {devices/iopin.sym} -180 -1160 0 0 {name=p14 lab=vdd}
C {devices/iopin.sym} -180 -60 0 0 {name=p16 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 -300 0 0 {name=Rfix[1:9]
L=3.13
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -350 0 0 {name=l1 sig_type=std_logic lab=y,fix_[1:8]}
C {devices/lab_pin.sym} 0 -250 0 0 {name=l2 sig_type=std_logic lab=fix_[1:8],a}
C {devices/lab_pin.sym} -40 -300 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 340 -300 0 0 {name=Rpar[1:7]
L=3.13
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 340 -350 0 0 {name=l4 sig_type=std_logic lab=x,par_[1:6]}
C {devices/lab_pin.sym} 340 -250 0 0 {name=l5 sig_type=std_logic lab=par_[1:6],y}
C {devices/lab_pin.sym} 300 -300 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 720 -460 0 1 {name=MF0_n
L=0.5
W=0.75
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
body=vss}
C {devices/lab_pin.sym} 700 -400 0 1 {name=l7 sig_type=std_logic lab=p0}
C {devices/lab_pin.sym} 760 -460 0 1 {name=l8 sig_type=std_logic lab=trim_fine[0]}
C {sky130_fd_pr/res_high_po_0p69.sym} 700 -300 0 0 {name=Rbr0[1:160]
L=3.13
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 -350 0 0 {name=l9 sig_type=std_logic lab=p0,br0_[1:159]}
C {devices/lab_pin.sym} 700 -250 0 0 {name=l10 sig_type=std_logic lab=br0_[1:159],y}
C {devices/lab_pin.sym} 660 -300 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 1060 -460 0 1 {name=MF1_n
L=0.5
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
body=vss}
C {devices/lab_pin.sym} 1040 -400 0 1 {name=l12 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1100 -460 0 1 {name=l13 sig_type=std_logic lab=trim_fine[1]}
C {sky130_fd_pr/res_high_po_0p69.sym} 1040 -300 0 0 {name=Rbr1[1:80]
L=3.13
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 -350 0 0 {name=l14 sig_type=std_logic lab=p1,br1_[1:79]}
C {devices/lab_pin.sym} 1040 -250 0 0 {name=l15 sig_type=std_logic lab=br1_[1:79],y}
C {devices/lab_pin.sym} 1000 -300 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 1400 -460 0 1 {name=MF2_n
L=0.5
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
body=vss}
C {devices/lab_pin.sym} 1380 -400 0 1 {name=l17 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1440 -460 0 1 {name=l18 sig_type=std_logic lab=trim_fine[2]}
C {sky130_fd_pr/res_high_po_0p69.sym} 1380 -300 0 0 {name=Rbr2[1:40]
L=3.13
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1380 -350 0 0 {name=l19 sig_type=std_logic lab=p2,br2_[1:39]}
C {devices/lab_pin.sym} 1380 -250 0 0 {name=l20 sig_type=std_logic lab=br2_[1:39],y}
C {devices/lab_pin.sym} 1340 -300 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 1740 -460 0 1 {name=MF3_n
L=0.5
W=6
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
body=vss}
C {devices/lab_pin.sym} 1720 -400 0 1 {name=l22 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 1780 -460 0 1 {name=l23 sig_type=std_logic lab=trim_fine[3]}
C {sky130_fd_pr/res_high_po_0p69.sym} 1720 -300 0 0 {name=Rbr3[1:20]
L=3.13
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1720 -350 0 0 {name=l24 sig_type=std_logic lab=p3,br3_[1:19]}
C {devices/lab_pin.sym} 1720 -250 0 0 {name=l25 sig_type=std_logic lab=br3_[1:19],y}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 2080 -460 0 1 {name=MF4_n
L=0.5
W=12
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
body=vss}
C {devices/lab_pin.sym} 2060 -400 0 1 {name=l27 sig_type=std_logic lab=p4}
C {devices/lab_pin.sym} 2120 -460 0 1 {name=l28 sig_type=std_logic lab=trim_fine[4]}
C {sky130_fd_pr/res_high_po_0p69.sym} 2060 -300 0 0 {name=Rbr4[1:10]
L=3.13
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2060 -350 0 0 {name=l29 sig_type=std_logic lab=p4,br4_[1:9]}
C {devices/lab_pin.sym} 2060 -250 0 0 {name=l30 sig_type=std_logic lab=br4_[1:9],y}
C {devices/lab_pin.sym} 2020 -300 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 870 -560 0 0 {name=l32 sig_type=std_logic lab=x}
C {sky130_fd_pr/res_high_po_0p69.sym} 2480 -660 0 0 {name=Rseg2[1:4]
L=3.13
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2480 -710 0 0 {name=l33 sig_type=std_logic lab=n2,seg2_[1:3]}
C {devices/lab_pin.sym} 2480 -610 0 0 {name=l34 sig_type=std_logic lab=seg2_[1:3],x}
C {devices/lab_pin.sym} 2440 -660 0 0 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 2780 -660 0 1 {name=MC2_n
L=0.5
W=96
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
body=vss}
C {devices/lab_pin.sym} 2820 -660 0 1 {name=l36 sig_type=std_logic lab=trim_coarse[2]}
C {sky130_fd_pr/res_high_po_0p69.sym} 2480 -860 0 0 {name=Rseg1[1:4]
L=3.13
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2480 -910 0 0 {name=l37 sig_type=std_logic lab=n1,seg1_[1:3]}
C {devices/lab_pin.sym} 2480 -810 0 0 {name=l38 sig_type=std_logic lab=seg1_[1:3],n2}
C {devices/lab_pin.sym} 2440 -860 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 2780 -860 0 1 {name=MC1_n
L=0.5
W=48
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
body=vss}
C {devices/lab_pin.sym} 2820 -860 0 1 {name=l40 sig_type=std_logic lab=trim_coarse[1]}
C {devices/lab_wire.sym} 2760 -760 0 0 {name=l41 sig_type=std_logic lab=n2}
C {sky130_fd_pr/res_high_po_0p69.sym} 2480 -1060 0 0 {name=Rseg0[1:4]
L=3.13
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2480 -1110 0 0 {name=l42 sig_type=std_logic lab=b,seg0_[1:3]}
C {devices/lab_pin.sym} 2480 -1010 0 0 {name=l43 sig_type=std_logic lab=seg0_[1:3],n1}
C {devices/lab_pin.sym} 2440 -1060 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_03v3_nvt.sym} 2780 -1060 0 1 {name=MC0_n
L=0.5
W=48
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
body=vss}
C {devices/lab_pin.sym} 2820 -1060 0 1 {name=l45 sig_type=std_logic lab=trim_coarse[0]}
C {devices/lab_wire.sym} 2760 -960 0 0 {name=l46 sig_type=std_logic lab=n1}
