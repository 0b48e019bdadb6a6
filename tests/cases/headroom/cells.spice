* kalvo_bias (schematic form)
.subckt kalvo_bias VBP VBPC VBN VBNC VDDA VSS
XMN1 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=4 w=2 nf=1 m=1
XMN2 VBP VBN RS_TOP VSS sky130_fd_pr__nfet_g5v0d10v5 l=4 w=8 nf=1
+ ad=2.32 as=2.32 m=1
XMP1 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 l=4 w=8 nf=1 m=1
XMP7 VBPW VBPW VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 l=4 w=32 nf=4 m=1
XMN8 VBPW VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=16 w=4 nf=1 m=1
XMP3 VBNC VBPW VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 l=4 w=32 nf=4 m=1
XMN3 VBNC VBNC XR VSS sky130_fd_pr__nfet_g5v0d10v5 l=8 w=8 nf=1 m=1
XMN7 XR VBNC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=20 w=0.65 nf=1 m=1
XMN4 VBPC VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=4 w=2 nf=1 m=1
XMP4 VBPC VBPC VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 l=4 w=2 nf=1 m=1
XMP5 SU VSS VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 l=20 w=0.42 nf=1 m=1
XMN6 SU VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=1 w=2 nf=1 m=1
XRS_1 RS_TOP VSS VSS sky130_fd_pr__res_high_po w=1.41 l=17.0 m=1
.ends kalvo_bias

* kalvo_amp (extracted form)
.subckt kalvo_amp INP OUT VREF VBP VBPC VBN VBNC VDDA VSS
X0 left VBNC f1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.16 pd=8.29 as=2.32 ps=16.58 w=8 l=8
X1 VDDA VBP tail VDDA sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 pd=16.58 as=1.16 ps=8.29 w=8 l=4
X2 f1 INP tail tail sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=4
X3 p1 VBPC left VDDA sky130_fd_pr__pfet_g5v0d10v5 ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=4
X4 f1 left VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=20
X5 VREF VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=4
X6 p1 VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 ad=4.06 pd=28.58 as=2.03 ps=14.29 w=14 l=14
X7 tail tail tail tail sky130_fd_pr__pfet_g5v0d10v5 ad=2.9 pd=20.58 as=0 ps=0 w=10 l=4
X8 OUT VSS sky130_fd_pr__cap_mim_m3_1 l=40 w=40
.ends kalvo_amp

* kalvo_buf (schematic form; the bias lines as filtered inside it)
.subckt kalvo_buf VREF VREF_BUF EN ENB VBPC VBN VDDA VSS
XMUP VBPF EN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1 nf=1 m=1
XMSN VBN EN VBNF VSS sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 nf=1 m=1
XMTN TAILN VBNF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=4 w=2 nf=1 m=1
XMSK VREF_BUF VBNF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=4 w=10 nf=1 m=1
XMPV VCN VBPF VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 l=4 w=4 nf=1 m=1
XMPA PA NA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 l=20 w=24 nf=2 m=1
XMPCA NA VBPCF PA VDDA sky130_fd_pr__pfet_g5v0d10v5 l=4 w=40 nf=4 m=1
XMNCA NA VCN DA VSS sky130_fd_pr__nfet_05v0_nvt l=5 w=32 nf=4 m=1
XMI1 DA VREF TAILN VSS sky130_fd_pr__nfet_05v0_nvt l=6.5 w=96 nf=12 m=1
.ends kalvo_buf
