# Drawn kalvo_bias: its units carry 10 % less current than its schematic

Seen: with kalvo_bias drawn (layout/kalvo_bias.tcl) and extracted in place of its schematic,
ramp at tt reads V(RS_TOP) 0.1218 V against 0.1348 V on the schematic (-9.6 %), and the whole IP
60.85 uA against 68.77 uA; the loop's unity gain falls from 559 kHz to 481 kHz at tt and from
452 kHz to 375 kHz at ss_hot_2v7 (psna_closed_vs_budget 1.67 and 1.58 dB, PSNA at 100 kHz -53.6
and -50.5 dB: every row still met). signoff sim signoff/kalvo.toml ramp|loop|psna --corner tt
and ss_hot_2v7 on commit 4ca59ae. signoff run signoff/kalvo_bias.toml passes (LVS matches: the
units merge into the schematic's sizes).
Cause: the matching the drawing needs splits the devices into units of another finger width:
MN2 (schematic 8/4, one finger) is four 2/4 fingers, the width of MN1, and MP1/MP2 (8/4 each) are
two 4/4 fingers each in one A B B A cell. The kit's models are binned by finger width, so the
beta multiplier's K is no longer the schematic's 4 and its current moves; LVS merges parallel
fingers and cannot see it.
Attempts: none yet.
Fix (open): give the schematic the drawn units (MN2 W=8 nf=4, MP1 and MP2 W=8 nf=2), so that the
schematic simulates what is drawn, and size RS again for about 2.5 uA a branch; then run R2's
checks again (the VBNC replica and psna_closed_vs_budget were tuned at the schematic's current).
