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

Attempt 2 (second issue, design review L2): the amplifier redesigned for offset as well as
headroom: pair 1280 um2 a side (4 units of 80/4, drawn ABBA over BAAB), folding sinks at the
kit's longest L (12/20), loads 28/14 at 2.5 uA (low gm), and the sinks and loads
interdigitated in the drawing (the cascodes side by side: notes/amp-cascodes-interdigitated.md). sigma(Vos) 0.57 mV (amp_offset bench, 30 samples, tt; the first
landing's about 0.76). Box TC over the 30 samples: 54.8 ppm/C worst with the core of commit
b1cbdaa (signoff sim tc --samples 30), 66.0 ppm/C worst (sample 3, 1 of 30 over) in the CI run of
commit 1de5241, whose core has other unit counts and so other draws.
Attempt 3: pair 1920 um2 a side: sigma(Vos) 0.48 mV, but the closed-loop PSNA rose 4-7 dB above
h/(1+T) and the phase margin fell to 45.8 deg (notes/pair-couples-supply.md); reverted.
Open, pending: a larger pair with the tail's ripple kept out of the inputs (a quieter tail, or
A and SNS at equal source impedance), or a trim that is not purely PTAT.
With the final drawings (sinks and loads interdigitated, cascodes side by side) the CI run of
commit 7c44c2b reads 7.1 to 60.08 ppm/C over the 30 samples, 1 over (sample 23), and the
amplifier's sigma(Vos) 0.544 mV: unmet by 0.08 ppm/C, pending.
Attempt 4 (amp_offset_sigma tightened to 0.3 mV): a pair of 5120 um2 a side reached 0.294-0.296 mV
in three variants (a larger CC, a lead capacitor, equal source impedances at the gates) with PSNA
and phase margin held, but psna_closed_vs_budget read 5.1 to 20.9 dB; not kept (design note
"kalvo_amp input offset: what sets sigma(Vos) and the attempts at 0.3 mV").
