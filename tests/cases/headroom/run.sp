* Fixture of the headroom script (benches/headroom.py): a loop bench's run folder in small. Two
* copies of the IP; the bench probes X1. Leaves in cells.spice: kalvo_bias as a schematic netlist,
* kalvo_amp as an extracted one (Magic's names, drain and source in either order), kalvo_buf.
.param vdd=3.3
.include /kit/models_fet.spice
.include cells.spice
.subckt kalvo_ana VDDA VSS EN ENB INP OUT VREF VREF_BUF
Xamp INP OUT VREF VBP VBPC VBN VBNC VDDA VSS kalvo_amp
Xbias VBP VBPC VBN VBNC VDDA VSS kalvo_bias
Xbuf VREF VREF_BUF EN ENB VBPC VBN VDDA VSS kalvo_buf
.ends kalvo_ana
.subckt kalvo_open VDDA VSS EN ENB INP OUT VREF VREF_BUF
Xana VDDA VSS EN ENB INP OUT VREF VREF_BUF kalvo_ana
.ends kalvo_open
X1 vdda 0 en1 enb1 inp1 out1 vref1 vbuf1 kalvo_open
X2 vdda 0 en2 enb2 inp2 out2 vref2 vbuf2 kalvo_open
Vdd vdda 0 3.3
.control
op
.endc
.end
