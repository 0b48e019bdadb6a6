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
Attempts: the schematic given the drawn units (MN2 W=8 nf=4, MP1 and MP2 W=8 nf=2) read V(RS_TOP)
0.12193 V at tt, the extracted block's figure (bias_startup, `signoff sim signoff/kalvo_bias.toml
bias_startup --corner tt --schematic`); then RS's units at L 15.7 (0.12967 V), 16.2 (0.12653 V)
and 15.9 um (0.12839 V): with Ru nearly in proportion to L, 15.9 um gives the branch current of
the 17 um schematic within about 1 to 2 % (0.12839 x 17 / 15.9 = 0.1373 against 0.1348 V).
Fix: the schematic shows the drawn units, and RS's 13 units are 1.41/15.9 in the schematic and
the layout script alike. The extracted block reads 0.12826 V at tt, the schematic 0.12839 V;
signoff run signoff/kalvo_bias.toml SIGNOFF PASS (area 10639 um2). The whole IP's figures at the
corners are those of the whole run that follows this change (R2's checks included).
