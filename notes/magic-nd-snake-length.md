# Core layout: a snake resistor extracts shorter than its fingers

Seen: a trial snake of res_generic_nd, W 2 um, 12 fingers of 20 um (240 um of fingers), extracted
in Magic as one device of L 221.74 um; RN must be L 239.61 um (3.4 Ru at 119 ohm a square),
and LVS holds sizes to 1 %.

Cause: Magic counts a snake's length as the sum of its fingers, plus the 0.22 um of body that the
generator adds between each end and its contact, less (W - 0.30 um) at each bend (the fingers are
0.30 um apart): L = nx l + 0.44 - (nx - 1)(W - 0.30). Twelve fingers of 20 um give 221.74 um;
fourteen of 18.66 um give 239.58 um, both as extracted.

Attempts: 12 fingers of 20 um (221.74 um, 7.5 % short: LVS would fail and RN would simulate 7.5 %
low); then the finger length from the formula above.

Fix: layout/kalvo_core.tcl takes the fewest even number of fingers no longer than ru_l + 2 um and
their length from the formula (14 of 18.66 um, L 239.58 um extracted against 239.61 um), and
stops with an error if the extracted length would be more than 0.1 % off. Whether the convention
holds in silicon: a finite-difference solve of one U bend (fingers 2 um wide, 0.30 um apart)
gives 0.035 squares more than Magic counts, so RN's 13 bends are about 0.45 squares (0.4 %, about
55 ohm) above its extraction; that much more R2a raises VREF by about I2 x 55 ohm, 0.2 mV at
I2 of 3 uA, which the trim takes out. LVS matches; core_zero_tc 1199.1 mV on the extraction (1199.1 mV on the
schematic).
