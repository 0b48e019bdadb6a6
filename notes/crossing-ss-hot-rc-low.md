# Crossing ss, 2.7 V, 85 C, res and cap low: cascodes and the vbnc source leave saturation

Seen: make crossings (benches/crossings.toml), corner ss_hot_2v7_rc_low, loop bench: h0 +0.04 dB
and the closed-loop row psna_closed_vs_budget 23.0 dB (limit 3); PSNA itself held (-71.6 dB at
DC, -37.8 dB at 100 kHz, psna bench). Every other crossing met every row it ran.

Cause: res low raises the bias current by about a fifth; slow PMOS and hot make every overdrive
large. vbpc, from a 1/4 diode (one eighth of the unit, VSG about VT + 2.8 overdrives), fell to
0.60 V, and the PMOS cascode at OUT (1.66 V) had 0.28 V of VSD: h0 went to 0 dB. vbnc, from the
0.42/8 diode, rose to 2.42 V, and MP3 (its PMOS source) kept 0.28 V of VSD, so vbnc and the
folding nodes rode VDDA (0.53 and 0.41 of it at 10 kHz), the path of notes/vbnc-diode-hot.md.

Attempt 1: the vbpc diode 2/4 (one quarter of the unit): h0 -24.3 dB there, and the five corners
kept every row (loop bench: T0 73.9 dB worst, psna_closed_vs_budget 1.48 dB worst). Kept.
Attempt 2: the vbnc diode 0.42/6: the row stayed at 16.6 dB there and rose to 2.0-2.6 dB at tt
and ss_cold, T0 at tt 83 -> 77 dB. Reverted.
Attempt 3: the vbnc diode 0.42/6 with the folding sinks 24/20 (schematic): 1.0 dB there, but
5.5-6.3 dB at tt, ss_cold and ff_hot_2v7. Reverted.
Open: a vbnc that tracks the sinks' overdrive with less headroom (a low-voltage cascode bias of
a sink replica) is the next step; the crossing stays listed in the review table.
