# The zero-TC point moves with the resistor corner

Seen: trimmed at 27 C, the box TC was 40.1 ppm/C at ff_hot and ff_hot_2v7 against 13.7 at tt
and 13.3 at ss_cold (whole IP, tc bench, commit 5b443ac). The core bench, printing the zero-TC
VREF of the core with an ideal amplifier (VREF at 27 C on the tap whose best straight line over
-20..85 C is flat), read 1196.8 mV at tt, 1201.3 at ss_cold and 1191.1 at ff_hot: trimmed to
1.200 V, a die at ff keeps about (1200 - 1191) mV / 255 K = 36 uV/K of slope. The zero-TC point
is where the trim's PTAT knob leaves no slope; 255 K is the ratio of the trimmed VREF's move to
its slope's move, read from the corners' runs.

Cause: the resistor corner, through the branch current and Q1's ikf roll-off. The core bench on
each fet card (tt, ff, ss) with each resistor card (nom, low, high), outside CI in a scratch
folder, gave for the zero-TC VREF:

| fet \ res | nom | low | high |
|---|---|---|---|
| tt | 1196.8 | 1191.3 | 1201.0 |
| ff | 1196.5 | 1191.1 | 1200.7 |
| ss | 1197.1 | 1191.5 | 1201.3 |

The fet card, which carries the pnp's beta through sw_nw_rs_mult, moves it by 0.3 mV; the
resistor card moves it by -5.5 and +4.2 mV. The amplifier has no part in it (ideal here; on the
whole IP the tt slope is the core's, 12.3 against 12.1 uV/K). With the card's ikf set to 1 A the
zero-TC VREF rises to 1241 mV, with its tikf1 set to 0 to 1220 mV: VBE1 carries NF VT I1/ikf(T),
with ikf falling 0.38 %/K, a super-PTAT term whose size follows I1 = P/R1, 17 % higher with the
low resistor card. The spread cannot be taken from I1 (the test pin's load on A needs its
current, design review L4) nor from the array (one unit for Q1, the specification's 3x3).

Attempts (each on the core bench at the three resistor cards, ideal resistors or the kit's):
1. A resistor from E2 or from A to VSS (a CTAT current sunk from the core's own nodes): it moves
   the zero-TC point by 66 kOhm (E2) or -83 kOhm (A) times the current's 0 K intercept, but every
   millivolt needs megaohms (3 MOhm for 25 mV), and a ratio of like resistors moves every corner
   alike.
2. R1 in n+ diffusion (a resistor that follows the corner less): the spread fell to 5.6 mV but the
   zero-TC point rose 78 mV and the bow to 2.9 mV.
3. Q1's base through RB to VSS (the curvature correction, notes/tc-curvature-bow.md): Q1's base
   current, I1/beta, is larger at ff, where beta is lower and I1 higher, so the lift
   (1 + G) IB1 RB of A raises the ff corner's zero-TC point most. With RN in R2a (which lowers
   every corner's zero-TC point alike) the core reads 1199.1 (tt), 1201.5 (ss_cold) and
   1194.7 mV (ff_hot), a spread of 6.8 mV against 10.2.

Fix: attempt 3, the curvature correction, with R2a set so that code 0 gives 1.199 V at tt. The
trimmed TC on the whole IP (tc bench, schematic leaves, commit 7596be8): 4.5 ppm/C at tt,
8.7 at ss_cold and ss_hot_2v7, 15.2 at ff_hot and ff_hot_2v7 (own row tc_trimmed_corners,
at most 30). The trim's residual at 27 C adds up to half a step, 3.3 mV, or 13 uV/K, on top.
