v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kalvo_bias: beta-multiplier bias, 2.5 uA a branch, own start-up, bypassed bias lines} -300 -1000 0 0 0.5 0.5 {}
T {Beta multiplier with a res_high_po source resistor, about 2.5 uA a branch, with its own start-up; mirrored to vbp, vbpc (PMOS gates)
and vbn, vbnc (NMOS gates). PMOS bias lines are bypassed to VDDA and NMOS lines to VSS, so that supply noise does not reach the OTA's
current sources. RS_TOP is the top of the source resistor: its voltage over RS is the branch current. From left to right: the beta
multiplier (MN1 diode at 1x, MN2 at 4x over RS; PMOS mirror MP1 diode on the MN2 side, MP2), the copies that make VBNC and VBPC, the
start-up, the bypass capacitors. Beside each device, the reason for its size.} -300 -940 0 0 0.25 0.25 {}
C {iopin.sym} 3960 -400 0 0 {name=p1 lab=VBP}
C {iopin.sym} 4210 -400 0 0 {name=p2 lab=VBPC}
C {iopin.sym} 4460 -330 0 0 {name=p3 lab=VBN}
C {iopin.sym} 4710 -330 0 0 {name=p4 lab=VBNC}
C {iopin.sym} -300 -600 0 1 {name=p5 lab=VDDA}
C {iopin.sym} -300 780 0 1 {name=p6 lab=VSS}
N -300 -600 400 -600 {lab=VDDA}
N 400 -600 700 -600 {lab=VDDA}
N 700 -600 1300 -600 {lab=VDDA}
N 1300 -600 1900 -600 {lab=VDDA}
N 1900 -600 2500 -600 {lab=VDDA}
N 2500 -600 3100 -600 {lab=VDDA}
N 3100 -600 3900 -600 {lab=VDDA}
N 3900 -600 4150 -600 {lab=VDDA}
N -300 780 300 780 {lab=VSS}
N 300 780 400 780 {lab=VSS}
N 400 780 700 780 {lab=VSS}
N 700 780 1300 780 {lab=VSS}
N 1300 780 1900 780 {lab=VSS}
N 1900 780 2500 780 {lab=VSS}
N 2500 780 3100 780 {lab=VSS}
N 3100 780 3400 780 {lab=VSS}
N 3400 780 4400 780 {lab=VSS}
N 4400 780 4650 780 {lab=VSS}
T {beta multiplier} 380 -680 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 -250 0 0 {name=MN1 W=2 L=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 700 -250 0 1 {name=l1 sig_type=std_logic lab=VSS}
T {MN1: 1x unit W/L 2/4, diode; its VGS at
2.5 uA is vbn, copied by the OTA's sinks} 820 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 -250 0 1 {name=MN2 W=8 L=4 nf=4 model=nfet_g5v0d10v5 spiceprefix=X ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.03625 nrs=0.03625}
C {lab_pin.sym} 400 -250 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {MN2: 4x MN1 (K = 4), drawn as four 2/4 fingers,
MN1's unit: the VGS difference across RS sets the current} 280 -290 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 -480 0 1 {name=MP1 W=8 L=4 nf=2 model=pfet_g5v0d10v5 spiceprefix=X ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625}
C {lab_pin.sym} 400 -480 0 0 {name=l3 sig_type=std_logic lab=VDDA}
T {MP1: 1x PMOS unit W/L 8/4 as two 4/4 fingers
(drawn A B B A with MP2), diode: vbp, copied by
the OTA's tail and loads; overdrive about 0.25 V at
2.5 uA, for the loads' headroom at 2.7 V [L1]} 280 -520 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 680 -480 0 0 {name=MP2 W=8 L=4 nf=2 model=pfet_g5v0d10v5 spiceprefix=X ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625}
C {lab_pin.sym} 700 -480 0 1 {name=l4 sig_type=std_logic lab=VDDA}
T {MP2: 1x (8/4, two 4/4 fingers), mirrors MP1 into MN1
so both branches carry 2.5 uA} 820 -500 0 0 0.2 0.2 {}
N 400 -600 400 -510 {lab=VDDA}
N 700 -600 700 -510 {lab=VDDA}
N 440 -480 550 -480 {lab=VBP}
N 550 -480 660 -480 {lab=VBP}
N 550 -480 550 -370 {lab=VBP}
N 400 -370 550 -370 {lab=VBP}
N 400 -450 400 -370 {lab=VBP}
N 400 -370 400 -280 {lab=VBP}
C {lab_pin.sym} 400 -370 0 0 {name=l5 sig_type=std_logic lab=VBP}
N 440 -250 600 -250 {lab=VBN}
N 600 -250 660 -250 {lab=VBN}
N 600 -330 600 -250 {lab=VBN}
N 600 -330 700 -330 {lab=VBN}
N 700 -450 700 -330 {lab=VBN}
N 700 -330 700 -280 {lab=VBN}
C {lab_pin.sym} 700 -330 0 1 {name=l6 sig_type=std_logic lab=VBN}
N 700 -220 700 780 {lab=VSS}
N 400 -220 400 -200 {lab=RS_TOP}
N 400 -200 400 -180 {lab=RS_TOP}
C {lab_pin.sym} 400 -200 0 0 {name=l7 sig_type=std_logic lab=RS_TOP}
C {sky130_fd_pr/res_high_po.sym} 400 -150 0 0 {name=RS_1 W=1.41 L=15.9 mult=1 model=res_high_po spiceprefix=X}
T {RS: 13 Ru in series (W/L 1.41/15.9 each);
2.5 uA x RS = the VGS gap of MN1 and
MN2 at K = 4 as drawn (the units' finger
widths set K's VGS gap: L 15.9 keeps 2.5 uA)} 280 -170 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -80 0 0 {name=RS_2 W=1.41 L=15.9 mult=1 model=res_high_po spiceprefix=X}
T {RS unit 2} 540 -88 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -10 0 0 {name=RS_3 W=1.41 L=15.9 mult=1 model=res_high_po spiceprefix=X}
T {RS unit 3} 540 -18 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 60 0 0 {name=RS_4 W=1.41 L=15.9 mult=1 model=res_high_po spiceprefix=X}
T {RS unit 4} 540 52 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 130 0 0 {name=RS_5 W=1.41 L=15.9 mult=1 model=res_high_po spiceprefix=X}
T {RS unit 5} 540 122 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 200 0 0 {name=RS_6 W=1.41 L=15.9 mult=1 model=res_high_po spiceprefix=X}
T {RS unit 6} 540 192 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 270 0 0 {name=RS_7 W=1.41 L=15.9 mult=1 model=res_high_po spiceprefix=X}
T {RS unit 7} 540 262 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 340 0 0 {name=RS_8 W=1.41 L=15.9 mult=1 model=res_high_po spiceprefix=X}
T {RS unit 8} 540 332 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 410 0 0 {name=RS_9 W=1.41 L=15.9 mult=1 model=res_high_po spiceprefix=X}
T {RS unit 9} 540 402 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 480 0 0 {name=RS_10 W=1.41 L=15.9 mult=1 model=res_high_po spiceprefix=X}
T {RS unit 10} 540 472 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 550 0 0 {name=RS_11 W=1.41 L=15.9 mult=1 model=res_high_po spiceprefix=X}
T {RS unit 11} 540 542 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 620 0 0 {name=RS_12 W=1.41 L=15.9 mult=1 model=res_high_po spiceprefix=X}
T {RS unit 12} 540 612 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 690 0 0 {name=RS_13 W=1.41 L=15.9 mult=1 model=res_high_po spiceprefix=X}
T {RS unit 13} 540 682 0 0 0.2 0.2 {}
N 400 -120 400 -110 {lab=rs_1}
C {lab_pin.sym} 400 -120 0 0 {name=l8 sig_type=std_logic lab=rs_1}
N 400 -50 400 -40 {lab=rs_2}
C {lab_pin.sym} 400 -50 0 0 {name=l9 sig_type=std_logic lab=rs_2}
N 400 20 400 30 {lab=rs_3}
C {lab_pin.sym} 400 20 0 0 {name=l10 sig_type=std_logic lab=rs_3}
N 400 90 400 100 {lab=rs_4}
C {lab_pin.sym} 400 90 0 0 {name=l11 sig_type=std_logic lab=rs_4}
N 400 160 400 170 {lab=rs_5}
C {lab_pin.sym} 400 160 0 0 {name=l12 sig_type=std_logic lab=rs_5}
N 400 230 400 240 {lab=rs_6}
C {lab_pin.sym} 400 230 0 0 {name=l13 sig_type=std_logic lab=rs_6}
N 400 300 400 310 {lab=rs_7}
C {lab_pin.sym} 400 300 0 0 {name=l14 sig_type=std_logic lab=rs_7}
N 400 370 400 380 {lab=rs_8}
C {lab_pin.sym} 400 370 0 0 {name=l15 sig_type=std_logic lab=rs_8}
N 400 440 400 450 {lab=rs_9}
C {lab_pin.sym} 400 440 0 0 {name=l16 sig_type=std_logic lab=rs_9}
N 400 510 400 520 {lab=rs_10}
C {lab_pin.sym} 400 510 0 0 {name=l17 sig_type=std_logic lab=rs_10}
N 400 580 400 590 {lab=rs_11}
C {lab_pin.sym} 400 580 0 0 {name=l18 sig_type=std_logic lab=rs_11}
N 400 650 400 660 {lab=rs_12}
C {lab_pin.sym} 400 650 0 0 {name=l19 sig_type=std_logic lab=rs_12}
N 400 720 400 780 {lab=VSS}
N 380 -150 300 -150 {lab=VSS}
N 380 -80 300 -80 {lab=VSS}
N 380 -10 300 -10 {lab=VSS}
N 380 60 300 60 {lab=VSS}
N 380 130 300 130 {lab=VSS}
N 380 200 300 200 {lab=VSS}
N 380 270 300 270 {lab=VSS}
N 380 340 300 340 {lab=VSS}
N 380 410 300 410 {lab=VSS}
N 380 480 300 480 {lab=VSS}
N 380 550 300 550 {lab=VSS}
N 380 620 300 620 {lab=VSS}
N 380 690 300 690 {lab=VSS}
N 300 -150 300 -80 {lab=VSS}
N 300 -80 300 -10 {lab=VSS}
N 300 -10 300 60 {lab=VSS}
N 300 60 300 130 {lab=VSS}
N 300 130 300 200 {lab=VSS}
N 300 200 300 270 {lab=VSS}
N 300 270 300 340 {lab=VSS}
N 300 340 300 410 {lab=VSS}
N 300 410 300 480 {lab=VSS}
N 300 480 300 550 {lab=VSS}
N 300 550 300 620 {lab=VSS}
N 300 620 300 690 {lab=VSS}
N 300 690 300 780 {lab=VSS}
T {copy for VBNC} 1240 -680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 -480 0 0 {name=MP7 W=32 L=4 nf=4 model=pfet_g5v0d10v5 spiceprefix=X ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd=0.00906 nrs=0.00906}
C {lab_pin.sym} 1300 -480 0 1 {name=l20 sig_type=std_logic lab=VDDA}
T {MP7: W/L 32/4 diode, 16 times the unit's ratio at about
half its current: a PMOS gate line VBPW with a quarter of
vbp's overdrive, so that MP3 stays saturated with vbnc up
to VDDA - 0.2 V (at ss, 2.7 V, 85 C, res low vbnc needs
2.3 V; MP3 on vbp left saturation there [R2])} 1440 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 -250 0 0 {name=MN8 W=4 L=16 nf=1 model=nfet_g5v0d10v5 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 1300 -250 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 -250 0 0 {name=l22 sig_type=std_logic lab=VBN}
T {MN8: W/L 4/16, half the unit's ratio: about
1.2 uA for MP7; long, so that its drain, which
moves with VDDA, changes the current little} 1440 -270 0 0 0.2 0.2 {}
N 1300 -600 1300 -510 {lab=VDDA}
N 1300 -450 1300 -410 {lab=VBPW}
N 1300 -410 1300 -370 {lab=VBPW}
N 1300 -370 1300 -280 {lab=VBPW}
C {lab_pin.sym} 1300 -370 0 1 {name=l23 sig_type=std_logic lab=VBPW}
N 1240 -410 1300 -410 {lab=VBPW}
N 1240 -480 1240 -410 {lab=VBPW}
N 1240 -480 1260 -480 {lab=VBPW}
N 1300 -220 1300 780 {lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1880 -480 0 0 {name=MP3 W=32 L=4 nf=4 model=pfet_g5v0d10v5 spiceprefix=X ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd=0.00906 nrs=0.00906}
C {lab_pin.sym} 1900 -480 0 1 {name=l50 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1860 -480 0 0 {name=l51 sig_type=std_logic lab=VBPW}
T {MP3: MP7's copy (32/4), about 1.2 uA
into the cascode replica below} 2040 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 -250 0 0 {name=MN3 W=8 L=8 nf=1 model=nfet_g5v0d10v5 spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625}
C {lab_pin.sym} 1900 -250 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {MN3: diode, a replica of the OTA's cascodes
MC1/MC2 (L 8, their current density): its VGS,
body effect included, is theirs, so vbnc sits
XR above the VGS that the cascodes need} 2040 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 -40 0 0 {name=MN7 W=0.8 L=20 nf=1 model=nfet_g5v0d10v5 spiceprefix=X ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0.3625 nrs=0.3625}
C {lab_pin.sym} 1900 -40 0 1 {name=l53 sig_type=std_logic lab=VSS}
T {MN7: W/L 0.8/20 (L of the folding sinks), gate
on vbnc, below saturation: XR follows the sinks'
VDSAT, so the sinks and MP3 keep saturation over
the whole range [R2]; W 0.8 (not 0.65 or 0.5) with
the drawn units keeps the closed-loop PSNA row's
balance at ff hot (notes/crossing-ss-hot-rc-low.md)} 2040 -60 0 0 0.2 0.2 {}
N 1900 -600 1900 -510 {lab=VDDA}
N 1900 -450 1900 -370 {lab=VBNC}
N 1900 -370 1900 -330 {lab=VBNC}
N 1900 -330 1900 -280 {lab=VBNC}
C {lab_pin.sym} 1900 -370 0 1 {name=l54 sig_type=std_logic lab=VBNC}
N 1840 -330 1900 -330 {lab=VBNC}
N 1840 -330 1840 -250 {lab=VBNC}
N 1840 -250 1860 -250 {lab=VBNC}
N 1900 -220 1900 -150 {lab=XR}
N 1900 -150 1900 -70 {lab=XR}
C {lab_pin.sym} 1900 -150 0 1 {name=l55 sig_type=std_logic lab=XR}
C {lab_pin.sym} 1860 -40 0 0 {name=l56 sig_type=std_logic lab=VBNC}
N 1900 -10 1900 780 {lab=VSS}
T {copy for VBPC} 2440 -680 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2480 -250 0 0 {name=MN4 W=2 L=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 2500 -250 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2460 -250 0 0 {name=l25 sig_type=std_logic lab=VBN}
T {MN4: 1x copy of the bias current
for the PMOS cascode bias} 2640 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2480 -480 0 0 {name=MP4 W=2 L=4 nf=1 model=pfet_g5v0d10v5 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 2500 -480 0 1 {name=l26 sig_type=std_logic lab=VDDA}
T {MP4: W/L 2/4 diode, 1/4 of the unit: its
overdrive is 2x the loads', so vbpc tracks
them, leaves each load about 1.7 overdrives
of VSD and OUT room up to VDDA - 2 overdrives
(1/8 put the cascodes in triode at ss, 2.7 V,
85 C, res low: crossings) [L1]} 2640 -500 0 0 0.2 0.2 {}
N 2500 -600 2500 -510 {lab=VDDA}
N 2500 -450 2500 -410 {lab=VBPC}
N 2500 -410 2500 -370 {lab=VBPC}
N 2500 -370 2500 -280 {lab=VBPC}
C {lab_pin.sym} 2500 -370 0 1 {name=l27 sig_type=std_logic lab=VBPC}
N 2440 -410 2500 -410 {lab=VBPC}
N 2440 -480 2440 -410 {lab=VBPC}
N 2440 -480 2460 -480 {lab=VBPC}
N 2500 -220 2500 780 {lab=VSS}
T {start-up} 3040 -680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3080 -480 0 0 {name=MP5 W=0.42 L=20 nf=1 model=pfet_g5v0d10v5 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {lab_pin.sym} 3100 -480 0 1 {name=l28 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3060 -480 0 0 {name=l29 sig_type=std_logic lab=VSS}
T {MP5: weak always-on pull-up of SU, two
W/L 0.42/20 in series: well under 1 uA,
the start-up's only static current} 3240 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3080 -370 0 0 {name=MP6 W=0.42 L=20 nf=1 model=pfet_g5v0d10v5 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {lab_pin.sym} 3100 -370 0 1 {name=l30 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3060 -370 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {MP6: second half of the weak pull-up} 3240 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3080 -180 0 0 {name=MN6 W=2 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 3100 -180 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3060 -180 0 0 {name=l33 sig_type=std_logic lab=VBN}
T {MN6: pulls SU low once vbn rises,
so the start-up lets go; strong
against MP5} 3140 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3380 -280 0 0 {name=MN5 W=1 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 3400 -280 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {MN5: with SU high (no bias current) pulls
the PMOS gate line down, so MP1/MP2 conduct
and the loop leaves its zero state [F8]} 3540 -300 0 0 0.2 0.2 {}
N 3100 -600 3100 -510 {lab=VDDA}
N 3100 -450 3100 -425 {lab=SUU}
N 3100 -425 3100 -400 {lab=SUU}
C {lab_pin.sym} 3100 -425 0 1 {name=l35 sig_type=std_logic lab=SUU}
N 3100 -340 3100 -280 {lab=SU}
N 3100 -280 3100 -210 {lab=SU}
N 3100 -280 3360 -280 {lab=SU}
C {lab_pin.sym} 3100 -280 0 0 {name=l36 sig_type=std_logic lab=SU}
N 3100 -150 3100 780 {lab=VSS}
N 3400 -310 3400 -340 {lab=VBP}
C {lab_pin.sym} 3400 -340 0 1 {name=l37 sig_type=std_logic lab=VBP}
N 3400 -250 3400 780 {lab=VSS}
T {bypass capacitors} 3840 -680 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 -480 2 0 {name=C1 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {C1: 20 x 20 um MIM, about
0.8 pF; vbp to VDDA: the
PMOS sources' VSG stays
put when VDDA moves} 3920 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4150 -480 2 0 {name=C2 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {C2: 20 x 20 um MIM, about
0.8 pF; vbpc to VDDA, as vbp} 4170 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 -250 0 0 {name=C3 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {C3: 20 x 20 um MIM, about
0.8 pF; vbn to VSS: the
NMOS sinks' VGS stays put} 4440 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4650 -250 0 0 {name=C4 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {C4: 20 x 20 um MIM, about
0.8 pF; vbnc to VSS, as vbn} 4690 -190 0 0 0.2 0.2 {}
N 3900 -600 3900 -510 {lab=VDDA}
N 3900 -450 3900 -400 {lab=VBP}
N 3900 -400 3960 -400 {lab=VBP}
N 4150 -600 4150 -510 {lab=VDDA}
N 4150 -450 4150 -400 {lab=VBPC}
N 4150 -400 4210 -400 {lab=VBPC}
N 4400 -330 4400 -280 {lab=VBN}
N 4400 -330 4460 -330 {lab=VBN}
N 4400 -220 4400 780 {lab=VSS}
N 4650 -330 4650 -280 {lab=VBNC}
N 4650 -330 4710 -330 {lab=VBNC}
N 4650 -220 4650 780 {lab=VSS}
