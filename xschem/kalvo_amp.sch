v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kalvo_amp: folded-cascode OTA (PMOS input), CC to VSS, native follower to VREF} -200 -1300 0 0 0.5 0.5 {}
T {Folded-cascode OTA with a PMOS input pair, an NMOS low-voltage cascode mirror at the folding nodes F1 and F2, PMOS cascode
current-source loads, CC from OUT to VSS, and the native NMOS source follower (GATE to VREF) with its 10 uA sink. OUT and GATE
are separate ports so that the loop can be broken between them [F2]; the top level joins them. INP takes A and INN takes SNS:
a rise of INN lowers OUT, as the loop needs. The PMOS current sources copy the bias unit W/L 8/4 at 2.5 uA (overdrive about
0.25 V), so that the loads keep 0.4 V or more of VSD at 2.7 V and 85 C [L1]. Beside each device, the reason for its size.} -200 -1240 0 0 0.25 0.25 {}
C {iopin.sym} -200 -620 0 1 {name=p1 lab=INP}
C {iopin.sym} -200 -380 0 1 {name=p2 lab=INN}
C {iopin.sym} 2750 -390 0 0 {name=p3 lab=OUT}
C {iopin.sym} 2950 -600 0 1 {name=p4 lab=GATE}
C {iopin.sym} 3450 -350 0 0 {name=p5 lab=VREF}
C {iopin.sym} -200 -780 0 1 {name=p6 lab=VBP}
C {iopin.sym} -200 -40 0 1 {name=p7 lab=VBPC}
C {iopin.sym} 2950 -100 0 1 {name=p8 lab=VBN}
C {iopin.sym} -200 20 0 1 {name=p9 lab=VBNC}
C {iopin.sym} -200 -900 0 1 {name=p10 lab=VDDA}
C {iopin.sym} -200 160 0 1 {name=p11 lab=VSS}
T {bias lines from kalvo_bias; VBPC and VBNC
reach the cascode gates by label} -160 -10 0 0 0.2 0.2 {}
N -200 -900 550 -900 {lab=VDDA}
N 550 -900 1700 -900 {lab=VDDA}
N 1700 -900 2000 -900 {lab=VDDA}
N 2000 -900 3250 -900 {lab=VDDA}
N -200 160 1700 160 {lab=VSS}
N 1700 160 2000 160 {lab=VSS}
N 2000 160 2600 160 {lab=VSS}
N 2600 160 3250 160 {lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 530 -780 0 0 {name=MT W=64 L=4 nf=8 model=pfet_g5v0d10v5 spiceprefix=X ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd=0.004531 nrs=0.004531}
C {lab_pin.sym} 550 -780 0 1 {name=l1 sig_type=std_logic lab=VDDA}
T {tail: 8x the bias PMOS unit (8/4), 20 uA;
L 4 for output resistance [L1]} 690 -830 0 0 0.2 0.2 {}
N 550 -900 550 -810 {lab=VDDA}
N -200 -780 510 -780 {lab=VBP}
N 550 -750 550 -710 {lab=TAIL}
N 550 -710 550 -680 {lab=TAIL}
C {lab_pin.sym} 550 -710 0 1 {name=l34 sig_type=std_logic lab=TAIL}
N 120 -680 420 -680 {lab=TAIL}
N 420 -680 550 -680 {lab=TAIL}
N 550 -680 720 -680 {lab=TAIL}
N 720 -680 1020 -680 {lab=TAIL}
N 1020 -680 1100 -680 {lab=TAIL}
N 1100 -680 1100 -440 {lab=TAIL}
N 120 -440 420 -440 {lab=TAIL}
N 420 -440 720 -440 {lab=TAIL}
N 720 -440 1020 -440 {lab=TAIL}
N 1020 -440 1100 -440 {lab=TAIL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -620 0 0 {name=M1a W=80 L=4 nf=8 model=pfet_g5v0d10v5 spiceprefix=X ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -620 0 0 {name=M1b W=80 L=4 nf=8 model=pfet_g5v0d10v5 spiceprefix=X ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -380 0 0 {name=M1c W=80 L=4 nf=8 model=pfet_g5v0d10v5 spiceprefix=X ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -380 0 0 {name=M1d W=80 L=4 nf=8 model=pfet_g5v0d10v5 spiceprefix=X ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -620 0 0 {name=M2a W=80 L=4 nf=8 model=pfet_g5v0d10v5 spiceprefix=X ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -620 0 0 {name=M2b W=80 L=4 nf=8 model=pfet_g5v0d10v5 spiceprefix=X ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -380 0 0 {name=M2c W=80 L=4 nf=8 model=pfet_g5v0d10v5 spiceprefix=X ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -380 0 0 {name=M2d W=80 L=4 nf=8 model=pfet_g5v0d10v5 spiceprefix=X ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625}
T {input pair, drawn as in the layout: ABBA over BAAB (A = INP, B = INN), four units W/L 80/4 a side, each
its own mismatch draw. The kit's 5 V PMOS has sigma(VT) = 12 mV um / sqrt(WL): 1280 um2 a side gives sigma(dVT)
0.47 mV, the largest share of sigma(Vos) [L2]; larger couples the tail's supply ripple into the inputs through
the gate-well capacitance (notes: pair-couples-supply). Weak inversion at 10 uA a side, gm about 160 uA/V.
Each unit's well at TAIL.} 100 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -620 0 1 {name=l2 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 420 -620 0 1 {name=l3 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 720 -620 0 1 {name=l4 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1020 -620 0 1 {name=l5 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 120 -380 0 1 {name=l6 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 420 -380 0 1 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 720 -380 0 1 {name=l8 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1020 -380 0 1 {name=l9 sig_type=std_logic lab=TAIL}
N -200 -620 80 -620 {lab=INP}
C {lab_pin.sym} 380 -620 0 0 {name=l10 sig_type=std_logic lab=INN}
C {lab_pin.sym} 680 -620 0 0 {name=l11 sig_type=std_logic lab=INN}
C {lab_pin.sym} 980 -620 0 0 {name=l12 sig_type=std_logic lab=INP}
N -200 -380 80 -380 {lab=INN}
C {lab_pin.sym} 380 -380 0 0 {name=l13 sig_type=std_logic lab=INP}
C {lab_pin.sym} 680 -380 0 0 {name=l14 sig_type=std_logic lab=INP}
C {lab_pin.sym} 980 -380 0 0 {name=l15 sig_type=std_logic lab=INN}
T {A: INP unit [L2]} 140 -584 0 0 0.2 0.2 {}
T {B: INN unit [L2]} 440 -584 0 0 0.2 0.2 {}
T {B: INN unit [L2]} 740 -584 0 0 0.2 0.2 {}
T {A: INP unit [L2]} 1040 -584 0 0 0.2 0.2 {}
T {B: INN unit [L2]} 140 -344 0 0 0.2 0.2 {}
T {A: INP unit [L2]} 440 -344 0 0 0.2 0.2 {}
T {A: INP unit [L2]} 740 -344 0 0 0.2 0.2 {}
T {B: INN unit [L2]} 1040 -344 0 0 0.2 0.2 {}
N 120 -680 120 -650 {lab=TAIL}
N 420 -680 420 -650 {lab=TAIL}
N 720 -680 720 -650 {lab=TAIL}
N 1020 -680 1020 -650 {lab=TAIL}
N 120 -440 120 -410 {lab=TAIL}
N 420 -440 420 -410 {lab=TAIL}
N 720 -440 720 -410 {lab=TAIL}
N 1020 -440 1020 -410 {lab=TAIL}
N 120 -590 120 -550 {lab=F1}
N 1020 -590 1020 -550 {lab=F1}
N 120 -550 1020 -550 {lab=F1}
N 1020 -550 1180 -550 {lab=F1}
N 420 -590 420 -530 {lab=F2}
N 720 -590 720 -530 {lab=F2}
N 420 -530 720 -530 {lab=F2}
N 720 -530 1140 -530 {lab=F2}
N 420 -350 420 -310 {lab=F1}
N 720 -350 720 -310 {lab=F1}
N 420 -310 720 -310 {lab=F1}
N 720 -310 1180 -310 {lab=F1}
N 120 -350 120 -290 {lab=F2}
N 1020 -350 1020 -290 {lab=F2}
N 120 -290 1020 -290 {lab=F2}
N 1020 -290 1140 -290 {lab=F2}
N 1180 -550 1180 -310 {lab=F1}
N 1180 -310 1180 -80 {lab=F1}
N 1140 -530 1140 -290 {lab=F2}
N 1140 -290 1140 -40 {lab=F2}
N 1180 -80 1700 -80 {lab=F1}
N 1140 -40 2000 -40 {lab=F2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1720 40 0 1 {name=MB1 W=12 L=20 nf=2 model=nfet_g5v0d10v5 spiceprefix=X ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.02417 nrs=0.02417}
C {lab_pin.sym} 1700 40 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {folding sink: 12.5 uA (pair 10 + load 2.5), W/L 12/20:
L at the kit's 20 um bin limit sets its offset share
(0.23 mV, as 1/L); wider would load the mirror node
LEFT and cost phase margin} 1580 20 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1980 40 0 0 {name=MB2 W=12 L=20 nf=2 model=nfet_g5v0d10v5 spiceprefix=X ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.02417 nrs=0.02417}
C {lab_pin.sym} 2000 40 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {folding sink, mirror of MB1: the mirror turns
the pair's difference to one output} 2140 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1720 -200 0 1 {name=MC1 W=16 L=8 nf=2 model=nfet_g5v0d10v5 spiceprefix=X ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.01812 nrs=0.01812}
C {lab_pin.sym} 1700 -200 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {NMOS cascode, diode side of the
low-voltage cascode mirror, 2.5 uA} 1580 -220 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1980 -200 0 0 {name=MC2 W=16 L=8 nf=2 model=nfet_g5v0d10v5 spiceprefix=X ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.01812 nrs=0.01812}
C {lab_pin.sym} 2000 -200 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {NMOS cascode at OUT, W/L 16/8 at 2.5 uA: L 8
for its gain (T0 >= 60 dB at the hot corners)} 2140 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1720 -780 0 1 {name=MP1 W=28 L=14 nf=2 model=pfet_g5v0d10v5 spiceprefix=X ad=4.06 as=8.12 pd=28.58 ps=57.16 nrd=0.01036 nrs=0.01036}
C {lab_pin.sym} 1700 -780 0 0 {name=l20 sig_type=std_logic lab=VDDA}
T {PMOS load: W/L 28/14 = the unit's 8/4 ratio, 2.5 uA;
392 um2 at gm 0.13x the pair's: offset share 0.11 mV [L2];
its gate bypassed to VDDA, so its current ignores VDDA} 1580 -800 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1980 -780 0 0 {name=MP2 W=28 L=14 nf=2 model=pfet_g5v0d10v5 spiceprefix=X ad=4.06 as=8.12 pd=28.58 ps=57.16 nrd=0.01036 nrs=0.01036}
C {lab_pin.sym} 2000 -780 0 1 {name=l21 sig_type=std_logic lab=VDDA}
T {PMOS load at the output side, 2.5 uA, as MP1} 2140 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1720 -580 0 1 {name=MPC1 W=40 L=4 nf=4 model=pfet_g5v0d10v5 spiceprefix=X ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725}
C {lab_pin.sym} 1700 -580 0 0 {name=l22 sig_type=std_logic lab=VDDA}
T {PMOS cascode, W/L 40/4 at 2.5 uA: overdrive about
0.1 V, so OUT may rise to VDDA - 0.8 V [L1]} 1580 -600 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1980 -580 0 0 {name=MPC2 W=40 L=4 nf=4 model=pfet_g5v0d10v5 spiceprefix=X ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725}
C {lab_pin.sym} 2000 -580 0 1 {name=l23 sig_type=std_logic lab=VDDA}
T {PMOS cascode at OUT, as MPC1; output resistance to VDDA
above that to VSS, so h_amp <= -6 dB [F15]} 2140 -600 0 0 0.2 0.2 {}
N 1700 -900 1700 -810 {lab=VDDA}
N 1700 -750 1700 -680 {lab=P1}
N 1700 -680 1700 -610 {lab=P1}
C {lab_pin.sym} 1700 -680 0 0 {name=l24 sig_type=std_logic lab=P1}
N 1700 -550 1700 -390 {lab=LEFT}
N 1700 -390 1700 -230 {lab=LEFT}
C {lab_pin.sym} 1700 -390 0 0 {name=l25 sig_type=std_logic lab=LEFT}
N 1700 -390 1850 -390 {lab=LEFT}
N 1850 -390 1850 40 {lab=LEFT}
N 1700 -170 1700 -80 {lab=F1}
N 1700 -80 1700 10 {lab=F1}
C {lab_pin.sym} 1700 -80 0 1 {name=l26 sig_type=std_logic lab=F1}
N 1700 70 1700 160 {lab=VSS}
N 2000 -900 2000 -810 {lab=VDDA}
N 2000 -750 2000 -680 {lab=P2}
N 2000 -680 2000 -610 {lab=P2}
C {lab_pin.sym} 2000 -680 0 1 {name=l27 sig_type=std_logic lab=P2}
N 2000 -550 2000 -390 {lab=OUT}
N 2000 -390 2000 -230 {lab=OUT}
N 2000 -170 2000 -40 {lab=F2}
N 2000 -40 2000 10 {lab=F2}
C {lab_pin.sym} 2000 -40 0 1 {name=l28 sig_type=std_logic lab=F2}
N 2000 70 2000 160 {lab=VSS}
N 1740 -780 1850 -780 {lab=VBP}
N 1850 -780 1960 -780 {lab=VBP}
C {lab_wire.sym} 1850 -780 0 0 {name=l29 sig_type=std_logic lab=VBP}
N 1740 -580 1850 -580 {lab=VBPC}
N 1850 -580 1960 -580 {lab=VBPC}
C {lab_wire.sym} 1850 -580 0 0 {name=l30 sig_type=std_logic lab=VBPC}
N 1740 -200 1800 -200 {lab=VBNC}
N 1800 -200 1960 -200 {lab=VBNC}
C {lab_wire.sym} 1800 -200 0 0 {name=l31 sig_type=std_logic lab=VBNC}
N 1740 40 1850 40 {lab=LEFT}
N 1850 40 1960 40 {lab=LEFT}
N 2000 -390 2600 -390 {lab=OUT}
N 2600 -390 2750 -390 {lab=OUT}
N 2600 -390 2600 10 {lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 40 0 0 {name=CC W=40 L=40 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {CC: 40 x 40 um MIM, about 3.3 pF to VSS: dominant pole;
with the pair's 160 uA/V it puts the loop unity gain
near 0.7 MHz; to VSS so the follower's gate stays
still against ground} 2640 -150 0 0 0.2 0.2 {}
N 2600 70 2600 160 {lab=VSS}
T {OUT and GATE: two ports, joined at the top
level, so the loop can be broken here [F2]} 2760 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 3230 -600 0 0 {name=MF W=40 L=2 nf=8 model=nfet_05v0_nvt spiceprefix=X ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725}
C {lab_pin.sym} 3250 -600 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {native follower: W/L 40/2, 16 uA, gm >= 300 uA/V
puts its pole >= 4x the unity gain with 12 pF;
L 2 for a small h_r} 3390 -640 0 0 0.2 0.2 {}
N 3250 -900 3250 -630 {lab=VDDA}
N 2950 -600 3210 -600 {lab=GATE}
N 3250 -570 3250 -350 {lab=VREF}
N 3250 -350 3250 -130 {lab=VREF}
N 3250 -350 3450 -350 {lab=VREF}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3230 -100 0 0 {name=MS W=8 L=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625}
C {lab_pin.sym} 3250 -100 0 1 {name=l33 sig_type=std_logic lab=VSS}
T {follower sink: 4x the NMOS bias unit, 10 uA,
so the follower carries 16 uA with the core's 6} 3390 -140 0 0 0.2 0.2 {}
N 2950 -100 3210 -100 {lab=VBN}
N 3250 -70 3250 160 {lab=VSS}
