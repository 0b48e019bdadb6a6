v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kalvo_buf: RC filter and unity-gain buffer of VREF for the column ADC references} -200 -1400 0 0 0.5 0.5 {}
T {VREF is filtered by RF (res_high_po) and CF (MIM) to VF. An OTA with a native NMOS input pair, native cascodes and a cascoded PMOS
mirror holds VREF_BUF on VF through an output stage with a local loop: the native follower MN carries the fixed current VSG/RX, so
its drain X moves with the output and drives the shunt PMOS MSH, which sources the load (a super source follower on a native NMOS).
The outer loop is broken at OUT/GATE and the local loop at X/XG; the top level joins each pair. EN/ENB (from kalvo_ls): EN low
cuts the bias currents and the header MH, holds VREF_BUF at VSS and keeps CC's charge for the next wake; RF and CF are never switched.
The shared lines VBP, VBPC and VBN (kalvo_amp's and kalvo_startup's too) reach the buffer only through RC filters of 2 to 3 us (RBx, CBx),
and EN switches on the buffer's side of them, at the bias devices' sources: the charge that the switches and channels move on EN's
edges is drawn from CBx and returns to the shared lines spread over microseconds, and no resistor ever joins a shared line to a node
held at a rail (design review, R1, Y4).
The input pair is native because its body is the substrate: a PMOS pair's well follows its tail, which falls by 1.3 V when the
buffer turns off and kicked VF by 200 mV through 5000 um2 of gate (notes: buf-wake-vf-kick). Beside each device, its reason.} -200 -1340 0 0 0.25 0.25 {}
C {iopin.sym} -200 -700 0 1 {name=p3 lab=VREF}
C {iopin.sym} 4200 -400 0 0 {name=p4 lab=VREF_BUF}
C {iopin.sym} -200 -940 0 1 {name=p5 lab=EN}
C {iopin.sym} -200 -910 0 1 {name=p6 lab=ENB}
C {iopin.sym} -200 -880 0 1 {name=p7 lab=VBP}
C {iopin.sym} -200 -850 0 1 {name=p8 lab=VBPC}
C {iopin.sym} -200 -820 0 1 {name=p9 lab=VBN}
C {iopin.sym} -200 -790 0 1 {name=p10 lab=VBNC}
C {iopin.sym} -200 -1000 0 1 {name=p1 lab=VDDA}
C {iopin.sym} -200 300 0 1 {name=p2 lab=VSS}
C {iopin.sym} 2700 -650 0 0 {name=p11 lab=OUT}
C {iopin.sym} 3200 -500 0 1 {name=p12 lab=GATE}
C {iopin.sym} 3300 -650 0 1 {name=p13 lab=X}
C {iopin.sym} 3300 -560 0 1 {name=p14 lab=XG}
T {bias lines, enables and the loop
ports reach the devices by label} -160 -770 0 0 0.2 0.2 {}
N -200 -1000 120 -1000 {lab=VDDA}
N 120 -1000 2100 -1000 {lab=VDDA}
N 2100 -1000 2250 -1000 {lab=VDDA}
N 2250 -1000 2550 -1000 {lab=VDDA}
N 2550 -1000 3800 -1000 {lab=VDDA}
N -200 300 120 300 {lab=VSS}
N 120 300 400 300 {lab=VSS}
N 400 300 1150 300 {lab=VSS}
N 1150 300 1900 300 {lab=VSS}
N 1900 300 2000 300 {lab=VSS}
N 2000 300 2800 300 {lab=VSS}
N 2800 300 3800 300 {lab=VSS}
N 3800 300 4000 300 {lab=VSS}
T {filter} 360 -760 0 0 0.3 0.3 {}
N -200 -700 400 -700 {lab=VREF}
N 400 -700 400 -670 {lab=VREF}
C {sky130_fd_pr/res_high_po.sym} 400 -640 0 0 {name=RF1 W=0.35 L=332 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 380 -640 0 0 {name=l13 sig_type=std_logic lab=VSS}
N 400 -610 400 -590 {lab=RF1}
N 400 -590 400 -570 {lab=RF1}
C {lab_pin.sym} 400 -590 0 0 {name=l14 sig_type=std_logic lab=RF1}
C {sky130_fd_pr/res_high_po.sym} 400 -540 0 0 {name=RF2 W=0.35 L=332 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 380 -540 0 0 {name=l15 sig_type=std_logic lab=VSS}
N 400 -510 400 -490 {lab=RF2}
N 400 -490 400 -470 {lab=RF2}
C {lab_pin.sym} 400 -490 0 0 {name=l16 sig_type=std_logic lab=RF2}
C {sky130_fd_pr/res_high_po.sym} 400 -440 0 0 {name=RF3 W=0.35 L=332 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 380 -440 0 0 {name=l17 sig_type=std_logic lab=VSS}
N 400 -410 400 -390 {lab=RF3}
N 400 -390 400 -370 {lab=RF3}
C {lab_pin.sym} 400 -390 0 0 {name=l18 sig_type=std_logic lab=RF3}
C {sky130_fd_pr/res_high_po.sym} 400 -340 0 0 {name=RF4 W=0.35 L=332 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 380 -340 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {RF: four res_high_po W/L 0.35/332 in series, 3800
squares, about 1.33 MOhm (320 to 400 ohm/sq over the
corners); with CF, RF CF is 21.6 us at ff_hot (res and
cap low) and 34 us at ss_hot (both high) [X4].
No DC current flows in RF: VREF does not move} 440 -600 0 0 0.2 0.2 {}
N 400 -310 400 -280 {lab=VF}
N 400 -280 400 -250 {lab=VF}
C {lab_pin.sym} 400 -280 0 0 {name=l20 sig_type=std_logic lab=VF}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -220 0 0 {name=CF W=50 L=50 MF=4 model=cap_mim_m3_1 spiceprefix=X}
N 400 -190 400 300 {lab=VSS}
T {CF: four MIM 50 x 50 um, 17.8 to 22.4 pF over
the corners: kT/CF <= 16.7 uV at 85 C and cap low} 440 -240 0 0 0.2 0.2 {}
T {OTA} 1100 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 700 -150 0 0 {name=MI1a W=96 L=6.5 nf=12 model=nfet_05v0_nvt spiceprefix=X ad=13.92 as=16.24 pd=99.48 ps=116.1 nrd=0.003021 nrs=0.003021}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1000 -150 0 0 {name=MI2a W=96 L=6.5 nf=12 model=nfet_05v0_nvt spiceprefix=X ad=13.92 as=16.24 pd=99.48 ps=116.1 nrd=0.003021 nrs=0.003021}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1300 -150 0 0 {name=MI2b W=96 L=6.5 nf=12 model=nfet_05v0_nvt spiceprefix=X ad=13.92 as=16.24 pd=99.48 ps=116.1 nrd=0.003021 nrs=0.003021}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1600 -150 0 0 {name=MI1b W=96 L=6.5 nf=12 model=nfet_05v0_nvt spiceprefix=X ad=13.92 as=16.24 pd=99.48 ps=116.1 nrd=0.003021 nrs=0.003021}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 700 50 0 0 {name=MI2c W=96 L=6.5 nf=12 model=nfet_05v0_nvt spiceprefix=X ad=13.92 as=16.24 pd=99.48 ps=116.1 nrd=0.003021 nrs=0.003021}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1000 50 0 0 {name=MI1c W=96 L=6.5 nf=12 model=nfet_05v0_nvt spiceprefix=X ad=13.92 as=16.24 pd=99.48 ps=116.1 nrd=0.003021 nrs=0.003021}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1300 50 0 0 {name=MI1d W=96 L=6.5 nf=12 model=nfet_05v0_nvt spiceprefix=X ad=13.92 as=16.24 pd=99.48 ps=116.1 nrd=0.003021 nrs=0.003021}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1600 50 0 0 {name=MI2d W=96 L=6.5 nf=12 model=nfet_05v0_nvt spiceprefix=X ad=13.92 as=16.24 pd=99.48 ps=116.1 nrd=0.003021 nrs=0.003021}
C {lab_pin.sym} 680 -150 0 0 {name=l21 sig_type=std_logic lab=VF}
C {lab_pin.sym} 980 -150 0 0 {name=l22 sig_type=std_logic lab=VREF_BUF}
C {lab_pin.sym} 1280 -150 0 0 {name=l23 sig_type=std_logic lab=VREF_BUF}
C {lab_pin.sym} 1580 -150 0 0 {name=l24 sig_type=std_logic lab=VF}
C {lab_pin.sym} 680 50 0 0 {name=l25 sig_type=std_logic lab=VREF_BUF}
C {lab_pin.sym} 980 50 0 0 {name=l26 sig_type=std_logic lab=VF}
C {lab_pin.sym} 1280 50 0 0 {name=l27 sig_type=std_logic lab=VF}
C {lab_pin.sym} 1580 50 0 0 {name=l28 sig_type=std_logic lab=VREF_BUF}
C {lab_pin.sym} 720 -150 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -150 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -150 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 -150 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 50 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 50 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 50 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 50 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -180 0 1 {name=l37 sig_type=std_logic lab=DA}
C {lab_pin.sym} 1020 -180 0 1 {name=l38 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1320 -180 0 1 {name=l39 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1620 -180 0 1 {name=l40 sig_type=std_logic lab=DA}
C {lab_pin.sym} 720 20 0 1 {name=l41 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1020 20 0 1 {name=l42 sig_type=std_logic lab=DA}
C {lab_pin.sym} 1320 20 0 1 {name=l43 sig_type=std_logic lab=DA}
C {lab_pin.sym} 1620 20 0 1 {name=l44 sig_type=std_logic lab=DB}
T {A: VF unit} 740 -144 0 0 0.2 0.2 {}
T {B: VREF_BUF unit} 1040 -144 0 0 0.2 0.2 {}
T {B: VREF_BUF unit} 1340 -144 0 0 0.2 0.2 {}
T {A: VF unit} 1640 -144 0 0 0.2 0.2 {}
T {B: VREF_BUF unit} 740 56 0 0 0.2 0.2 {}
T {A: VF unit} 1040 56 0 0 0.2 0.2 {}
T {A: VF unit} 1340 56 0 0 0.2 0.2 {}
T {B: VREF_BUF unit} 1640 56 0 0 0.2 0.2 {}
N 720 -90 1020 -90 {lab=TAILN}
N 1020 -90 1320 -90 {lab=TAILN}
N 1320 -90 1620 -90 {lab=TAILN}
N 1620 -90 1700 -90 {lab=TAILN}
N 1700 -90 1700 110 {lab=TAILN}
N 720 -120 720 -90 {lab=TAILN}
N 1020 -120 1020 -90 {lab=TAILN}
N 1320 -120 1320 -90 {lab=TAILN}
N 1620 -120 1620 -90 {lab=TAILN}
N 720 80 720 110 {lab=TAILN}
N 1020 80 1020 110 {lab=TAILN}
N 1320 80 1320 110 {lab=TAILN}
N 1620 80 1620 110 {lab=TAILN}
N 720 110 1020 110 {lab=TAILN}
N 1020 110 1150 110 {lab=TAILN}
N 1150 110 1320 110 {lab=TAILN}
N 1320 110 1620 110 {lab=TAILN}
N 1620 110 1700 110 {lab=TAILN}
N 1150 110 1150 150 {lab=TAILN}
N 1150 150 1150 200 {lab=TAILN}
C {lab_pin.sym} 1150 150 0 1 {name=l45 sig_type=std_logic lab=TAILN}
T {input pair, drawn as in the layout: ABBA over BAAB, four native units W/L 96/6.5 a side (A = VF, non-inverting;
B = VREF_BUF, inverting), each its own mismatch draw: 2500 um2 a side for sigma(Vos) <= 0.3 mV. Native, so its body
is the substrate and its gate charge follows VF alone: the pair does not kick VF when the buffer turns off or wakes.
Weak inversion at 1.3 uA a side (gm about 31 uA/V); VGS about 0.3 V, so TAILN sits near 0.9 V and the tail keeps
0.8 V at 2.7 V. L 6.5, short for a matched pair, because the weak-inversion channel charge grows as L squared, and
that charge leaves the gate when the tail stops (1 mV on VF at L 6.5, 10 mV at L 20).} 700 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1130 230 0 0 {name=MTN W=2 L=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 1110 230 0 0 {name=l46 sig_type=std_logic lab=VBNF}
C {lab_pin.sym} 1150 230 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1150 260 0 1 {name=l134 sig_type=std_logic lab=TS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 250 0 0 {name=MTS W=2 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 1500 220 0 1 {name=l135 sig_type=std_logic lab=TS}
C {lab_pin.sym} 1460 250 0 0 {name=l136 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1500 250 0 1 {name=l137 sig_type=std_logic lab=VSS}
N 1500 280 1500 300 {lab=VSS}
T {MTS: cuts the tail at its source
while EN is low (2/0.5, about 1 kOhm)} 1540 240 0 0 0.2 0.2 {}
T {MTN: tail, one NMOS bias unit (2/4), 2.6 uA;
its gate stays on VBNF} 1190 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 100 0 0 {name=CDA W=24 L=24 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1900 70 0 0 {name=l48 sig_type=std_logic lab=DA}
N 1900 130 1900 300 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 100 0 0 {name=CDB W=24 L=24 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2000 70 0 1 {name=l49 sig_type=std_logic lab=DB}
N 2000 130 2000 300 {lab=VSS}
T {CDA, CDB: MIM 24 x 24 um, 1.15 pF on each drain of
the pair. When the tail stops, the pair's drains and
TAILN share charge: with no capacitor the drains fall
(VF -6 mV), with 2 pF TAILN rises (VF +2.4 mV at
ff_hot); 1.15 pF leaves VF within 1.3 mV at off and at
wake at every corner. Their pole with the cascodes
(gm/C, 4 MHz) is 15x above the outer loop's unity gain} 2060 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2080 -880 0 0 {name=MNU W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 2060 -880 0 0 {name=l50 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2100 -880 0 1 {name=l51 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2100 -850 0 0 {name=l52 sig_type=std_logic lab=NA}
N 2100 -1000 2100 -910 {lab=VDDA}
T {MNU: EN low pulls the
mirror's gate NA to VDDA} 1940 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2270 -880 0 1 {name=MPA W=24 L=20 nf=2 model=pfet_g5v0d10v5 spiceprefix=X ad=3.48 as=6.96 pd=24.58 ps=49.16 nrd=0.01208 nrs=0.01208}
C {lab_pin.sym} 2250 -880 0 0 {name=l53 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2530 -880 0 0 {name=MPB W=24 L=20 nf=2 model=pfet_g5v0d10v5 spiceprefix=X ad=3.48 as=6.96 pd=24.58 ps=49.16 nrd=0.01208 nrs=0.01208}
C {lab_pin.sym} 2550 -880 0 1 {name=l54 sig_type=std_logic lab=VDDA}
T {MPB: matches MPA} 2580 -865 0 0 0.2 0.2 {}
N 2250 -1000 2250 -910 {lab=VDDA}
N 2550 -1000 2550 -910 {lab=VDDA}
N 2290 -880 2400 -880 {lab=NA}
N 2400 -880 2510 -880 {lab=NA}
C {lab_wire.sym} 2400 -880 0 0 {name=l55 sig_type=std_logic lab=NA}
T {PMOS mirror, W/L 24/20 a
side at 1.3 uA: overdrive
about 0.3 V, gm 0.18x the
pair's; 480 um2 each, so its
mismatch adds about 0.15 mV
to sigma(Vos)} 2300 -990 0 0 0.2 0.2 {}
N 2250 -850 2250 -810 {lab=PA}
N 2250 -810 2250 -770 {lab=PA}
C {lab_pin.sym} 2250 -810 0 0 {name=l56 sig_type=std_logic lab=PA}
N 2550 -850 2550 -810 {lab=PB}
N 2550 -810 2550 -770 {lab=PB}
C {lab_pin.sym} 2550 -810 0 1 {name=l57 sig_type=std_logic lab=PB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2270 -740 0 1 {name=MPCA W=40 L=4 nf=4 model=pfet_g5v0d10v5 spiceprefix=X ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725}
C {lab_pin.sym} 2250 -740 0 0 {name=l58 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2530 -740 0 0 {name=MPCB W=40 L=4 nf=4 model=pfet_g5v0d10v5 spiceprefix=X ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725}
C {lab_pin.sym} 2550 -740 0 1 {name=l59 sig_type=std_logic lab=VDDA}
N 2290 -740 2400 -740 {lab=VBPCF}
N 2400 -740 2510 -740 {lab=VBPCF}
C {lab_wire.sym} 2400 -740 0 0 {name=l60 sig_type=std_logic lab=VBPCF}
T {MPCB: matches MPCA} 2580 -725 0 0 0.2 0.2 {}
T {PMOS cascodes at VBPCF, as
kalvo_amp's (40/4): the
mirror's VSD does not follow
OUT or VDDA, so no systematic
offset; OUT may rise to VDDA
- 0.8 V} 2300 -862 0 0 0.2 0.2 {}
N 2250 -710 2250 -650 {lab=NA}
N 2250 -650 2250 -590 {lab=NA}
C {lab_pin.sym} 2250 -650 0 0 {name=l61 sig_type=std_logic lab=NA}
N 2550 -710 2550 -650 {lab=OUT}
N 2550 -650 2550 -590 {lab=OUT}
N 2550 -650 2700 -650 {lab=OUT}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 2270 -560 0 1 {name=MNCA W=32 L=5 nf=4 model=nfet_05v0_nvt spiceprefix=X ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd=0.009062 nrs=0.009062}
C {lab_pin.sym} 2250 -560 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2250 -530 0 0 {name=l63 sig_type=std_logic lab=DA}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 2530 -560 0 0 {name=MNCB W=32 L=5 nf=4 model=nfet_05v0_nvt spiceprefix=X ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd=0.009062 nrs=0.009062}
C {lab_pin.sym} 2550 -560 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2550 -530 0 1 {name=l65 sig_type=std_logic lab=DB}
N 2290 -560 2400 -560 {lab=VCN}
N 2400 -560 2510 -560 {lab=VCN}
C {lab_wire.sym} 2400 -560 0 0 {name=l66 sig_type=std_logic lab=VCN}
T {native cascodes W/L 32/5,
gates at VCN: both drains of
the pair sit 0.15 to 0.35 V
above TAILN at every corner,
equal on both sides, so the
pair's own output resistance
makes no offset} 2300 -712 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2380 -420 0 0 {name=MPV W=4 L=4 nf=1 model=pfet_g5v0d10v5 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 2360 -420 0 0 {name=l67 sig_type=std_logic lab=VBPF}
C {lab_pin.sym} 2400 -420 0 1 {name=l68 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2400 -450 0 1 {name=l69 sig_type=std_logic lab=PVS}
N 2400 -390 2400 -375 {lab=VCN}
N 2400 -375 2400 -360 {lab=VCN}
C {lab_pin.sym} 2400 -375 0 1 {name=l70 sig_type=std_logic lab=VCN}
C {sky130_fd_pr/res_high_po.sym} 2400 -330 0 0 {name=RC W=0.35 L=240 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2380 -330 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2400 -300 0 1 {name=l72 sig_type=std_logic lab=VREF_BUF}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2180 -380 0 0 {name=MPVS W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 2160 -380 0 0 {name=l141 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2200 -380 0 1 {name=l142 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2200 -410 0 1 {name=l143 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2200 -350 0 1 {name=l144 sig_type=std_logic lab=PVS}
T {MPVS: cuts MPV at its
source while EN is low} 2040 -330 0 0 0.2 0.2 {}
T {MPV (half a PMOS unit, 1.3 uA, gate on VBPF) into RC (res_high_po 0.35/240,
about 240 kOhm) to VREF_BUF: VCN = VREF_BUF + 0.2 to 0.4 V. Its
current returns through VREF_BUF into MSK: no extra supply current} 2440 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2780 -560 0 0 {name=MCS W=20 L=0.5 nf=2 model=pfet_g5v0d10v5 spiceprefix=X ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145}
C {lab_pin.sym} 2760 -560 0 0 {name=l73 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2800 -560 0 1 {name=l74 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2800 -590 0 1 {name=l75 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 -560 0 0 {name=MCSN W=20 L=0.5 nf=2 model=nfet_g5v0d10v5 spiceprefix=X ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145}
C {lab_pin.sym} 2980 -560 0 0 {name=l130 sig_type=std_logic lab=EN}
C {lab_pin.sym} 3020 -560 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 -590 0 1 {name=l132 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 3020 -530 0 1 {name=l133 sig_type=std_logic lab=CCT}
T {MCSN: the NMOS half of CC's
switch, 20/0.5 as MCS} 3060 -545 0 0 0.2 0.2 {}
T {MCS, MCSN: transmission gate, on while EN is high
(a few kOhm, its zero with CC far above the loop's
unity gain); EN low opens it, so CC keeps the
follower's gate voltage and the wake needs no slew.
Both halves, as OUT runs from 0.4 V (VF near 0 at
start-up) to 1.7 V: the PMOS alone, its body at
VDDA, is off below OUT = 1.3 V, and CC was then
cut off during start-up, the loop left with no
dominant pole (notes: buf-start-up-tracking)} 2840 -760 0 0 0.2 0.2 {}
N 2800 -530 2800 -500 {lab=CCT}
N 2800 -500 2800 -470 {lab=CCT}
C {lab_pin.sym} 2800 -500 0 1 {name=l76 sig_type=std_logic lab=CCT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -440 0 0 {name=CC W=56 L=56 MF=4 model=cap_mim_m3_1 spiceprefix=X}
N 2800 -410 2800 300 {lab=VSS}
T {CC: four MIM 56 x 56 um, 25 pF to VSS: the outer
loop's dominant pole, unity gain 125 to 260 kHz
(59 deg or more at 1 nF with no DC load, settling
within 2 us of a load step); its size sets the
buffer's own noise, a few times kT/CC} 2840 -400 0 0 0.2 0.2 {}
T {output stage} 3400 -1060 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3780 -930 0 0 {name=MH W=40 L=1 nf=4 model=pfet_g5v0d10v5 spiceprefix=X ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725}
C {lab_pin.sym} 3760 -930 0 0 {name=l77 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 3800 -930 0 1 {name=l78 sig_type=std_logic lab=VDDA}
T {MH: header of the output stage, on while EN is high:
about 0.3 kOhm at 2.7 V, 20 mV at 65 uA; off, it cuts
the native follower's leakage (1 uA at VGS = 0, ff, 85 C)} 3840 -980 0 0 0.2 0.2 {}
N 3800 -1000 3800 -960 {lab=VDDA}
N 3800 -900 3800 -800 {lab=VDDS}
N 3650 -800 3800 -800 {lab=VDDS}
N 3500 -800 3650 -800 {lab=VDDS}
C {lab_pin.sym} 3650 -800 0 0 {name=l79 sig_type=std_logic lab=VDDS}
N 3800 -800 3800 -630 {lab=VDDS}
N 3500 -800 3500 -750 {lab=VDDS}
C {sky130_fd_pr/res_high_po.sym} 3500 -720 0 0 {name=RX W=0.35 L=160 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 3480 -720 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {RX: res_high_po 0.35/160, about
160 kOhm: the follower's fixed
current, VSG(MSH)/RX, 5.5 to 7.5
uA, and X's resistance: the
local loop's gain (about 25) and
its pole at X, for 55 deg or
more at 20 pF with no DC load} 3540 -785 0 1 0.2 0.2 {}
N 3500 -690 3500 -650 {lab=X}
N 3300 -650 3500 -650 {lab=X}
N 3500 -650 3500 -530 {lab=X}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 3480 -500 0 0 {name=MN W=40 L=2 nf=8 model=nfet_05v0_nvt spiceprefix=X ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725}
C {lab_pin.sym} 3500 -500 0 1 {name=l81 sig_type=std_logic lab=VSS}
T {MN: native follower W/L 40/2 at
a fixed 5.5 to 7.5 uA: weak
inversion, gm about 180 uA/V;
native, so its VGS (about 0.4 V
with body effect) leaves OUT
headroom at 2.7 V} 3540 -550 0 1 0.2 0.2 {}
N 3200 -500 3460 -500 {lab=GATE}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3780 -600 0 0 {name=MSH W=36 L=0.5 nf=6 model=pfet_g5v0d10v5 spiceprefix=X ad=5.22 as=6.96 pd=37.74 ps=50.32 nrd=0.008056 nrs=0.008056}
C {lab_pin.sym} 3760 -600 0 0 {name=l82 sig_type=std_logic lab=XG}
C {lab_pin.sym} 3800 -600 0 1 {name=l83 sig_type=std_logic lab=VDDA}
T {MSH: shunt PMOS W/L 36/0.5, sources the load:
about 6 uA idle, 56 uA at 50 uA of load with X
still 0.25 V above VREF_BUF at 2.7 V, ss, -20 C;
short and no wider, so that X stays a fast node} 3840 -660 0 0 0.2 0.2 {}
N 3500 -470 3500 -400 {lab=VREF_BUF}
N 3800 -570 3800 -400 {lab=VREF_BUF}
N 3500 -400 3800 -400 {lab=VREF_BUF}
N 3800 -400 4000 -400 {lab=VREF_BUF}
N 4000 -400 4200 -400 {lab=VREF_BUF}
N 3800 -400 3800 70 {lab=VREF_BUF}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3780 100 0 0 {name=MSK W=10 L=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029}
C {lab_pin.sym} 3760 100 0 0 {name=l84 sig_type=std_logic lab=VBNF}
C {lab_pin.sym} 3800 100 0 1 {name=l85 sig_type=std_logic lab=VSS}
N 3800 130 3800 170 {lab=SKS}
C {lab_pin.sym} 3800 150 0 1 {name=l138 sig_type=std_logic lab=SKS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3780 200 0 0 {name=MSKS W=20 L=0.5 nf=4 model=nfet_g5v0d10v5 spiceprefix=X ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145}
C {lab_pin.sym} 3760 200 0 0 {name=l139 sig_type=std_logic lab=EN}
C {lab_pin.sym} 3800 200 0 1 {name=l140 sig_type=std_logic lab=VSS}
N 3800 230 3800 300 {lab=VSS}
T {MSKS: cuts the sink at its source while EN
is low; 20/0.5, about 0.2 kOhm at 2.7 V: 3 mV
at 14 uA (at 4/0.5 its 15 mV cut MSK's current
by 6 % and the load step rose by 0.24 mV)} 3840 190 0 0 0.2 0.2 {}
T {MSK: sink, five NMOS bias units (2/4), 14 uA, gate on VBNF:
the follower's 6, MSH's idle 6.5 and MPV's 1.3;
with the tail, the buffer's 16.3 uA at tt} 3600 160 0 1 0.2 0.2 {}
N 4000 -400 4000 70 {lab=VREF_BUF}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3980 100 0 0 {name=MPD W=2 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 3960 100 0 0 {name=l86 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 4000 100 0 1 {name=l87 sig_type=std_logic lab=VSS}
N 4000 130 4000 300 {lab=VSS}
T {MPD: EN low holds VREF_BUF at VSS} 4040 160 0 0 0.2 0.2 {}
T {bias line filters [R1]} 700 -1060 0 0 0.3 0.3 {}
T {RBx: three res_high_po 0.35/332 in series (RF's unit), about 1 MOhm; CBx: MIM 24 x 24 um units (CDA's), 1.15 pF each.
Each filtered line carries no DC current (gates only), so it sits on its shared line in every mode. The bias devices' gates stay on
the filtered lines in both modes and EN cuts their currents at their sources (MTS, MSKS, MPVS): an EN edge moves only the channel
charge (about 30 fC a line), which comes from CBx and reaches the shared line spread over the filter's 2.3 to 3.3 us. Short
filters, so that the buffer's bias follows kalvo_bias at power-up and charging CBx leaves kalvo_bias's start-up alone.} 700 -1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 -880 0 0 {name=RBP1 W=0.35 L=332 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 800 -910 0 0 {name=l100 sig_type=std_logic lab=VBP}
T {RBP1-3: VBP to VBPF,
three 0.35/332 in series} 840 -880 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 -880 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 -850 0 0 {name=l102 sig_type=std_logic lab=RBP1}
C {sky130_fd_pr/res_high_po.sym} 800 -780 0 0 {name=RBP2 W=0.35 L=332 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 800 -810 0 0 {name=l103 sig_type=std_logic lab=RBP1}
C {lab_pin.sym} 780 -780 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 -750 0 0 {name=l105 sig_type=std_logic lab=RBP2}
C {sky130_fd_pr/res_high_po.sym} 800 -680 0 0 {name=RBP3 W=0.35 L=332 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 800 -710 0 0 {name=l106 sig_type=std_logic lab=RBP2}
C {lab_pin.sym} 780 -680 0 0 {name=l107 sig_type=std_logic lab=VSS}
N 800 -650 800 -620 {lab=VBPF}
N 800 -620 900 -620 {lab=VBPF}
N 900 -650 900 -620 {lab=VBPF}
C {lab_pin.sym} 800 -620 0 0 {name=l108 sig_type=std_logic lab=VBPF}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -680 0 0 {name=CBP W=24 L=24 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 900 -710 0 1 {name=l109 sig_type=std_logic lab=VDDA}
T {RBP, CBP (2 units, 2.3 pF
to VDDA): VBP to VBPF, 2.3 us;
MPV's gate} 940 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -880 0 0 {name=RBC1 W=0.35 L=332 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1200 -910 0 0 {name=l110 sig_type=std_logic lab=VBPC}
T {RBC1-3: VBPC to VBPCF,
three 0.35/332 in series} 1240 -880 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 -880 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 -850 0 0 {name=l112 sig_type=std_logic lab=RBC1}
C {sky130_fd_pr/res_high_po.sym} 1200 -780 0 0 {name=RBC2 W=0.35 L=332 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1200 -810 0 0 {name=l113 sig_type=std_logic lab=RBC1}
C {lab_pin.sym} 1180 -780 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 -750 0 0 {name=l115 sig_type=std_logic lab=RBC2}
C {sky130_fd_pr/res_high_po.sym} 1200 -680 0 0 {name=RBC3 W=0.35 L=332 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1200 -710 0 0 {name=l116 sig_type=std_logic lab=RBC2}
C {lab_pin.sym} 1180 -680 0 0 {name=l117 sig_type=std_logic lab=VSS}
N 1200 -650 1200 -620 {lab=VBPCF}
N 1200 -620 1300 -620 {lab=VBPCF}
N 1300 -650 1300 -620 {lab=VBPCF}
C {lab_pin.sym} 1200 -620 0 0 {name=l118 sig_type=std_logic lab=VBPCF}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -680 0 0 {name=CBC W=24 L=24 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1300 -710 0 1 {name=l119 sig_type=std_logic lab=VDDA}
T {RBC, CBC (2 units, 2.3 pF to
VDDA, with MPCA/MPCB's 1 pF of
gate): VBPC to VBPCF, 3.3 us;
never switched} 1340 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 -880 0 0 {name=RBN1 W=0.35 L=332 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1600 -910 0 0 {name=l120 sig_type=std_logic lab=VBN}
T {RBN1-3: VBN to VBNF,
three 0.35/332 in series} 1640 -880 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 -880 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1600 -850 0 0 {name=l122 sig_type=std_logic lab=RBN1}
C {sky130_fd_pr/res_high_po.sym} 1600 -780 0 0 {name=RBN2 W=0.35 L=332 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1600 -810 0 0 {name=l123 sig_type=std_logic lab=RBN1}
C {lab_pin.sym} 1580 -780 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1600 -750 0 0 {name=l125 sig_type=std_logic lab=RBN2}
C {sky130_fd_pr/res_high_po.sym} 1600 -680 0 0 {name=RBN3 W=0.35 L=332 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1600 -710 0 0 {name=l126 sig_type=std_logic lab=RBN2}
C {lab_pin.sym} 1580 -680 0 0 {name=l127 sig_type=std_logic lab=VSS}
N 1600 -650 1600 -620 {lab=VBNF}
N 1600 -620 1700 -620 {lab=VBNF}
N 1700 -620 1700 -590 {lab=VBNF}
C {lab_pin.sym} 1600 -620 0 0 {name=l128 sig_type=std_logic lab=VBNF}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -560 0 0 {name=CBN W=24 L=24 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1700 -530 0 1 {name=l129 sig_type=std_logic lab=VSS}
T {RBN, CBN (2 units, 2.3 pF to
VSS, with MTN's and MSK's 0.15 pF
of gate): VBN to VBNF, 2.5 us} 1740 -600 0 0 0.2 0.2 {}
