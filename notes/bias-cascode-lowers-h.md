# A cascoded bias core lowers h and exposes the other supply paths

Seen: kalvo_bias's beta multiplier with a cascode on each device whose drain sees VDDA (MP2
under a 32/2 PMOS on vbpc in its own well, MN2 under an 8/4 NMOS on vbnc), with the four times
larger input pair, a cascoded tail and a lead capacitor in kalvo_amp (schematic): the bias
current's supply sensitivity fell about 27 dB (VDDA - vbp -74 to -77 dB at 1 kHz against -44 to
-48 dB, kalvo_bias alone at four corners) and h0 to -65 dB at ff_hot, but the own row
psna_closed_vs_budget still read 9.9 dB there and 5.6 dB with an ideally quiet vbnc, and with
the trim selector on a quiet supply as well 18.7 dB (36.5 dB with vbnc quiet too); the loop bench's operating point failed at
tt and ff_hot_2v7 even with a guess on VREF.

Cause: the bias ripple is what sets h at low and middle frequencies. With it gone, h/(1+T) falls
below -120 dB near 100 Hz, and whatever small path is left (the trim selector's gate, the tail
cascode's capacitance to VDDA, the folding nodes through vbnc's PMOS source) is as large as h or
larger and arrives with another phase, so the row, a difference of magnitudes in dB, grows. A
cascode alone on MP2, on vbpc and in the common VDDA well, did nothing at 2.7 V: MP2 was left
0.24 V of VSD at ss_cold, at the edge of saturation.

Attempts: cascode on MP2 only (-57 to -61 dB), on MP2 and MN2 in the common well (-72 dB at tt
and ff_hot, -44 dB at the 2.7 V corners), on MP2 in its own well and MN2 (-74 to -77 dB at all
four). None kept.

Fix: kalvo_bias unchanged. A quieter bias is worth having for PSNA itself, but not for this row
until the other paths into A and SNS are gone (design note "A larger input pair breaks the
closed-loop row, which holds by a cancellation").
