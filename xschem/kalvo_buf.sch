v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kalvo_buf: RC filter and unity-gain buffer of VREF for the column ADC references} -200 -1400 0 0 0.5 0.5 {}
T {VREF is filtered by RF (res_high_po) and CF (MIM) to VF; a PMOS-input OTA holds VREF_BUF on VF through an output stage with a
local loop: the native follower MN carries a fixed current (MIP plus RX), so its drain X moves with the output and drives the shunt
PMOS MSH, which sources the load (a super source follower on a native NMOS). The outer loop is broken at OUT/GATE and the local
loop at X/XG: the top level joins each pair. EN/ENB (from kalvo_ls): EN low cuts the bias lines, the header MH and the OTA output,
holds VREF_BUF at VSS and keeps CC's charge for the next wake; RF and CF are never switched. Beside each device, the reason
for its size.} -200 -1340 0 0 0.25 0.25 {}
C {iopin.sym} -200 -1000 0 1 {name=p1 lab=VDDA}
C {iopin.sym} -200 200 0 1 {name=p2 lab=VSS}
C {iopin.sym} -200 -700 0 1 {name=p3 lab=VREF}
C {iopin.sym} 3800 -400 0 0 {name=p4 lab=VREF_BUF}
C {iopin.sym} -200 -920 0 1 {name=p5 lab=EN}
C {iopin.sym} -200 -880 0 1 {name=p6 lab=ENB}
C {iopin.sym} -200 -840 0 1 {name=p7 lab=VBP}
C {iopin.sym} -200 -800 0 1 {name=p8 lab=VBN}
C {iopin.sym} 2400 -200 0 0 {name=p9 lab=OUT}
C {iopin.sym} 2900 -500 0 1 {name=p10 lab=GATE}
C {iopin.sym} 3000 -650 0 1 {name=p11 lab=X}
C {iopin.sym} 3000 -560 0 1 {name=p12 lab=XG}
T {bias lines, enables and the loop
ports reach the devices by label} -160 -780 0 0 0.2 0.2 {}
N -200 -1000 120 -1000 {lab=VDDA}
N 120 -1000 1150 -1000 {lab=VDDA}
N 1150 -1000 3100 -1000 {lab=VDDA}
N 3100 -1000 3500 -1000 {lab=VDDA}
N -200 200 120 200 {lab=VSS}
N 120 200 400 200 {lab=VSS}
N 400 200 1900 200 {lab=VSS}
N 1900 200 2200 200 {lab=VSS}
N 2200 200 2500 200 {lab=VSS}
N 2500 200 2600 200 {lab=VSS}
N 2600 200 3500 200 {lab=VSS}
N 3500 200 3700 200 {lab=VSS}
T {enable} 60 -1060 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -880 0 0 {name=MUP W=1 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 80 -880 0 0 {name=l1 sig_type=std_logic lab=EN}
C {lab_pin.sym} 120 -880 0 1 {name=l2 sig_type=std_logic lab=VDDA}
T {MUP: EN low pulls the local PMOS
gate line VBPL to VDDA (off); small,
it carries no current} 160 -940 0 0 0.2 0.2 {}
N 120 -1000 120 -910 {lab=VDDA}
N 120 -850 120 -825 {lab=VBPL}
N 120 -825 120 -800 {lab=VBPL}
C {lab_pin.sym} 120 -825 0 1 {name=l3 sig_type=std_logic lab=VBPL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -770 0 0 {name=MSP W=2 L=0.5 nf=1 model=pfet_g5v0d10v5 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 80 -770 0 0 {name=l4 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 120 -770 0 1 {name=l5 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 120 -740 0 1 {name=l6 sig_type=std_logic lab=VBP}
T {MSP: passes kalvo_bias's VBP to VBPL
while EN is high; no DC current, so
its size only sets the wake time} 160 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 0 0 0 {name=MSN W=2 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 80 0 0 0 {name=l7 sig_type=std_logic lab=EN}
C {lab_pin.sym} 120 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -30 0 1 {name=l9 sig_type=std_logic lab=VBN}
T {MSN: passes VBN to VBNL while EN
is high (a bias line, not in the
path from VF to VREF_BUF)} 160 -40 0 0 0.2 0.2 {}
N 120 30 120 55 {lab=VBNL}
N 120 55 120 80 {lab=VBNL}
C {lab_pin.sym} 120 55 0 1 {name=l10 sig_type=std_logic lab=VBNL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 110 0 0 {name=MDN W=1 L=0.5 nf=1 model=nfet_g5v0d10v5 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 80 110 0 0 {name=l11 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 120 110 0 1 {name=l12 sig_type=std_logic lab=VSS}
N 120 140 120 200 {lab=VSS}
T {MDN: EN low pulls VBNL to VSS} 160 100 0 0 0.2 0.2 {}
T {filter} 360 -760 0 0 0.3 0.3 {}
N -200 -700 400 -700 {lab=VREF}
N 400 -700 400 -670 {lab=VREF}
C {sky130_fd_pr/res_high_po.sym} 400 -640 0 0 {name=RF1 W=0.35 L=332 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 380 -640 0 0 {name=l13 sig_type=std_logic lab=VSS}
N 400 -610 400 -590 {lab=RF1}
N 400 -590 400 -570 {lab=RF1}
C {lab_pin.sym} 400 -590 0 0 {name=l74 sig_type=std_logic lab=RF1}
C {sky130_fd_pr/res_high_po.sym} 400 -540 0 0 {name=RF2 W=0.35 L=332 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 380 -540 0 0 {name=l14 sig_type=std_logic lab=VSS}
N 400 -510 400 -490 {lab=RF2}
N 400 -490 400 -470 {lab=RF2}
C {lab_pin.sym} 400 -490 0 0 {name=l75 sig_type=std_logic lab=RF2}
C {sky130_fd_pr/res_high_po.sym} 400 -440 0 0 {name=RF3 W=0.35 L=332 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 380 -440 0 0 {name=l15 sig_type=std_logic lab=VSS}
N 400 -410 400 -390 {lab=RF3}
N 400 -390 400 -370 {lab=RF3}
C {lab_pin.sym} 400 -390 0 0 {name=l76 sig_type=std_logic lab=RF3}
C {sky130_fd_pr/res_high_po.sym} 400 -340 0 0 {name=RF4 W=0.35 L=332 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 380 -340 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {RF: four res_high_po W/L 0.35/332 in series, 3800
squares, about 1.33 MOhm (320 to 400 ohm/sq over the
corners); with CF, RF CF is 21.6 us at ff_hot (res and
cap low) and 34 us at ss_hot (both high) [X4].
No DC current flows in RF: VREF does not move} 440 -660 0 0 0.2 0.2 {}
N 400 -310 400 -280 {lab=VF}
N 400 -280 400 -250 {lab=VF}
C {lab_pin.sym} 400 -280 0 0 {name=l17 sig_type=std_logic lab=VF}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -220 0 0 {name=CF W=50 L=50 MF=4 model=cap_mim_m3_1 spiceprefix=X}
N 400 -190 400 200 {lab=VSS}
T {CF: four MIM 50 x 50 um, 17.8 to 22.4 pF over
the corners: kT/CF <= 16.7 uV at 85 C and cap low} 440 -240 0 0 0.2 0.2 {}
T {OTA} 1100 -1060 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1130 -900 0 0 {name=MT W=8 L=4 nf=1 model=pfet_g5v0d10v5 spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625}
C {lab_pin.sym} 1110 -900 0 0 {name=l18 sig_type=std_logic lab=VBPL}
C {lab_pin.sym} 1150 -900 0 1 {name=l19 sig_type=std_logic lab=VDDA}
T {MT: tail, one bias unit (8/4), 2.6 uA: the pair
stays in weak inversion, so its VSG leaves the
tail 0.4 V (vdsat 0.17 V) at 2.7 V, ss, -20 C} 1190 -960 0 0 0.2 0.2 {}
N 1150 -1000 1150 -930 {lab=VDDA}
N 1150 -870 1150 -830 {lab=TAIL}
N 1150 -830 1150 -780 {lab=TAIL}
C {lab_pin.sym} 1150 -830 0 1 {name=l20 sig_type=std_logic lab=TAIL}
N 720 -780 1020 -780 {lab=TAIL}
N 1020 -780 1150 -780 {lab=TAIL}
N 1150 -780 1320 -780 {lab=TAIL}
N 1320 -780 1620 -780 {lab=TAIL}
N 1620 -780 1700 -780 {lab=TAIL}
N 1700 -780 1700 -540 {lab=TAIL}
N 720 -540 1020 -540 {lab=TAIL}
N 1020 -540 1320 -540 {lab=TAIL}
N 1320 -540 1620 -540 {lab=TAIL}
N 1620 -540 1700 -540 {lab=TAIL}
N 720 -780 720 -750 {lab=TAIL}
N 1020 -780 1020 -750 {lab=TAIL}
N 1320 -780 1320 -750 {lab=TAIL}
N 1620 -780 1620 -750 {lab=TAIL}
N 720 -540 720 -510 {lab=TAIL}
N 1020 -540 1020 -510 {lab=TAIL}
N 1320 -540 1320 -510 {lab=TAIL}
N 1620 -540 1620 -510 {lab=TAIL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -720 0 0 {name=M1a W=128 L=10 nf=16 model=pfet_g5v0d10v5 spiceprefix=X ad=18.56 as=20.88 pd=132.64 ps=149.22 nrd=0.002266 nrs=0.002266}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -720 0 0 {name=M2a W=128 L=10 nf=16 model=pfet_g5v0d10v5 spiceprefix=X ad=18.56 as=20.88 pd=132.64 ps=149.22 nrd=0.002266 nrs=0.002266}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -720 0 0 {name=M2b W=128 L=10 nf=16 model=pfet_g5v0d10v5 spiceprefix=X ad=18.56 as=20.88 pd=132.64 ps=149.22 nrd=0.002266 nrs=0.002266}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -720 0 0 {name=M1b W=128 L=10 nf=16 model=pfet_g5v0d10v5 spiceprefix=X ad=18.56 as=20.88 pd=132.64 ps=149.22 nrd=0.002266 nrs=0.002266}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -480 0 0 {name=M2c W=128 L=10 nf=16 model=pfet_g5v0d10v5 spiceprefix=X ad=18.56 as=20.88 pd=132.64 ps=149.22 nrd=0.002266 nrs=0.002266}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -480 0 0 {name=M1c W=128 L=10 nf=16 model=pfet_g5v0d10v5 spiceprefix=X ad=18.56 as=20.88 pd=132.64 ps=149.22 nrd=0.002266 nrs=0.002266}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -480 0 0 {name=M1d W=128 L=10 nf=16 model=pfet_g5v0d10v5 spiceprefix=X ad=18.56 as=20.88 pd=132.64 ps=149.22 nrd=0.002266 nrs=0.002266}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -480 0 0 {name=M2d W=128 L=10 nf=16 model=pfet_g5v0d10v5 spiceprefix=X ad=18.56 as=20.88 pd=132.64 ps=149.22 nrd=0.002266 nrs=0.002266}
C {lab_pin.sym} 680 -720 0 0 {name=l21 sig_type=std_logic lab=VF}
C {lab_pin.sym} 980 -720 0 0 {name=l22 sig_type=std_logic lab=VREF_BUF}
C {lab_pin.sym} 1280 -720 0 0 {name=l23 sig_type=std_logic lab=VREF_BUF}
C {lab_pin.sym} 1580 -720 0 0 {name=l24 sig_type=std_logic lab=VF}
C {lab_pin.sym} 680 -480 0 0 {name=l25 sig_type=std_logic lab=VREF_BUF}
C {lab_pin.sym} 980 -480 0 0 {name=l26 sig_type=std_logic lab=VF}
C {lab_pin.sym} 1280 -480 0 0 {name=l27 sig_type=std_logic lab=VF}
C {lab_pin.sym} 1580 -480 0 0 {name=l28 sig_type=std_logic lab=VREF_BUF}
C {lab_pin.sym} 720 -720 0 1 {name=l29 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1020 -720 0 1 {name=l30 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1320 -720 0 1 {name=l31 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1620 -720 0 1 {name=l32 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 720 -480 0 1 {name=l33 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1020 -480 0 1 {name=l34 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1320 -480 0 1 {name=l35 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1620 -480 0 1 {name=l36 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 720 -690 0 1 {name=l37 sig_type=std_logic lab=PA}
C {lab_pin.sym} 1020 -690 0 1 {name=l38 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1320 -690 0 1 {name=l39 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1620 -690 0 1 {name=l40 sig_type=std_logic lab=PA}
C {lab_pin.sym} 720 -450 0 1 {name=l41 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1020 -450 0 1 {name=l42 sig_type=std_logic lab=PA}
C {lab_pin.sym} 1320 -450 0 1 {name=l43 sig_type=std_logic lab=PA}
C {lab_pin.sym} 1620 -450 0 1 {name=l44 sig_type=std_logic lab=PB}
T {A: VF unit} 740 -684 0 0 0.2 0.2 {}
T {B: VREF_BUF unit} 1040 -684 0 0 0.2 0.2 {}
T {B: VREF_BUF unit} 1340 -684 0 0 0.2 0.2 {}
T {A: VF unit} 1640 -684 0 0 0.2 0.2 {}
T {B: VREF_BUF unit} 740 -444 0 0 0.2 0.2 {}
T {A: VF unit} 1040 -444 0 0 0.2 0.2 {}
T {A: VF unit} 1340 -444 0 0 0.2 0.2 {}
T {B: VREF_BUF unit} 1640 -444 0 0 0.2 0.2 {}
T {input pair, drawn as in the layout: ABBA over BAAB, four units W/L 128/10 a side (A = VF,
non-inverting; B = VREF_BUF, inverting), each its own mismatch draw. With the kit's 5 V PMOS at
sigma(VT) = 12 mV um / sqrt(WL), 5120 um2 a side gives sigma(dVT) 0.24 mV, inside the 0.3 mV of
sigma(Vos). L 10 rather than 20 at the same area: W/L 51 a side puts 1.3 uA deeper in weak
inversion (gm about 25 uA/V, less noise for CC) and lowers VSG, so the tail keeps 0.4 V at 2.7 V,
ss, -20 C. Each unit's well at TAIL: no body effect on VSG at 1.2 V of common mode.} 700 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1920 -300 0 1 {name=MCA W=32 L=4 nf=4 model=pfet_g5v0d10v5 spiceprefix=X ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd=0.009062 nrs=0.009062}
C {lab_pin.sym} 1900 -330 0 0 {name=l80 sig_type=std_logic lab=PA}
C {lab_pin.sym} 1900 -300 0 0 {name=l81 sig_type=std_logic lab=PA}
N 1900 -270 1900 -200 {lab=NA}
T {PMOS cascodes W/L 32/4, gates at VCP = 0.75 VREF_BUF:
the pair's drains sit at VCP + VSG, about 0.3 V below
TAIL at every corner and equal on both sides, so the
pair's low output resistance (VA near 18 V at L 20)
neither limits the gain nor makes offset; each well
at its own source} 1780 -420 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2180 -300 0 0 {name=MCB W=32 L=4 nf=4 model=pfet_g5v0d10v5 spiceprefix=X ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd=0.009062 nrs=0.009062}
C {lab_pin.sym} 2200 -330 0 1 {name=l82 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2200 -300 0 1 {name=l83 sig_type=std_logic lab=PB}
N 2200 -270 2200 -200 {lab=OUT}
N 1940 -300 2050 -300 {lab=VCP}
N 2050 -300 2160 -300 {lab=VCP}
C {lab_wire.sym} 2050 -300 0 0 {name=l84 sig_type=std_logic lab=VCP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1920 -60 0 1 {name=MLA1 W=4 L=20 nf=1 model=nfet_g5v0d10v5 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 1900 -60 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1920 100 0 1 {name=MLA2 W=4 L=20 nf=1 model=nfet_g5v0d10v5 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 1900 100 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {mirror load, diode side: two W/L 4/20
in series, L 40 in all: strong inversion
(overdrive about 0.5 V), gm about 0.12x
the pair's, so its mismatch adds little
to sigma(Vos)} 1780 -120 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2180 -60 0 0 {name=MLB1 W=4 L=20 nf=1 model=nfet_g5v0d10v5 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 2200 -60 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2180 100 0 0 {name=MLB2 W=4 L=20 nf=1 model=nfet_g5v0d10v5 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 2200 100 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {mirror load, output side,
as the diode side} 2240 -20 0 0 0.2 0.2 {}
N 1900 -90 1900 -150 {lab=NA}
N 1900 -150 1900 -200 {lab=NA}
C {lab_pin.sym} 1900 -200 0 0 {name=l49 sig_type=std_logic lab=NA}
N 1900 -30 1900 20 {lab=MLA}
N 1900 20 1900 70 {lab=MLA}
C {lab_pin.sym} 1900 20 0 0 {name=l50 sig_type=std_logic lab=MLA}
N 1900 130 1900 200 {lab=VSS}
N 2200 -30 2200 20 {lab=MLB}
N 2200 20 2200 70 {lab=MLB}
C {lab_pin.sym} 2200 20 0 1 {name=l51 sig_type=std_logic lab=MLB}
N 2200 130 2200 200 {lab=VSS}
N 1940 -60 2050 -60 {lab=NA}
N 2050 -60 2160 -60 {lab=NA}
C {lab_wire.sym} 2050 -60 0 0 {name=l52 sig_type=std_logic lab=NA}
N 1940 100 2050 100 {lab=NA}
N 2050 100 2160 100 {lab=NA}
C {lab_wire.sym} 2050 100 0 0 {name=l53 sig_type=std_logic lab=NA}
N 2200 -90 2200 -200 {lab=OUT}
N 2200 -200 2400 -200 {lab=OUT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2480 100 0 0 {name=MOD W=1 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 2460 100 0 0 {name=l54 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2500 100 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2500 70 0 1 {name=l56 sig_type=std_logic lab=OUT}
N 2500 130 2500 200 {lab=VSS}
T {MOD: EN low pulls OUT, the follower's
gate, to VSS: the follower is off} 2360 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2580 -300 0 0 {name=MCS W=20 L=0.5 nf=2 model=pfet_g5v0d10v5 spiceprefix=X ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145}
C {lab_pin.sym} 2560 -300 0 0 {name=l57 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2600 -300 0 1 {name=l58 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2600 -330 0 1 {name=l59 sig_type=std_logic lab=OUT}
T {MCS: PMOS switch, on while EN is high (a few kOhm,
its zero with CC far above the loop's unity gain);
EN low opens it before MOD closes, so CC keeps the
follower's gate voltage and the wake needs no slew} 2640 -380 0 0 0.2 0.2 {}
N 2600 -270 2600 -250 {lab=CCT}
N 2600 -250 2600 -230 {lab=CCT}
C {lab_pin.sym} 2600 -250 0 1 {name=l60 sig_type=std_logic lab=CCT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -200 0 0 {name=CC W=48 L=48 MF=4 model=cap_mim_m3_1 spiceprefix=X}
N 2600 -170 2600 200 {lab=VSS}
T {CC: four MIM 48 x 48 um, 18.4 pF to VSS: the
outer loop's dominant pole, unity gain 110 to
200 kHz (settling within 2 us of a load step);
its size also sets the buffer's own noise,
a few times kT/CC} 2640 -160 0 0 0.2 0.2 {}
T {output stage} 3050 -1060 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3480 -930 0 0 {name=MH W=40 L=1 nf=4 model=pfet_g5v0d10v5 spiceprefix=X ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725}
C {lab_pin.sym} 3460 -930 0 0 {name=l61 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 3500 -930 0 1 {name=l62 sig_type=std_logic lab=VDDA}
T {MH: header of the output stage, on while EN is high:
about 0.3 kOhm at 2.7 V, 20 mV at 68 uA; off, it cuts
the native follower's leakage (1 uA at VGS = 0, ff, 85 C)} 3540 -980 0 0 0.2 0.2 {}
N 3500 -1000 3500 -960 {lab=VDDA}
N 3500 -900 3500 -800 {lab=VDDS}
N 3350 -800 3500 -800 {lab=VDDS}
N 3200 -800 3350 -800 {lab=VDDS}
C {lab_pin.sym} 3350 -800 0 0 {name=l63 sig_type=std_logic lab=VDDS}
N 3500 -800 3500 -630 {lab=VDDS}
N 3200 -800 3200 -750 {lab=VDDS}
C {sky130_fd_pr/res_high_po.sym} 3200 -720 0 0 {name=RX W=0.35 L=150 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 3180 -720 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {RX: res_high_po 0.35/150, about 150 kOhm: sets
the local loop's gain (MSH's gm RX, about 15) and
the pole at X, for 55 deg or more at 20 pF; with
MIP, the follower's current (2.6 + VSG/RX uA)} 2760 -760 0 1 0.2 0.2 {}
N 3200 -690 3200 -650 {lab=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3080 -880 0 0 {name=MIP W=8 L=4 nf=1 model=pfet_g5v0d10v5 spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625}
C {lab_pin.sym} 3060 -880 0 0 {name=l65 sig_type=std_logic lab=VBPL}
C {lab_pin.sym} 3100 -880 0 1 {name=l66 sig_type=std_logic lab=VDDA}
T {MIP: one bias unit, 2.6 uA into X: with
RX's 6 uA, the follower's fixed 8.6 uA} 2760 -920 0 1 0.2 0.2 {}
N 3100 -1000 3100 -910 {lab=VDDA}
N 3100 -850 3100 -650 {lab=X}
N 3000 -650 3100 -650 {lab=X}
N 3100 -650 3200 -650 {lab=X}
N 3200 -650 3200 -530 {lab=X}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 3180 -500 0 0 {name=MN W=40 L=2 nf=8 model=nfet_05v0_nvt spiceprefix=X ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725}
C {lab_pin.sym} 3200 -500 0 1 {name=l67 sig_type=std_logic lab=VSS}
T {MN: native follower W/L 40/2 at a fixed 8.6 uA:
weak inversion, gm about 200 uA/V; native, so its
VGS (about 0.4 V with body effect) leaves OUT
headroom at 2.7 V} 2760 -480 0 1 0.2 0.2 {}
N 2900 -500 3160 -500 {lab=GATE}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3480 -600 0 0 {name=MSH W=36 L=0.5 nf=6 model=pfet_g5v0d10v5 spiceprefix=X ad=5.22 as=6.96 pd=37.74 ps=50.32 nrd=0.008056 nrs=0.008056}
C {lab_pin.sym} 3460 -600 0 0 {name=l68 sig_type=std_logic lab=XG}
C {lab_pin.sym} 3500 -600 0 1 {name=l69 sig_type=std_logic lab=VDDA}
T {MSH: shunt PMOS W/L 36/0.5, sources the load:
about 5 uA idle, 55 uA at 50 uA of load with X
still 0.25 V above VREF_BUF at 2.7 V, ss, -20 C;
short and no wider, so that X stays a fast node} 3540 -660 0 0 0.2 0.2 {}
N 3200 -470 3200 -400 {lab=VREF_BUF}
N 3500 -570 3500 -400 {lab=VREF_BUF}
N 3200 -400 3500 -400 {lab=VREF_BUF}
N 3500 -400 3700 -400 {lab=VREF_BUF}
N 3700 -400 3800 -400 {lab=VREF_BUF}
N 3500 -400 3500 -30 {lab=VREF_BUF}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3480 0 0 0 {name=MSK W=8 L=4 nf=1 model=nfet_g5v0d10v5 spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625}
C {lab_pin.sym} 3460 0 0 0 {name=l70 sig_type=std_logic lab=VBNL}
C {lab_pin.sym} 3500 0 0 1 {name=l71 sig_type=std_logic lab=VSS}
N 3500 30 3500 200 {lab=VSS}
T {MSK: sink, four NMOS bias units (2/4), 11 uA;
with RD's 2.6 uA, the follower's 8.6 and MSH's
idle 5: the output stage's whole current} 3300 60 0 1 0.2 0.2 {}
N 3700 -400 3700 -30 {lab=VREF_BUF}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3680 0 0 0 {name=MPD W=2 L=1 nf=1 model=nfet_g5v0d10v5 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 3660 0 0 0 {name=l72 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 3700 0 0 1 {name=l73 sig_type=std_logic lab=VSS}
N 3700 30 3700 200 {lab=VSS}
T {MPD: EN low holds VREF_BUF at VSS} 3740 60 0 0 0.2 0.2 {}
N 3800 -400 3950 -400 {lab=VREF_BUF}
N 3950 -400 3950 -330 {lab=VREF_BUF}
C {sky130_fd_pr/res_high_po.sym} 3950 -300 0 0 {name=RD1 W=0.35 L=115 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 3930 -300 0 0 {name=l85 sig_type=std_logic lab=VSS}
N 3950 -270 3950 -250 {lab=VCP}
N 3950 -250 3950 -230 {lab=VCP}
C {lab_pin.sym} 3950 -250 0 1 {name=l86 sig_type=std_logic lab=VCP}
C {sky130_fd_pr/res_high_po.sym} 3950 -200 0 0 {name=RD2 W=0.35 L=115 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 3930 -200 0 0 {name=l87 sig_type=std_logic lab=VSS}
N 3950 -170 3950 -150 {lab=RD2}
N 3950 -150 3950 -130 {lab=RD2}
C {lab_pin.sym} 3950 -150 0 1 {name=l88 sig_type=std_logic lab=RD2}
C {sky130_fd_pr/res_high_po.sym} 3950 -100 0 0 {name=RD3 W=0.35 L=115 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 3930 -100 0 0 {name=l89 sig_type=std_logic lab=VSS}
N 3950 -70 3950 -50 {lab=RD3}
N 3950 -50 3950 -30 {lab=RD3}
C {lab_pin.sym} 3950 -50 0 1 {name=l90 sig_type=std_logic lab=RD3}
C {sky130_fd_pr/res_high_po.sym} 3950 0 0 0 {name=RD4 W=0.35 L=115 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 3930 0 0 0 {name=l91 sig_type=std_logic lab=VSS}
N 3950 30 3950 200 {lab=VSS}
N 3700 200 3950 200 {lab=VSS}
T {RD1-RD4: four equal res_high_po units 0.35/115
(about 115 kOhm each): VCP = 3/4 of VREF_BUF, the
cascodes' gate. Their 2.6 uA is part of the output
stage's sink, so it costs no supply current} 4000 -360 0 0 0.2 0.2 {}
