# The bias-bypass fault moves the transistors' PSNA more than the model's

The specification asks for a circuit fault in kalvo_bias that fails psna_100k and moves the
model's PSNA at 100 kHz past -32 dB. Three slips of the bypass capacitors were tried on a copy
(signoff sim, extracted core and amplifier, the patched kalvo_bias schematic):

1. PMOS bypass (C1 vbp, C2 vbpc) to VSS instead of VDDA, as the architecture names it: the
   transistors' PSNA at 100 kHz moved by about 18 dB, to -39.0 dB at tt and -35.1 dB at
   ss_hot_2v7 (worst), -36.1 ss_cold, -41.6 ff_hot_2v7, -42.0 ff_hot: psna_100k still met, so
   this slip fails no row.
2. All four bypass capacitors on swapped rails (C1, C2 to VSS; C3 vbn, C4 vbnc to VDDA): psna_100k
   -29.7 dB at ss_hot_2v7 and -30.5 dB at ss_cold: fails. The loop bench's h at 100 kHz rises from
   -41.0 dB to -25.2 dB (ss_hot_2v7), and the model's PSNA at 100 kHz from -54.9 to -38.1 dB
   (ss_hot_2v7; -40.3 ss_cold): it moves 17 dB, but not past -32 dB. The model's PSNA no longer
   follows the transistors: model_match 8.5 dB (ss_hot_2v7) and 9.8 dB (ss_cold), and the loop
   bench's own comparison psna_closed_vs_budget 9.0 dB.
3. NMOS bypass only (C3, C4) to VDDA: h at 100 kHz -33.5 dB (ss_hot_2v7) and -37.7 dB (ss_cold),
   psna_closed_vs_budget 11.3 and 14.3 dB: most of the added supply gain again does not show in h.

Cause: with the bias lines riding the wrong rail, supply ripple reaches the amplifier's current
sources, and a large part of it reaches VREF by a path that the h bench, which holds the
amplifier's inputs at AC ground, does not see: the closed-loop PSNA departs from h/(1+T) by 9 to
14 dB (Giustolisi and Palumbo, Section V: a supply path through the loop's other nodes). The
model is h/(1+T) by definition (the locked row model_match), so it cannot follow such a path; it
shows the fault as a mismatch instead.

What stands: the fault bias_bypass_rails_swapped (slip 2) fails psna_100k on the transistors
and model_match on the model, two [[fault]] entries in signoff/kalvo.toml. The model's PSNA at
100 kHz under the fault, -38.1 dB at its worst corner, does not pass the own row
model_psna_100k (-32 dB): that part of the fault's requirement stays on signoff/pending.

Answered by a second fault (design review, S5): the slip this fault cannot give the model, a
supply path that T or h carry, is planted as cc_to_vdda: kalvo_amp's CC returned to VDDA instead
of VSS (schematic and layout script together, kalvo_amp being drawn). On the last landed design
at tt (signoff sim, extracted core and amplifier): the transistors' PSNA at 100 kHz -17.3 dB
(ss_hot_2v7 -15.4 dB) and the model's -17.6 dB, both past -32 dB, with model_match 0.86 dB: the
model follows this path. The pending row fault_bias_bypass_model_psna is gone; the swapped-rails
fault stays for psna_100k and model_match.
