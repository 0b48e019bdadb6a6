# The bow of VREF(T): corrected to 0.23 mV at tt, 0.46-0.48 mV at ff and ss

Seen: trimmed at 27 C, VREF(T) less its best straight line over -20..85 C read 1.05 mV peak to
peak at tt, 1.26 at ss_cold and 0.75 at ff_hot (whole IP, tc bench, commit 5b443ac); own row
tc_bow asks 0.3 mV at every corner (design review, X5).

Cause: the pnp card's own curvature is concave and large (about 3 mV peak to peak with its ikf
set to 1 A: NF(T) with tnf1 and tnf2, beta(T) with xtb 2.2, base currents), and Q1's ikf roll-off
cancels most of it with a convex term NF VT I1/ikf(T) whose size follows I1, so with the
resistor corner (notes/tc-zero-tc-over-process.md). A quadratic fit of the core's curve (core
bench, ideal amplifier) gives -3.3e-4 mV/K^2 at tt, -2.1e-4 with the low resistor card and
-4.1e-4 with the high one, and a cubic part that droops at the cold end (0.24 to 0.30 mV left
after the quadratic). A correction with no trim of its own is the same at every corner, so its
best is bounded: with the ideal shapes fitted to the three curves, the worst corner is left at
0.44 mV for T ln T, 0.46 for T^2, 0.39 for 1/T and 0.36 for a cold-heavy exponential; only a
correction that grows with the resistor corner (fitted: 0.23 mV) would meet 0.3 mV, and nothing
in the core, whose currents all follow one resistor type, grows that way.

Attempts (core bench and whole-IP tc bench, tt, ss_cold, ff_hot; zero-TC point centred):
1. A third pnp biased from VREF through a resistor, joined to A through another (T ln T between
   a PTAT and a super-PTAT current): with res_high_po the two currents have nearly the same
   temperature law, and the bow moved by under 0.05 mV; only with an ideal resistor free of TC
   and corner, which the kit has not, did it fall to 0.46, 0.36 and 0.52 mV (tt fet card; nom,
   low and high resistor cards), and it lowered the zero-TC point by 9 mV. A pure T ln T term
   lowers it by about 60 mV a millivolt of bow.
2. RN, the top of R2a in n+ diffusion (TC 1.42e-3/K against the poly's 0.51e-3/K): G rises
   with T, a convex T(T - T0) term. 3 to 4 Ru of it took the bow at tt to 0.43 mV, but it lowers
   the zero-TC point by 5.7 mV a Ru.
3. RB, Q1's base to VSS through a resistor: its base current I1/beta, with beta rising as
   T^2.2, lifts A by a convex term that is largest when cold, and raises the zero-TC point. With
   RN beside it (whole IP, schematic leaves): RB 1 Ru, RN 2.6 Ru: 0.44, 0.68 and 0.28 mV
   (tt, ss_cold, ff_hot); RB 2 Ru, RN 4.2 Ru: 0.30, 0.24 and 0.67 mV; RB 1.5 Ru, RN 3.4 Ru:
   0.23, 0.48 and 0.45 mV.

Fix: RB 1.5 Ru and RN 3.4 Ru, the smallest worst corner found and the zero-TC point centred;
no current of its own, no supply path (psna_closed_vs_budget 1.74 dB at ss_cold with it in),
no trim. The bow on the whole IP (commit 7596be8, schematic leaves): 0.226 mV at tt, 0.475 mV at
ss_cold and ss_hot_2v7, 0.457 mV at ff_hot and ff_hot_2v7. tc_bow stays unmet at four corners,
on signoff/pending, out of reach for a fixed correction by the analysis above.
