v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kalvo_ls: 1.8 V to 3.3 V level shifter; weak VCCD-gated pull-up gives OUT = 0, OUTB = VDDA with VCCD absent} -300 -1160 0 0 0.5 0.5 {}
T {One instance per controller bit (seven in kalvo). IN is a VCCD-level logic signal; OUT = IN at VDDA level, OUTB its complement.
The VCCD inverter MPI/MNI makes INB; MN1 (gate IN) and MN2 (gate INB) pull the cross-coupled PMOS pair MP1/MP2 down, and two VDDA
inverters buffer node X (high when IN is low) into OUT and OUT into OUTB.
Defined unpowered state [F9]: with VCCD at 0 V both pull-downs are off and the latch alone would keep whatever state it had. The weak
pull-up MPU_1..MPU_6 on X, whose gates sit on VCCD, is strong when VCCD is absent (gate at 0 V) and so drives X high, OUT = 0 and
OUTB = VDDA from any start: it only has to beat the off leakage of MN1 and MP1. With VCCD present it is weak (gate at VCCD) and fights
MN1 only while IN is high; that fight is the shifter's static current. OUT and OUTB both come from X, so node Y (floating while VCCD
is absent) sets neither. Beside each device, the reason for its size.} -300 -1100 0 0 0.25 0.25 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=IN}
C {opin.sym} 2450 200 0 0 {name=p2 lab=OUT}
C {opin.sym} 2450 20 0 0 {name=p3 lab=OUTB}
C {iopin.sym} -300 -160 0 1 {name=p4 lab=VCCD}
C {iopin.sym} -300 -860 0 1 {name=p5 lab=VDDA}
C {iopin.sym} -300 260 0 1 {name=p6 lab=VSS}
N -300 -860 580 -860 {lab=VDDA}
N 580 -860 920 -860 {lab=VDDA}
N 920 -860 1320 -860 {lab=VDDA}
N 1320 -860 1820 -860 {lab=VDDA}
N 1820 -860 2220 -860 {lab=VDDA}
N -300 260 20 260 {lab=VSS}
N 20 260 580 260 {lab=VSS}
N 580 260 920 260 {lab=VSS}
N 920 260 1820 260 {lab=VSS}
N 1820 260 2220 260 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MPI W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452}
C {lab_pin.sym} 20 -60 0 1 {name=l1 sig_type=std_logic lab=VCCD}
T {VCCD inverter making INB; L 0.5 (not 0.15) cuts its
off leakage at ff_hot, speed is not needed} 130 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MNI W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {lab_pin.sym} 20 60 0 1 {name=l2 sig_type=std_logic lab=VSS}
T {VCCD inverter making INB; drives only MN2's gate} 130 45 0 0 0.2 0.2 {}
N -300 0 -60 0 {lab=IN}
N -60 -60 -60 0 {lab=IN}
N -60 0 -60 60 {lab=IN}
N -60 -60 -20 -60 {lab=IN}
N -60 60 -20 60 {lab=IN}
N -300 -160 20 -160 {lab=VCCD}
N 20 -160 20 -90 {lab=VCCD}
N 20 -30 20 0 {lab=INB}
N 20 0 20 30 {lab=INB}
C {lab_pin.sym} 20 0 0 0 {name=l3 sig_type=std_logic lab=INB}
N 20 0 500 0 {lab=INB}
N 500 0 500 150 {lab=INB}
N 500 150 540 150 {lab=INB}
N 20 90 20 260 {lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 150 0 0 {name=MN1 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 920 150 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {pulls X down on IN = VCCD; W 4 so that with 1.6 V on its gate
at ss_cold it beats MP1 (0.42/2) several times over} 940 190 0 0 0.2 0.2 {}
N 840 150 880 150 {lab=IN}
C {lab_pin.sym} 840 150 0 0 {name=l5 sig_type=std_logic lab=IN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 150 0 0 {name=MN2 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 580 150 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {pulls Y down on INB = VCCD; same size as MN1} 600 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -200 0 0 {name=MP1 W=0.42 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {lab_pin.sym} 920 -200 0 1 {name=l7 sig_type=std_logic lab=VDDA}
T {latch pull-up of X; minimum W and L 2 keep
it weak against MN1 at 1.6 V drive} 1030 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -200 0 1 {name=MP2 W=0.42 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {lab_pin.sym} 580 -200 0 0 {name=l8 sig_type=std_logic lab=VDDA}
T {latch pull-up of Y; as MP1} 470 -225 0 1 0.2 0.2 {}
N 580 -860 580 -230 {lab=VDDA}
N 920 -860 920 -230 {lab=VDDA}
N 580 180 580 260 {lab=VSS}
N 920 180 920 260 {lab=VSS}
N 580 -170 580 -140 {lab=Y}
N 580 -140 580 0 {lab=Y}
N 580 0 580 120 {lab=Y}
C {lab_pin.sym} 580 0 0 0 {name=l9 sig_type=std_logic lab=Y}
N 920 -170 920 -120 {lab=X}
N 920 -120 920 -100 {lab=X}
N 920 -100 920 40 {lab=X}
N 920 40 920 120 {lab=X}
C {lab_pin.sym} 920 40 0 1 {name=l10 sig_type=std_logic lab=X}
N 880 -200 840 -200 {lab=Y}
N 840 -200 840 -140 {lab=Y}
N 580 -140 840 -140 {lab=Y}
N 620 -200 680 -200 {lab=X}
N 680 -200 680 -120 {lab=X}
N 680 -120 920 -120 {lab=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -800 0 0 {name=MPU_1 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {lab_pin.sym} 1320 -800 0 1 {name=l11 sig_type=std_logic lab=VDDA}
T {weak pull-up of X, 6 x 0.42/20 in series (L 20 is the model's
longest): gate on VCCD, so it drives X high with VCCD absent [F9]
and, with VCCD present, passes tens of nA against MN1 at ff_hot
(the static current)} 1430 -825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -700 0 0 {name=MPU_2 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {lab_pin.sym} 1320 -700 0 1 {name=l12 sig_type=std_logic lab=VDDA}
T {weak pull-up unit 2 of 6} 1430 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -600 0 0 {name=MPU_3 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {lab_pin.sym} 1320 -600 0 1 {name=l13 sig_type=std_logic lab=VDDA}
T {weak pull-up unit 3 of 6} 1430 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -500 0 0 {name=MPU_4 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {lab_pin.sym} 1320 -500 0 1 {name=l14 sig_type=std_logic lab=VDDA}
T {weak pull-up unit 4 of 6} 1430 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -400 0 0 {name=MPU_5 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {lab_pin.sym} 1320 -400 0 1 {name=l15 sig_type=std_logic lab=VDDA}
T {weak pull-up unit 5 of 6} 1430 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -300 0 0 {name=MPU_6 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {lab_pin.sym} 1320 -300 0 1 {name=l16 sig_type=std_logic lab=VDDA}
T {weak pull-up unit 6 of 6} 1430 -310 0 0 0.2 0.2 {}
N 1320 -860 1320 -830 {lab=VDDA}
N 1320 -770 1320 -750 {lab=pu_1}
N 1320 -750 1320 -730 {lab=pu_1}
C {lab_pin.sym} 1320 -750 0 1 {name=l17 sig_type=std_logic lab=pu_1}
N 1320 -670 1320 -650 {lab=pu_2}
N 1320 -650 1320 -630 {lab=pu_2}
C {lab_pin.sym} 1320 -650 0 1 {name=l18 sig_type=std_logic lab=pu_2}
N 1320 -570 1320 -550 {lab=pu_3}
N 1320 -550 1320 -530 {lab=pu_3}
C {lab_pin.sym} 1320 -550 0 1 {name=l19 sig_type=std_logic lab=pu_3}
N 1320 -470 1320 -450 {lab=pu_4}
N 1320 -450 1320 -430 {lab=pu_4}
C {lab_pin.sym} 1320 -450 0 1 {name=l20 sig_type=std_logic lab=pu_4}
N 1320 -370 1320 -350 {lab=pu_5}
N 1320 -350 1320 -330 {lab=pu_5}
C {lab_pin.sym} 1320 -350 0 1 {name=l21 sig_type=std_logic lab=pu_5}
N 1320 -270 1320 -100 {lab=X}
N 920 -100 1320 -100 {lab=X}
N 1240 -800 1280 -800 {lab=VCCD}
N 1240 -700 1280 -700 {lab=VCCD}
N 1240 -600 1280 -600 {lab=VCCD}
N 1240 -500 1280 -500 {lab=VCCD}
N 1240 -400 1280 -400 {lab=VCCD}
N 1240 -300 1280 -300 {lab=VCCD}
N 1240 -800 1240 -700 {lab=VCCD}
N 1240 -700 1240 -600 {lab=VCCD}
N 1240 -600 1240 -500 {lab=VCCD}
N 1240 -500 1240 -400 {lab=VCCD}
N 1240 -400 1240 -300 {lab=VCCD}
C {lab_pin.sym} 1240 -800 0 0 {name=l22 sig_type=std_logic lab=VCCD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -60 0 0 {name=MPA W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 1820 -60 0 1 {name=l23 sig_type=std_logic lab=VDDA}
T {output inverter X to OUT; drives the
mux's slow-edge inverters or the trim
selector's gates, a few fF} 1930 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 100 0 0 {name=MNA W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 1820 100 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {output inverter X to OUT} 1930 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 -60 0 0 {name=MPB W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 2220 -60 0 1 {name=l25 sig_type=std_logic lab=VDDA}
T {OUTB = not OUT, so both outputs follow
X alone (Y floats while VCCD is absent)} 2330 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 100 0 0 {name=MNB W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 2220 100 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {inverter OUT to OUTB} 2330 90 0 0 0.2 0.2 {}
N 1740 -60 1780 -60 {lab=X}
N 1740 100 1780 100 {lab=X}
N 1740 -60 1740 40 {lab=X}
N 1740 40 1740 100 {lab=X}
N 920 40 1740 40 {lab=X}
N 1820 -860 1820 -90 {lab=VDDA}
N 1820 130 1820 260 {lab=VSS}
N 1820 -30 1820 20 {lab=OUT}
N 1820 20 1820 70 {lab=OUT}
N 1820 20 2140 20 {lab=OUT}
N 2140 -60 2180 -60 {lab=OUT}
N 2140 100 2180 100 {lab=OUT}
N 2140 -60 2140 20 {lab=OUT}
N 2140 20 2140 100 {lab=OUT}
N 2140 100 2140 200 {lab=OUT}
N 2140 200 2450 200 {lab=OUT}
N 2220 -860 2220 -90 {lab=VDDA}
N 2220 130 2220 260 {lab=VSS}
N 2220 -30 2220 20 {lab=OUTB}
N 2220 20 2220 70 {lab=OUTB}
N 2220 20 2450 20 {lab=OUTB}
