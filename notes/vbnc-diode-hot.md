# Closed-loop PSNA 14 dB above h/(1+T) at ff, 2.7 V, 85 C: the NMOS cascode bias rode VDDA

Seen: the loop bench's closed-loop row (design review, L3) after the one-hot trim selector:
0.9 dB at tt, 14.1 dB at ff_hot_2v7 and 11.0 dB at ss_hot_2v7; the gap grew 20 dB a decade
from about 300 Hz. With the mux, the trim selector, the start-up or the core on a quiet supply
it stayed (scratch deck, one closed loop per block on a quiet supply).

Cause: vbnc came from a 0.42/12 NMOS diode fed by a PMOS copy (MP3). Hot, its VGS was 2.41 V,
which left MP3 0.29 V of VSD at 2.7 V: in triode, so vbnc followed VDDA (0.43 of it at 10 kHz)
and so did the folding nodes F1 and F2 (0.33). They couple into A and SNS through the input
pair's gate-drain capacitance, and A and SNS have different source impedances (about 8 k and
19 k), so the loop sees a differential input that the h bench, with the inputs held, cannot see.

Fix: the vbnc diode is 0.42/8 (VGS 2.12 V hot): MP3 keeps 0.58 V and the folding nodes move
0.044 of VDDA. The row reads 2.13 dB worst (ff_hot_2v7). A stiffer attempt (1/8 diode, MP3
cascoded, sinks 24/20) lowered vbnc too far and loaded the mirror node: 4-5.6 dB and phase
margin 44 deg; reverted.

With the drawn amplifier's extraction the row read 3.03 dB at ff_hot_2v7; MP3 then went from
8/4 to 16/8 (the same ratio, twice the output resistance): 1.20 dB there, 0.68 dB at tt
(signoff sim loop with kalvo_amp extracted, 2026-12-25).
