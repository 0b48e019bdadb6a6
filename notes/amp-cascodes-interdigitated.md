# Interdigitated cascodes put OUT next to LEFT: closed-loop PSNA 3.9 dB above h/(1+T)

Seen: CI run of commit 25f76eb, after the drawn amplifier's four matched pairs were interdigitated
by finger (A B B A): the loop bench's closed-loop row psna_closed_vs_budget read 2.9-3.9 dB at the
five corners (limit 3), where the side-by-side drawing gave 0.7-1.5 dB (tt 2.92 against 0.72 dB,
signoff sim loop with either GDS, the rest the same).

Cause: in the interdigitated NMOS and PMOS cascodes the drain fingers of the two sides, LEFT (the
mirror's diode node) and OUT, sat side by side: extracted OUT-LEFT 5.8 fF and LEFT-P2 3.5 fF
against 0.2 and 0.01 fF. The input nets' capacitances did not change; the coupling between the
two high-impedance nodes moved h(s) at 100 kHz by 1.7 dB while the closed loop stayed.

Fix: the sinks and loads stay interdigitated (their sources are the shared columns), and the
cascodes are matched pairs side by side, mirrored about the axis, so only their sources meet
there: OUT-LEFT 0.21 fF; the row reads 1.14 dB at tt and 1.20 dB at ss_hot_2v7.
