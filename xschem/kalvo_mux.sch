v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kalvo_mux: test mux, transmission gates VREF / A / E2 / VBUF to TPIN; VREF route with slowed gate edges} -300 -900 0 0 0.5 0.5 {}
T {Four transmission gates bring VREF (select S0), A = VBE1 (S1), E2 = VBE2 (S2) and VBUF = VREF_BUF (S3) to TPIN. Sx is a level shifter's OUT (1 = closed),
SxB its OUTB; the PMOS gates take SxB, so that with the logic unpowered (S = 0, SB = VDDA) every route is open [F9]. The VREF_BUF route
closes only while the buffer is on: its gates are S3 AND EN (EN_BUF's shifter output), so that with the buffer off, VREF_BUF held at VSS,
route 4 leaves the pin undriven and a VBE route after it does not start from 0 V (design review, Y6). TPIN has no
pull-down: it is high impedance when all routes are open.
At 0.7-1.2 V the NMOS does the work (the PMOS, with its n-well at VDDA, barely conducts there), so the NMOS sets Ron (<= 2 k at ss_cold
on the VREF and VBE1 routes [F4, F7]); each PMOS is as wide as its NMOS so that their gate overlap charges cancel when both gates move at once.
The VREF route's gates are driven by two starved inverters (a long PMOS and a stack of long NMOS limit the current into a 0.5 pF
cap_mim_m3_1 on each gate line), so both gate edges ramp in 1-1.7 us (10-90 %) over the corners and the follower absorbs the switch's
channel charge when it opens [F11]. The NMOS gate line G0N is the inverse of S0B and the PMOS gate line G0P the inverse of S0, which
keeps the unpowered state open. The other three routes switch directly: VREF_BUF is a driven output,
so the charge of its switch's edges is its buffer's to absorb. Beside each device, the reason for its size.} -300 -840 0 0 0.25 0.25 {}
C {iopin.sym} 1620 -240 0 1 {name=p1 lab=VREF}
C {iopin.sym} 1620 160 0 1 {name=p2 lab=A}
C {iopin.sym} 1620 560 0 1 {name=p3 lab=E2}
C {iopin.sym} 1620 960 0 1 {name=p13 lab=VBUF}
C {iopin.sym} 2600 40 0 0 {name=p4 lab=TPIN}
C {ipin.sym} 640 -160 0 0 {name=p5 lab=S0}
C {ipin.sym} -300 -160 0 0 {name=p6 lab=S0B}
C {ipin.sym} 1720 100 0 0 {name=p7 lab=S1}
C {ipin.sym} 2020 100 0 0 {name=p8 lab=S1B}
C {ipin.sym} 1720 500 0 0 {name=p9 lab=S2}
C {ipin.sym} 2020 500 0 0 {name=p10 lab=S2B}
C {ipin.sym} 700 560 0 0 {name=p14 lab=S3}
C {ipin.sym} 700 600 0 0 {name=p15 lab=EN}
C {iopin.sym} -300 -460 0 1 {name=p11 lab=VDDA}
C {iopin.sym} -300 1060 0 1 {name=p12 lab=VSS}
N -300 -460 20 -460 {lab=VDDA}
N 20 -460 820 -460 {lab=VDDA}
N -300 1060 20 1060 {lab=VSS}
N 20 1060 400 1060 {lab=VSS}
N 400 1060 820 1060 {lab=VSS}
N 820 1060 1200 1060 {lab=VSS}
T {VREF route} 1640 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -300 0 0 {name=MN0 W=8 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625}
C {lab_pin.sym} 1820 -300 0 1 {name=l1 sig_type=std_logic lab=VSS}
T {VREF switch NMOS W 8: Ron about 1 k at 1.2 V, ss_cold, VDDA 2.7 V
(budget 2 k [F4]); off leakage about 0.25 nA at ff_hot; channel
charge about 15 fC, absorbed by the follower over the slowed edge [F11]} 1700 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 -300 2 1 {name=MP0 W=8 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625}
C {lab_pin.sym} 2120 -300 0 1 {name=l2 sig_type=std_logic lab=VDDA}
T {VREF switch PMOS: as wide as MN0 so the overlap charges
of the two opposite gate ramps cancel} 1960 -225 0 0 0.2 0.2 {}
N 1720 -300 1780 -300 {lab=G0N}
C {lab_pin.sym} 1720 -300 0 0 {name=l3 sig_type=std_logic lab=G0N}
N 2020 -300 2080 -300 {lab=G0P}
C {lab_pin.sym} 2020 -300 0 0 {name=l4 sig_type=std_logic lab=G0P}
N 1820 -330 1820 -360 {lab=TPIN}
N 1820 -360 2120 -360 {lab=TPIN}
N 2120 -360 2120 -330 {lab=TPIN}
N 2120 -360 2500 -360 {lab=TPIN}
N 1820 -270 1820 -240 {lab=VREF}
N 1620 -240 1820 -240 {lab=VREF}
N 1820 -240 2120 -240 {lab=VREF}
N 2120 -240 2120 -270 {lab=VREF}
T {G0N: slowed gate line of MN0 (inverse of S0B)} -300 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -380 0 0 {name=MPS_n W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {lab_pin.sym} 20 -380 0 1 {name=l5 sig_type=std_logic lab=VDDA}
T {rising-edge limiter: PMOS 0.42/20 (L 20 is the model's
longest), gate at VSS, 0.9-1.9 uA over the corners into
the 0.5 pF line, about 1 us for the full swing [F11]} 130 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -280 0 0 {name=MPD_n W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 20 -280 0 1 {name=l6 sig_type=std_logic lab=VDDA}
T {inverter PMOS of the slowed line G0N:
a switch, the limiter sets the edge} 130 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -120 0 0 {name=MND_n W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 20 -120 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {inverter NMOS of the slowed line G0N:
a switch, the limiter sets the edge} 130 -135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -20 0 0 {name=MNS_n_1 W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {lab_pin.sym} 20 -20 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {falling-edge limiter: 3 NMOS 0.42/20 in series,
gate at VDDA, about the PMOS limiter's current
(electrons are about three times as mobile)} 130 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 80 0 0 {name=MNS_n_2 W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {lab_pin.sym} 20 80 0 1 {name=l9 sig_type=std_logic lab=VSS}
T {falling-edge limiter unit 2 of G0N} 130 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 180 0 0 {name=MNS_n_3 W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {lab_pin.sym} 20 180 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {falling-edge limiter unit 3 of G0N} 130 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -140 0 0 {name=CS_n W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {slow-edge cap 16 x 16 um, about 0.5 pF (0.46 pF
at cap low): with the limiter, at most about
4 V/us on the gate [F11]} 420 -90 0 0 0.2 0.2 {}
N 20 -460 20 -410 {lab=VDDA}
N 20 -350 20 -330 {lab=sp_n}
N 20 -330 20 -310 {lab=sp_n}
C {lab_pin.sym} 20 -330 0 0 {name=l11 sig_type=std_logic lab=sp_n}
N 20 -250 20 -200 {lab=G0N}
N 20 -200 20 -150 {lab=G0N}
N 20 -200 400 -200 {lab=G0N}
N 400 -200 520 -200 {lab=G0N}
N 400 -200 400 -170 {lab=G0N}
C {lab_pin.sym} 520 -200 0 1 {name=l12 sig_type=std_logic lab=G0N}
N 400 -110 400 1060 {lab=VSS}
N 20 -90 20 -70 {lab=sn_n_1}
N 20 -70 20 -50 {lab=sn_n_1}
C {lab_pin.sym} 20 -70 0 0 {name=l13 sig_type=std_logic lab=sn_n_1}
N 20 10 20 30 {lab=sn_n_2}
N 20 30 20 50 {lab=sn_n_2}
C {lab_pin.sym} 20 30 0 0 {name=l14 sig_type=std_logic lab=sn_n_2}
N 20 110 20 130 {lab=sn_n_3}
N 20 130 20 150 {lab=sn_n_3}
C {lab_pin.sym} 20 130 0 0 {name=l15 sig_type=std_logic lab=sn_n_3}
N 20 210 20 1060 {lab=VSS}
N -300 -160 -60 -160 {lab=S0B}
N -60 -280 -60 -160 {lab=S0B}
N -60 -160 -60 -120 {lab=S0B}
N -60 -280 -20 -280 {lab=S0B}
N -60 -120 -20 -120 {lab=S0B}
N -60 -380 -20 -380 {lab=VSS}
C {lab_pin.sym} -60 -380 0 0 {name=l16 sig_type=std_logic lab=VSS}
N -60 -20 -20 -20 {lab=VDDA}
N -60 80 -20 80 {lab=VDDA}
N -60 180 -20 180 {lab=VDDA}
N -60 -20 -60 80 {lab=VDDA}
N -60 80 -60 180 {lab=VDDA}
C {lab_pin.sym} -60 -20 0 0 {name=l17 sig_type=std_logic lab=VDDA}
T {G0P: slowed gate line of MP0 (inverse of S0)} 500 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -380 0 0 {name=MPS_p W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {lab_pin.sym} 820 -380 0 1 {name=l18 sig_type=std_logic lab=VDDA}
T {rising-edge limiter of G0P} 930 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -280 0 0 {name=MPD_p W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 820 -280 0 1 {name=l19 sig_type=std_logic lab=VDDA}
T {inverter PMOS of the slowed line G0P:
a switch, the limiter sets the edge} 930 -295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -120 0 0 {name=MND_p W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 820 -120 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {inverter NMOS of the slowed line G0P:
a switch, the limiter sets the edge} 930 -135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -20 0 0 {name=MNS_p_1 W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {lab_pin.sym} 820 -20 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {falling-edge limiter unit 1 of G0P} 930 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 80 0 0 {name=MNS_p_2 W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {lab_pin.sym} 820 80 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {falling-edge limiter unit 2 of G0P} 930 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 180 0 0 {name=MNS_p_3 W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {lab_pin.sym} 820 180 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {falling-edge limiter unit 3 of G0P} 930 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -140 0 0 {name=CS_p W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {slow-edge cap of G0P} 1220 -90 0 0 0.2 0.2 {}
N 820 -460 820 -410 {lab=VDDA}
N 820 -350 820 -330 {lab=sp_p}
N 820 -330 820 -310 {lab=sp_p}
C {lab_pin.sym} 820 -330 0 0 {name=l24 sig_type=std_logic lab=sp_p}
N 820 -250 820 -200 {lab=G0P}
N 820 -200 820 -150 {lab=G0P}
N 820 -200 1200 -200 {lab=G0P}
N 1200 -200 1320 -200 {lab=G0P}
N 1200 -200 1200 -170 {lab=G0P}
C {lab_pin.sym} 1320 -200 0 1 {name=l25 sig_type=std_logic lab=G0P}
N 1200 -110 1200 1060 {lab=VSS}
N 820 -90 820 -70 {lab=sn_p_1}
N 820 -70 820 -50 {lab=sn_p_1}
C {lab_pin.sym} 820 -70 0 0 {name=l26 sig_type=std_logic lab=sn_p_1}
N 820 10 820 30 {lab=sn_p_2}
N 820 30 820 50 {lab=sn_p_2}
C {lab_pin.sym} 820 30 0 0 {name=l27 sig_type=std_logic lab=sn_p_2}
N 820 110 820 130 {lab=sn_p_3}
N 820 130 820 150 {lab=sn_p_3}
C {lab_pin.sym} 820 130 0 0 {name=l28 sig_type=std_logic lab=sn_p_3}
N 820 210 820 1060 {lab=VSS}
N 640 -160 740 -160 {lab=S0}
N 740 -280 740 -160 {lab=S0}
N 740 -160 740 -120 {lab=S0}
N 740 -280 780 -280 {lab=S0}
N 740 -120 780 -120 {lab=S0}
N 740 -380 780 -380 {lab=VSS}
C {lab_pin.sym} 740 -380 0 0 {name=l29 sig_type=std_logic lab=VSS}
N 740 -20 780 -20 {lab=VDDA}
N 740 80 780 80 {lab=VDDA}
N 740 180 780 180 {lab=VDDA}
N 740 -20 740 80 {lab=VDDA}
N 740 80 740 180 {lab=VDDA}
C {lab_pin.sym} 740 -20 0 0 {name=l30 sig_type=std_logic lab=VDDA}
T {VBE1 route} 1640 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 100 0 0 {name=MN1 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 1820 100 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {VBE1 switch NMOS W 4: Ron about 1 k at 0.7-0.85 V at ss_cold
(budget 2 k [F7]); small, since A is a 0.4 pF node [F10]} 1700 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 100 2 1 {name=MP1 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 2120 100 0 1 {name=l32 sig_type=std_logic lab=VDDA}
T {VBE1 switch PMOS, as wide as MN1} 1960 175 0 0 0.2 0.2 {}
N 1720 100 1780 100 {lab=S1}
N 2020 100 2080 100 {lab=S1B}
N 1820 70 1820 40 {lab=TPIN}
N 1820 40 2120 40 {lab=TPIN}
N 2120 40 2120 70 {lab=TPIN}
N 2120 40 2500 40 {lab=TPIN}
N 1820 130 1820 160 {lab=A}
N 1620 160 1820 160 {lab=A}
N 1820 160 2120 160 {lab=A}
N 2120 160 2120 130 {lab=A}
T {VBE2 route} 1640 345 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 500 0 0 {name=MN2 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 1820 500 0 1 {name=l33 sig_type=std_logic lab=VSS}
T {VBE2 switch NMOS W 4: as MN1 (VBE2 about 0.72 V)} 1700 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 500 2 1 {name=MP2 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 2120 500 0 1 {name=l34 sig_type=std_logic lab=VDDA}
T {VBE2 switch PMOS, as wide as MN2} 1960 575 0 0 0.2 0.2 {}
N 1720 500 1780 500 {lab=S2}
N 2020 500 2080 500 {lab=S2B}
N 1820 470 1820 440 {lab=TPIN}
N 1820 440 2120 440 {lab=TPIN}
N 2120 440 2120 470 {lab=TPIN}
N 2120 440 2500 440 {lab=TPIN}
N 1820 530 1820 560 {lab=E2}
N 1620 560 1820 560 {lab=E2}
N 1820 560 2120 560 {lab=E2}
N 2120 560 2120 530 {lab=E2}
N 2500 -360 2500 40 {lab=TPIN}
N 2500 40 2500 440 {lab=TPIN}
N 2500 40 2600 40 {lab=TPIN}
T {VREF_BUF route} 1640 745 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 900 0 0 {name=MN3 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 1820 900 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {VREF_BUF switch NMOS W 4: the buffer drives the pin's 10 MOhm (120 nA), so 2 k of Ron reads 0.25 mV} 1700 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 900 2 1 {name=MP3 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 2120 900 0 1 {name=l36 sig_type=std_logic lab=VDDA}
T {VREF_BUF switch PMOS, as wide as MN3} 1960 975 0 0 0.2 0.2 {}
N 1720 900 1780 900 {lab=G3N}
C {lab_pin.sym} 1720 900 0 0 {name=l40 sig_type=std_logic lab=G3N}
N 2020 900 2080 900 {lab=G3P}
C {lab_pin.sym} 2020 900 0 0 {name=l41 sig_type=std_logic lab=G3P}
N 1820 870 1820 840 {lab=TPIN}
N 1820 840 2120 840 {lab=TPIN}
N 2120 840 2120 870 {lab=TPIN}
N 2120 840 2500 840 {lab=TPIN}
N 1820 930 1820 960 {lab=VBUF}
N 1620 960 1820 960 {lab=VBUF}
N 1820 960 2120 960 {lab=VBUF}
N 2120 960 2120 930 {lab=VBUF}
N 2500 440 2500 840 {lab=TPIN}
T {Route 4's gate lines: G3P = NAND(S3, EN), G3N = its inverse [Y6]} 840 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 640 0 0 {name=MPA3 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 880 640 0 0 {name=l42 sig_type=std_logic lab=S3}
C {lab_pin.sym} 920 640 0 1 {name=l43 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 920 610 0 1 {name=l44 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 920 670 0 1 {name=l45 sig_type=std_logic lab=G3P}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1060 640 0 0 {name=MPB3 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 1040 640 0 0 {name=l46 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1080 640 0 1 {name=l47 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1080 610 0 1 {name=l48 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1080 670 0 1 {name=l49 sig_type=std_logic lab=G3P}
T {NAND PMOS W 1 L 0.5: logic, static;
drives only MP3's gate (about 10 fF)} 1120 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 760 0 0 {name=MNA3 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 880 760 0 0 {name=l50 sig_type=std_logic lab=S3}
C {lab_pin.sym} 920 760 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 730 0 1 {name=l52 sig_type=std_logic lab=G3P}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 860 0 0 {name=MNB3 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 880 860 0 0 {name=l53 sig_type=std_logic lab=EN}
C {lab_pin.sym} 920 860 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 890 0 1 {name=l55 sig_type=std_logic lab=VSS}
N 920 790 920 830 {lab=n3}
C {lab_pin.sym} 920 810 0 1 {name=l64 sig_type=std_logic lab=n3}
T {NAND NMOS W 2 L 0.5: two in series,
twice the PMOS width for like edges} 960 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 700 0 0 {name=MPI3 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 1280 700 0 0 {name=l56 sig_type=std_logic lab=G3P}
C {lab_pin.sym} 1320 700 0 1 {name=l57 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1320 670 0 1 {name=l58 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1320 730 0 1 {name=l59 sig_type=std_logic lab=G3N}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 800 0 0 {name=MNI3 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 1280 800 0 0 {name=l60 sig_type=std_logic lab=G3P}
C {lab_pin.sym} 1320 800 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 770 0 1 {name=l62 sig_type=std_logic lab=G3N}
C {lab_pin.sym} 1320 830 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {inverter W 1 L 0.5: G3N for MN3's gate;
unpowered or EN low: G3P = VDDA, G3N = 0, open} 1360 760 0 0 0.2 0.2 {}
