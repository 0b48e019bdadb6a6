# kalvo_mux: channel charge on VREF when the VREF route opens

**Seen.** With the VREF switch (NMOS and PMOS W 8, L 0.5) gated straight from the level
shifter (1 ns edges), opening it at ff_hot dips a 2 pF VREF node held by 3.3 k (1/gm of the
follower) by 4.45 mV (2.17 mV at ss_cold, 3.65 mV at tt), against the 0.3 mV exit budget [F11].

**Cause.** The switch's channel and overlap charge (about 16 fC at ff_hot, 1.2 V) leaves in about
a nanosecond, far faster than the 3.3 k source can replace it on 2 pF.

**Fix.** Each of the two gate lines of the VREF switch is a starved inverter into a 0.5 pF
cap_mim_m3_1: a PMOS 0.42/20 (gate at VSS) limits the rising edge and three NMOS 0.42/20 in
series (gate at VDDA) the falling one, 1-2 uA over the corners. The gate edges are 0.96-1.0 us
(10-90 %) at ff_hot, 1.15 us at tt and 1.65-1.73 us at ss_cold, and the dip on opening is 123 uV
at ff_hot (96 uV tt, 48 uV ss_cold). The NMOS line is the inverse of S0B and the PMOS line the
inverse of S0, so the unpowered state (S = 0, SB = VDDA) still opens the route.

**Left for the loop.** Slow edges send nearly all of the charge to the low-impedance VREF side:
15.6 fC at ff_hot (9.9 fC with fast edges). The follower has to absorb it; on VREF's 2 pF alone
it would be 7.8 mV. The testmode bench's exit from the VREF route is the check. The one-TCK
break-before-make gap must outlast the switch's slowed opening (the NMOS gate falling to 10 % of
VDDA after S0 falls), which is longest at ss_hot_2v7; the benches' TCK is 333 kHz.
