# PSNA at 100 kHz set by the trim selector's gates, not by h/(1+T)

Seen: make psna at tt: closed-loop PSNA -39.6 dB at 100 kHz where h/(1+T) gives -54.7 dB; the
gap grows 20 dB a decade from about 300 Hz. With the trim selector alone on a quiet supply the
psna bench reads -58.3 dB; the level shifters on a quiet supply change nothing.

Cause: 15 of the 30 pass switches are on, their gates at VDDA; each couples VDDA into the tap
string (about 28 k at every tap) through its channel capacitance, a few fF each. The loop takes
that as an input signal and multiplies it by (1 + G). This is the core having a supply path of
its own (Giustolisi and Palumbo, Section V), which the h(s) bench, with A and SNS held, cannot see.

Fix so far: the gates are driven by buffers on VG, VDDA through 100 k and 2 pF: PSNA at 10 MHz
-31.8 -> -39.2 dB, 100 kHz unchanged (the corner is 800 kHz, not the 800 Hz first intended:
RC = 0.2 us). psna_100k still meets -32 dB at every corner (-39.1 dB worst, ss_cold) but misses
the architecture's -40 dB budget. Open for the next issue: a one-hot selector (one on switch)
or a gate supply filtered below 1 kHz.

Fix (second issue, design review L3): a one-hot selector, one NMOS switch a tap and a NAND2/NOR2
decoder on VG, so one switch is on and the other 15 gates sit at VSS. The loop bench now closes
the loop in its own deck and prints the largest gap between closed-loop PSNA and h/(1+T), 1 Hz
to 1 MHz: 0.58 dB at tt, 2.13 dB worst (ff_hot_2v7), signoff sim loop, 2026-12-25.
