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

Fix (design review R2): VBNC from a low-voltage cascode bias in kalvo_bias. MP3 (now 32/4 nf 4)
hangs on its own PMOS gate line VBPW, from the diode MP7 (32/4, 16 times the unit's ratio at
about half its current, fed by MN8 4/16 on vbn), so its VDSAT is about a quarter of vbp's
(0.14 V against 0.34 V at ss, 2.7 V, 85 C, res low). Its current feeds MN3, a diode-connected
replica of the cascodes MC1/MC2 (8/8, their L and current density, body effect included), over
MN7 (0.65/20, the sinks' L, gate on vbnc, below saturation), so that vbnc is the cascodes' VGS
plus XR, and XR follows the folding sinks' VDSAT. Supply current +0.37 uA at tt (ramp: 68.77 uA).
Loop bench, psna_closed_vs_budget (limit 3 dB), before and after (signoff sim signoff/kalvo.toml
loop --corner X, and signoff sim benches/grid.toml loop --corner X for the grid points; kalvo_bias
as committed with this note, kalvo_amp extracted):

| corner | before | after | least VDS - VDSAT after (amp / bias / buf) |
|---|---|---|---|
| tt | 1.51 | 1.31 | 97 / MP3 1389 / 129 mV |
| ss_cold | 2.42 | 0.94 | 72 / - / 95 |
| ff_hot | 0.61 | 2.30 | 122 / - / 86 |
| ss_hot_2v7 | 1.15 | 2.63 | 98 / MP3 605 / 144 |
| ff_hot_2v7 | 0.71 | 2.93 | 103 / MP3 536 / 67 |
| ss_2v7_hot_rc_low | 22.06 | 6.23 | 147 / MP3 214 / -31 (kalvo_buf's MNCA) |
| ff_2v7_cold_rc_high | 6.63 | 2.54 | 62 / - / 82 |
| ff_3v6_cold_rc_high | 5.43 | 1.71 | 71 / - / 86 |
| sf_2v7_cold | 5.07 | 1.91 | 69 / - / 92 |
| sf_3v6_cold | 4.11 | 1.46 | 80 / - / 101 |
| ff_2v7_cold | 3.72 | 1.24 | 77 / - / 109 |
| ss_3v6_hot_rc_low | 2.34 | 3.88 | 163 / - / 144 |

("-": kalvo_bias's least margin is a diode's own, far above 50 mV.) Every cascode and current
source of kalvo_bias and kalvo_amp keeps 50 mV or more at these points; MP3 is saturated at each.
Still open: the row at ss, hot, res low (6.23 dB at 2.7 V, 3.88 dB at 3.6 V). It is no longer a
headroom miss. The row holds by a cancellation (design note "A larger input pair breaks the
closed-loop row, which holds by a cancellation"): closed-loop PSNA = (1 - k) h/(1+T), and it reads
within 3 dB only while k is between 1.71 and 2.41. With vbnc held quiet (1 F to VSS, scratch copies
of the loop deck) k is 0.97 to 1.08 at the cold ff and sf points, 1.25 to 1.35 at tt, ss_cold,
ff_hot and ff_hot_2v7, 1.46 at ss_hot_2v7 and 1.60 at ss_2v7_hot_rc_low; vbnc's ripple (30 to
100 mV/V at 10 kHz) adds 0.5 to 1.5 to it. Before, the cold points missed with k 1.46 to 1.65
(vbnc added too little); at ss, hot, res low the replica adds about 1.5 (vbnc moves 94 mV/V: the
bias current's 4.1 %/V on XR's 1.05 V), where at most 0.8 would hold. No vbnc generator tried
(a plain diode from MP3 on vbp or on VBPW, the replica with MN7 1/20 to 0.8/20 and MN3 4/8 to
16/8, MN8 2/8 and 4/16, MP3 32/4 to 64/8) held the row at all five corners and both ss, hot, res
low points at once; the row as written needs the paths into A and SNS that the h bench cannot see
gone, not tuned.

With the drawn units (notes/bias-layout-units-current.md: the schematic shows MN2's four 2/4
fingers and MP1/MP2's 4/4 fingers, RS's units 1.41/15.9) the balance moved at ff hot:
psna_closed_vs_budget read 3.17 dB at ff_hot and 3.09 dB at ff_hot_2v7 with MN7 0.65/20 (`signoff
sim signoff/kalvo.toml loop ramp --corner tt,ss_cold,ff_hot,ss_hot_2v7,ff_hot_2v7 -j 2` on
commit 5d4d8b8-era main, kalvo_bias extracted). MN7's width, schematic bias, the five corners
(tt / ss_cold / ff_hot / ss_hot_2v7 / ff_hot_2v7; least headroom):
- 0.5/20: 1.16 / 1.89 / 2.53 / 2.95 / 3.52 dB; 84.4 mV.
- 0.8/20: 1.63 / 2.30 / 1.69 / 1.39 / 2.06 dB; 60.7 mV (kalvo_amp's folding sink at ff_hot_2v7).
Kept 0.8/20. The grid's points are judged again by make grid after it.

The whole run of signoff/kalvo.toml on e6435e7 (every leaf that is drawn extracted: core,
amplifier, bias, buffer) read psna_closed_vs_budget 1.98 / 2.34 / 2.78 / 2.20 / 2.68 dB (tt /
ss_cold / ff_hot / ss_hot_2v7 / ff_hot_2v7), met, but the locked row model_match 3.58 dB at ff_hot
and 3.53 dB at ff_hot_2v7: the model is h/(1+T), and the fit adds about 0.8 dB to the 2.7 dB gap.
Further attempts, loop bench at the five corners with the bias drawn and extracted (psna_closed
at ff_hot / ff_hot_2v7; least headroom): MN7 0.7/20: 2.96 / 2.94 dB, 87 mV; MN7 0.9/20: 2.57 /
2.40 dB, 24 mV (kalvo_amp's folding sink out of saturation); MN3 4/8: 2.87 / 2.80 dB; MN3 2/8:
3.02 / 3.02 dB; MN3 1/8 and 0.42/8: 2.69 / 2.50 dB with ss_cold 2.57 dB; MN8 6/16: 3.38 / 4.03
dB; the earlier generator (MP3 16/8 on vbp into the 0.42/8 diode) with the drawn units: 15.0 and
18.8 dB. The gap at ff tracks XR, the level that keeps the folding sinks saturated, so headroom
and the balance pull against each other. Kept MN7 0.8/20, MN3 8/8, MN8 4/16; model_match stands
on signoff/pending.
