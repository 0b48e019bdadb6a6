v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kalvo_startup: start-up injector into GATE, off once VREF is up and bias current flows} -160 -560 0 0 0.5 0.5 {}
T {Sources current into GATE while VREF is below about 1.0 V or while no bias current flows. SX is pulled up weakly
by a copy of the bias current; it falls only when both MSV (gate VREF) and MSB (gate VBN) conduct, and the inverter
MIP/MIN then turns the injector MINJ1/MINJ2 off. Its kick exceeds the OTA's largest sink (10 uA), so the loop can
never hold VREF below the threshold [F8, F10]. Beside each device, the reason for its size.} -160 -500 0 0 0.25 0.25 {}
C {iopin.sym} 1400 40 0 0 {name=p1 lab=GATE}
C {iopin.sym} -160 100 0 1 {name=p2 lab=VREF}
C {iopin.sym} -160 -150 0 1 {name=p3 lab=VBP}
C {iopin.sym} -160 200 0 1 {name=p4 lab=VBN}
C {iopin.sym} -160 -300 0 1 {name=p5 lab=VDDA}
C {iopin.sym} -160 300 0 1 {name=p6 lab=VSS}
N -160 -300 20 -300 {lab=VDDA}
N 20 -300 520 -300 {lab=VDDA}
N 520 -300 1020 -300 {lab=VDDA}
N -160 300 20 300 {lab=VSS}
N 20 300 520 300 {lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=MPU1 W=0.42 L=20 nf=1 model=pfet_g5v0d10v5 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {lab_pin.sym} 20 -200 0 1 {name=l1 sig_type=std_logic lab=VDDA}
T {weak pull-up of SX from VBP: two 0.42/20 in series, about
1/190 of the bias unit (8/4 at 2.5 uA), so the draw once done
is 17-31 nA over the corners (<= 100 nA, ramp bench)} 130 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -100 0 0 {name=MPU2 W=0.42 L=20 nf=1 model=pfet_g5v0d10v5 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {lab_pin.sym} 20 -100 0 1 {name=l2 sig_type=std_logic lab=VDDA}
T {second half of the weak pull-up} 130 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 100 0 0 {name=MSV W=0.5 L=8 nf=1 model=nfet_g5v0d10v5 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58}
C {lab_pin.sym} 20 100 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {VREF sense 0.5/8: long so it trips near 1.0 V,
above the VREF at which the core conducts} 130 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=MSB W=2 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {bias sense: conducts only once VBN is up, so the kick
lasts until bias current flows [F8]} 130 180 0 0 0.2 0.2 {}
N 20 -300 20 -230 {lab=VDDA}
N 20 -170 20 -150 {lab=SXU}
N 20 -150 20 -130 {lab=SXU}
C {lab_pin.sym} 20 -150 0 0 {name=l5 sig_type=std_logic lab=SXU}
N 20 -70 20 0 {lab=SX}
N 20 0 20 70 {lab=SX}
C {lab_pin.sym} 20 0 0 0 {name=l6 sig_type=std_logic lab=SX}
N 20 130 20 150 {lab=SY}
N 20 150 20 170 {lab=SY}
C {lab_pin.sym} 20 150 0 0 {name=l7 sig_type=std_logic lab=SY}
N 20 230 20 300 {lab=VSS}
N -160 -150 -60 -150 {lab=VBP}
N -60 -200 -60 -150 {lab=VBP}
N -60 -150 -60 -100 {lab=VBP}
N -60 -200 -20 -200 {lab=VBP}
N -60 -100 -20 -100 {lab=VBP}
N -160 100 -20 100 {lab=VREF}
N -160 200 -20 200 {lab=VBN}
N 20 0 440 0 {lab=SX}
N 440 -100 440 0 {lab=SX}
N 440 0 440 100 {lab=SX}
N 440 -100 480 -100 {lab=SX}
N 440 100 480 100 {lab=SX}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -100 0 0 {name=MIP W=1 L=1 nf=1 model=pfet_g5v0d10v5 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 520 -100 0 1 {name=l8 sig_type=std_logic lab=VDDA}
T {inverter PMOS: SZ low (kick on) while SX is high} 630 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 100 0 0 {name=MIN W=1 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 520 100 0 1 {name=l9 sig_type=std_logic lab=VSS}
T {inverter NMOS, as MIP} 630 90 0 0 0.2 0.2 {}
N 520 -300 520 -130 {lab=VDDA}
N 520 130 520 300 {lab=VSS}
N 520 -70 520 0 {lab=SZ}
N 520 0 520 70 {lab=SZ}
C {lab_pin.sym} 520 0 0 1 {name=l10 sig_type=std_logic lab=SZ}
N 520 0 940 0 {lab=SZ}
N 940 -200 940 -100 {lab=SZ}
N 940 -100 940 0 {lab=SZ}
N 940 -200 980 -200 {lab=SZ}
N 940 -100 980 -100 {lab=SZ}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -200 0 0 {name=MINJ1 W=4 L=2 nf=1 model=pfet_g5v0d10v5 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 1020 -200 0 1 {name=l11 sig_type=std_logic lab=VDDA}
T {injector, upper half: two 4/2 in series act as 4/4 at full VSG,
tens of uA, more than the OTA's 10 uA sink [F10]} 1130 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -100 0 0 {name=MINJ2 W=4 L=2 nf=1 model=pfet_g5v0d10v5 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 1020 -100 0 1 {name=l12 sig_type=std_logic lab=VDDA}
T {injector, lower half: the stack cuts its off-state leakage into
GATE, whose impedance sets the loop gain at ff_hot} 1130 -130 0 0 0.2 0.2 {}
N 1020 -300 1020 -230 {lab=VDDA}
N 1020 -170 1020 -150 {lab=SINJ}
N 1020 -150 1020 -130 {lab=SINJ}
C {lab_pin.sym} 1020 -150 0 0 {name=l13 sig_type=std_logic lab=SINJ}
N 1020 -70 1020 40 {lab=GATE}
N 1020 40 1400 40 {lab=GATE}
