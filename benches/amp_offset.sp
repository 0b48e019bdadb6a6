* Kalvo bench amp_offset: the amplifier's input offset, kalvo_amp with kalvo_bias alone
* INP is held at 0.75 V (about VBE1 at 27 C); OUT drives GATE, the native follower drives VREF,
* and a divider (0.75/1.2 of VREF, ideal resistors standing for the core's) feeds INN, so the loop
* settles with VREF near 1.2 V and V(INN) - V(INP) is the offset, referred to the input. Each
* mismatch sample is one run; the row takes the sigma over the 30 fixed-seed samples [L2].
* Figures: vos_mv (V(INN) - V(INP)), printed only when VREF is within 100 mV of 1.2 V.
.param vdd=3.3
Xamp inp inn out out vref vbp vbpc vbn vbnc vdda 0 kalvo_amp
Xbias vbp vbpc vbn vbnc vdda 0 kalvo_bias
Vinp inp 0 0.75
Rtop vref inn 45k
Rbot inn 0 75k
Cl vref 0 2p
Vdd vdda 0 {vdd}
.control
set num_threads=1
op
let vr = v(vref)
if abs(vr - 1.2) lt 0.1
  let vos_mv = (v(inn) - v(inp))*1000
  print vos_mv
else
  echo "operating point not the working one: VREF $&vr V"
end
.endc
.end
