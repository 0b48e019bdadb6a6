# kalvo_ls: random state with VCCD absent

**Seen.** A cross-coupled 1.8 V to 3.3 V shifter (MN1/MN2 on IN/INB, MP1/MP2 cross-coupled)
with VCCD at 0 V has both pull-downs off, so the latch keeps whatever state it has [F9]. With the
weak pull-up disconnected, at tt: started in the wrong state (X low, Y high) with VDDA up, OUT
stayed at 3.3 V (the route or trim bit it drives would be closed or set); brought up by a 10 us
VDDA ramp with 5 fF more on X than on Y (a layout asymmetry), it came up with OUT = 3.15 V.

**Cause.** With both inputs low the latch is bistable; which state it powers into is set by
capacitance and leakage, and a state it is already in is held by the one PMOS that is on.

**Fix.** A weak pull-up on X: six PMOS 0.42/20 in series with their gates on VCCD. With VCCD
absent its gate is at 0 V and it only has to beat MN1's and MP1's off leakage: from the wrong
start OUT falls within 0.1 us at ss_cold. With VCCD present its gate is at VCCD, so the current
it passes against MN1 while IN is high (the shifter's only static current) is small: 17 nA at tt,
35 nA at ff_hot (66 nA with VCCD at 1.6 V and VDDA at 3.6 V, ff, 85 C), against 100 nA. OUT and
OUTB are both buffered from X (OUTB = not OUT), so Y, which floats while VCCD is absent, sets
neither. A VDDA ramp with VCCD absent gives OUT = 0, OUTB = VDDA at every corner; OUT peaks at
0.2-0.6 V while VDDA is below about 1.3 V, under any switch's threshold at that supply.
