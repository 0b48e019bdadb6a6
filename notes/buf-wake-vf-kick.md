# kalvo_buf's PMOS input pair kicked VF by 200 mV at every power-down and wake

**Seen.** First cut of kalvo_buf: PMOS input pair, four units of 64/20 (later 128/10) a side with
their wells at TAIL, the tail switched off through its gate line when EN_BUF falls. In the leaf's
wake bench (kalvo_buf with kalvo_bias and kalvo_ls, ideal 1.2 V VREF, tt) VF fell from 1.200 to
0.982 V within 1 us of EN_BUF falling and jumped by +196 mV when it rose again; VREF_BUF was 16.6 mV
off 80 us after the wake (wake_us 78 against 10).

**Cause.** With the tail off, VREF_BUF held at VSS pulls the inverting half's gates to 0 V and
TAIL falls from 2.19 to 0.88 V. TAIL is also the pair's well: the 5000 um2 of gate on VF couples to
it (gate-to-well and gate-to-channel), so VF takes a share of TAIL's 1.3 V step, then creeps back
through RF with RF CF (27 us); at the wake the step comes back the other way. No VF-side switch may
help: a PMOS one passing 1.2 V is barely on at ss, -20 C, and its kT/C on the pair's gate would
add about 30 uV of noise; an nfet_g5v0d10v5 one is the fully-on switch that the kit models with
negative noise.

**Attempts.** (1) Pull-down of the OTA output kept, wells at TAIL: as seen. (2) Native NMOS pair
(body = substrate), long units 32/20, OUT still pulled down: VF -162 mV / +205 mV, because the
pull-down on OUT discharged TAILN through the inverting half while VREF_BUF was still high, and the
non-inverting natives went into strong inversion with VF on their gates. (3) No OUT pull-down (the
header MH already keeps the follower off), native units 96/6.5 (channel charge in weak inversion
grows as L squared): VF -5.9 mV / +6.7 mV, wake 38 us. (4) As 3 with 2 pF MIM on each drain of
the pair: when the tail stops, the drains hold and TAILN rises to them, which the gates see least:
VF +0.6 mV / -0.9 mV, wake 3.7 us.

**Fix.** Native input pair (nfet_05v0_nvt, four units of 96/6.5 a side), native cascodes biased
0.2-0.4 V above VREF_BUF (MPV into RC), 2 pF on each drain of the pair, no pull-down on the OTA
output; CC's switch MCS keeps the follower's gate voltage while off. buf_wake at tt: wake_us 4.5,
vf_kick_mv 1.4 (`signoff sim signoff/h1_buf.toml buf_wake --corner tt`, /tmp/h1/buf_wake_tt).
