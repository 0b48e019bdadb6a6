# Box TC after trim above 60 ppm/C on 2 of 30 mismatch samples

Seen: the tc bench on 30 fixed-seed samples at tt (own row tc_trimmed_samples, from the second
review's case 1): 9.8 to 80.1 ppm/C, 2 samples above 60 ppm/C, first cut; after the amplifier's
resizing for gain at ff_hot, 9.6 to 70.5 ppm/C, 4 above (CI run of commit 03497ec); the nominal
die 14.3 ppm/C.

Cause: the offset Vos of a die reaches VREF as (1 + G) Vos, about constant in temperature; the
trim cancels it at 27 C with a PTAT step, which leaves (1 + G) Vos (T - 300 K)/300 K of slope.
With sigma(VREF) 9-10 mV untrimmed (about 0.9 mV of input offset) a 2.5-sigma die gets past 60 ppm/C.

Attempt 1 (this issue): none beyond the sizing for sigma(VREF) <= 10 mV. Halving sigma(Vos) by area
alone needs about 2500 um2 a side in the pair, whose gate capacitance on SNS would bring the INN
pole near the unity gain. Open for the amplifier's layout issue: a smaller offset by other means,
or a trim that is not purely PTAT.
