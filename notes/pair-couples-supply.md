# A larger input pair couples the tail's supply ripple into the inputs

Seen: the pair grown from 1280 to 1920 um2 a side for sigma(Vos) (design review, L2): the
amplifier's sigma(Vos) fell from 0.57 to 0.48 mV (amp_offset bench, 30 samples, tt), but the
loop bench's closed-loop row rose from 0.58 to 3.98 dB at tt and 6.76 dB at ff_hot_2v7, and the
phase margin fell to 45.8 deg at ff_hot_2v7.

Cause: the pair's n-well is its tail, which moves with VDDA by a few mV per volt (the tail
source's output resistance); the gate-to-well capacitance of a weak-inversion pair, a pF or
more, carries that ripple into A and SNS, whose source impedances differ, so it reaches the
loop as a differential input. The larger gate capacitance on SNS also lowers the INN pole.

Fix: the pair stays at 1280 um2 a side (4 units of 80/4); sigma(Vos) 0.57 mV over the 30
samples, and the own row amp_offset_sigma holds it at 0.6 mV. The tc row over the 30 samples
is what the offset must serve (tc_trimmed_samples, 54.8 ppm/C worst, tt, signoff sim,
2026-12-25).

Later (the 0.3 mV tightening of amp_offset_sigma): TAIL moves with VDDA mostly because the bias
current does (3.4 %/V), not through the tail source's output resistance, so a cascoded tail
alone moved it from -49.7 to -54.3 dB; and the row holds for the kept pair only because the pair's
path and the trim selector's supply coupling into SNS together come to about twice h/(1+T) in
anti-phase (design note "A larger input pair breaks the closed-loop row, which holds by a
cancellation").
