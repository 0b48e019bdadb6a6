# Folding sinks of twice the length raise h at 100 kHz

Seen: the folding sinks MB1/MB2 as two 24/20 in series (an effective 24/40, the overdrive of the
kept 12/20 and half its offset share, 0.160 -> about 0.08 mV) with the kept pair: the own row
psna_closed_vs_budget 8.6 to 10.0 dB at the five corners, h at 100 kHz up 9 to 10 dB (-33.5 dB
against -42.8 dB at tt), and the phase margin 44.4 deg at ff_hot (limit 45), loop bench on the
schematic with the guess of the design note "Operating point lost with a larger input pair";
sigma(Vos) 0.491 mV on the schematic's 30 samples (the kept sinks: 0.510 there).

Cause: four times the gate area of the sinks sits on LEFT, the low-voltage mirror's node, whose
impedance is 1/gm of a sink (about 30 k): its pole falls from about 5 MHz to about 1.3 MHz, so
the mirror turns less of the folding nodes' common-mode ripple into nothing above a few tens of
kHz; h rises, which moves the balance of the two input-side paths (design note "A larger input
pair breaks the closed-loop row, which holds by a cancellation") and adds the doublet's phase lag.

Attempts: one (above). Loads alone as two 56/14 in series (an effective 56/28): every loop row
held (0.14 to 1.25 dB, phase margin 53.7 deg worst) but sigma(Vos) moved by less than the
samples resolve (0.516 mV on the schematic's samples; 0.507 -> 0.500 mV by the gm estimate), so it
was not kept either.

Fix: the sinks stay 12/20 at the kit's longest L; their share (0.160 mV) is second to the pair's.
