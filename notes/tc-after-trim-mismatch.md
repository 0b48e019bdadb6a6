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

What else sets a die's slope (the curvature issue, commits b585d4c to 4a05708). The trim at 27 C
cancels every error that is PTAT; what it leaves is measured by three recorded analysis runs
outside CI on the 30 samples of the tc bench at tt (scratch copies of the bench's decks with the
kit's mismatch switched off by type), on the schematic leaves of 5b443ac:
- The amplifier's offset: 1 mV at INP (a series source on the whole IP, tt) moves the trimmed
  slope by 38 uV/K (-40.4 and +42.3 uV/K for -1 and +1 mV, less the trim residual's share), more
  than (1 + G)/300 K = 28 uV/K, because dVBE is not a pure PTAT term (Q1's ikf). With sigma(Vos)
  0.544 mV: 20.7 uV/K.
- The pnps: the kit's card draws XTI with IS, xti = 1.1 (1 + mm_is), sigma(mm_is) 1.66 % for one
  instance. XTI shifts VBE by -NF (k/q) T ln(T/Tnom) dXTI, zero near 27 C, so the trim cannot see
  it; its best line over -20..85 C has a slope of (1 + G) NF (k/q) 1.005 sigma(XTI) for Q1 (one
  unit, 13.6 uV/K at G = 7.4) and G NF (k/q) 1.005 sigma(XTI)/sqrt(8) for Q2 (4.3 uV/K): 14.3 uV/K
  together. Measured: with only the pnp and resistor mismatch on, the samples' slopes spread
  18.5 uV/K; with the card's xti held at 1.1 as well, 7.75 uV/K. The specification's 3x3 array
  fixes Q1 at one unit.
- The trim's residual at 27 C: sigma 1.6 mV over the samples, e / 255 K, about 6.5 uV/K.
Summed, about 26 uV/K; 30 samples spread 25 to 28 uV/K in those runs.
Attempt 5 (this issue): the zero-TC point centred and the bow corrected in kalvo_core (design
notes "The zero-TC point moves with the resistor corner" and "The bow of VREF(T)"): the nominal
die's slope at tt fell from 12.3 to 3.3 uV/K. With the amplifier's mismatch scaled to 0.55 of the
kit's (as a 0.3 mV amplifier would be), the 30 schematic samples read 39.4 ppm/C worst, with it as
it is 58.9 ppm/C (sample 13). The whole run of signoff/kalvo.toml on 4a05708, whose core and
amplifier are their extractions, reads 2.9 to 37.3 ppm/C over the 30 samples (worst sample 16):
met. The same seeds fall on other devices there, since the extracted netlists list their
instances in another order, so the worst sample is a draw of about 2.2 sigma either way; the
margin is that of a sigma of 20 to 26 uV/K against the 48 uV/K that 40 ppm/C leaves.
