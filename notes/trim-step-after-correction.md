# Trim step over 6.8 mV at ff_hot once the curvature correction was in

Seen: with RB and RN in kalvo_core (commit b585d4c), the trim bench read a largest step of
6.92 mV at ff_hot (own row trim_step, at most 6.8 mV; 6.57 mV before), and the reach at code -8
-41.9 mV at ss_cold (at most -40).

Cause: the correction spreads the PTAT term P over the corners. RN's n+ diffusion follows the
resistor corner less than the poly (120 ohm/sq +-10 % against 325 +-15 %), so G is 0.5 % higher
with the low resistor card and lower with the high one; Q1's base current through RB, larger at
ff, adds to the voltage across Rbelow that each step scales. Code 0 reads 1209.3 mV at ff_hot and
1192.0 mV at ss_cold (1199.0 at tt), and the steps, all proportional to P, differ 6 % between
them (2 % before). The steps grow towards code +7 (G is a hyperbola in the tap), so the largest
is at ff, and the reach down is smallest at ss.

Attempts: the shunt strings 1, 3, 5 Ru: 6.77 mV at ff_hot, 0.03 mV from the limit, reach
-41.19 mV at ss_cold. 1, 3, 4 Ru: -5 % of segment, the reach at ss_cold would pass -40 mV.

Fix: 1, 3 and 4.5 Ru (4 Ru then two in parallel, as R1's half unit), 3.4 % less segment:
largest step 6.68 mV at ff_hot, reach -40.72 mV at ss_cold and +41.35 mV, VBE pin error 1.72 mV
(trim bench, schematic leaves, commit 7596be8). Both rows keep about 2 % of margin; the DC
figures do not move with the extraction, which adds capacitance only.
