# kalvo_buf's first OTA: 0.86 mV of systematic offset from the pair's output resistance

**Seen.** First cut, a five-transistor OTA (PMOS pair 64/20 x4 a side, stacked NMOS mirror): VREF_BUF
- VREF = -0.86 mV at tt (buf_dc, whole IP), -0.87 mV in the leaf with an ideal VREF; the outer loop
gain was only 48 dB.

**Cause.** The 5 V PMOS at L 20 in weak inversion has an Early voltage near 18 V (gds 17 nS at
0.31 uA a unit). The mirror's diode side sits at 1.33 V and the output, the native follower's gate,
at 1.59 V, so the two halves of the pair see 0.26 V of different VSD: 17 nA of current error over
20 uA/V of gm, 0.85 mV. The same output resistance caps the gain at gm/gds, about 300.

**Attempts.** (1) Longer pair: L is at the kit's 20 um bin limit. (2) PMOS cascodes under the pair,
gates at 3/4 of VREF_BUF from a resistor divider: offset -0.03 mV, gain 78 dB (kept until the
wake failure, notes: buf-wake-vf-kick, replaced the pair).

**Fix.** In the native-pair OTA, native cascodes on both drains of the pair (gates at VCN, 0.2-0.4 V
above VREF_BUF) and PMOS cascodes at VBPC on the mirror: both halves see equal voltages. buf_dc_mv
0.0023 at tt, outer loop gain 105 dB (buf_dc, buf_loop, /tmp/h1/buf_dc_tt, /tmp/h1/buf_loop_tt).
