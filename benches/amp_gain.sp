* Kalvo bench amp_gain: the amplifier's open-loop DC gain, kalvo_amp alone, CC and follower in.
* INP is held at 0.75 V (about VBE1 at 27 C); OUT drives GATE as at the top level, the native
* follower drives VREF, and a divider of ideal resistors (0.75/1.2 of VREF, standing for the core)
* closes the loop to INN through 1 GH, so it is closed at DC only; the test signal enters INN
* through 1 F. a0 = -V(VREF)/V(INN) at 1 Hz; ugf is where |a| falls to 1.
* Bias as kalvo_bias gives it: ideal 2.5 uA sources into diode-connected kit devices of its sizes:
* PMOS 8/4 diode (vbp), NMOS 2/4 diode (vbn), PMOS 2/4 diode (vbpc), and for vbnc the cascode
* replica: NMOS 8/8 diode over NMOS 0.65/20 with its gate on vbnc, fed 1.25 uA.
* Figures: a0_db, ugf_hz, printed only with the working operating point (op_ok = 1): VREF within
* 100 mV of 1.2 V and OUT at least 0.4 V inside both rails.
.param vdd=3.3
Xamp inp inn out out vref vbp vbpc vbn vbnc vdda 0 kalvo_amp
Vinp inp 0 0.75
Rtop vref fb 45k
Rbot fb 0 75k
Lfb fb inn 1G
Cin inn inj 1
Vinj inj 0 dc 0 ac 1
Cl vref 0 2p
* Bias diodes (kalvo_bias: MP1 8/4, MN1 2/4, MP4 2/4, each fed 2.5 uA; MN3 8/8 over MN7 0.65/20,
* fed 1.25 uA as MP3 does).
XBP vbp vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
Ibp vbp 0 2.5u
XBN vbn vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Ibn vdda vbn 2.5u
XBPC vbpc vbpc vdda vdda sky130_fd_pr__pfet_g5v0d10v5 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Ibpc vbpc 0 2.5u
XBNC vbnc vbnc xr 0 sky130_fd_pr__nfet_g5v0d10v5 L=8 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
XBNX xr vbnc 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=20 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 nrd=0.446 nrs=0.446 sa=0 sb=0 sd=0 mult=1 m=1
Ibnc vdda vbnc 1.25u
Vdd vdda 0 {vdd}
.control
set num_threads=1
option keepopinfo
ac dec 20 1 100meg
let vr = op1.v(vref)
let vo = op1.v(out)
let vsup = op1.v(vdda)
if (abs(vr - 1.2) lt 0.1) and (vo gt 0.4) and (vo lt vsup - 0.4)
  echo "op_ok = 1"
  setplot ac1
  let adb = db(v(vref)/v(inn))
  meas ac a0_db find adb at=1
  meas ac ugf_hz when adb=0
else
  echo "op_ok = 0"
  print vr vo
end
.endc
.end
