# kalvo_amp input offset: what sets sigma(Vos) and the attempts at 0.3 mV

The own row amp_offset_sigma (amp_offset bench, kalvo_amp with kalvo_bias, 30 fixed-seed samples
at tt) went from 0.6 to 0.3 mV: 1 mV of offset adds about 38 uV/K to the trimmed VREF's slope, so
0.3 mV keeps a die's offset slope near 11 uV/K (design review, L2 and X5). It is unmet: 0.544 mV,
the amplifier unchanged. Three attempts reached 0.294-0.296 mV with PSNA, phase margin, T0 and h0
held, and each broke the own row psna_closed_vs_budget.

## What sets sigma(Vos)

The kit's mismatch is a VT shift per instance, sigma = A / sqrt(W L), A = 12 mV um (PMOS) and
8.2 mV um (NMOS) for the g5v0d10v5 devices. A device pair's share at the input is the pair's
sqrt(2) sigma(VT) times its gm over the input pair's gm a side (tt, 27 C, operating point of the
whole IP):

| Devices | Size | gm | sqrt(2) sigma(VT) | Share |
|---|---|---|---|---|
| input pair, 4 units a side | 80/4 each, 1280 um2 a side | 161 uA/V a side | 0.474 mV | 0.472 mV |
| folding sinks MB1/MB2 | 12/20 | 34.3 uA/V | 0.748 mV | 0.160 mV |
| PMOS loads MP1/MP2 | 28/14 | 16.8 uA/V | 0.857 mV | 0.092 mV |
| cascodes | | | | under 0.01 mV |

Sum of squares 0.507 mV; the 30 samples read 0.544 mV (extracted amplifier). The pair's share is
its area alone. A sink's or load's share goes as gm / sqrt(W L), which in strong inversion is
1/L whatever W is, and as 1/gm of the pair; W only sets the overdrive, which the headroom at
2.7 V and 85 C holds (sinks 0.15 V of margin at tt, loads 0.07 V at ss_cold).

A 30-sample sigma scatters by about 13 % (one sigma) around the design's: the same four times
larger pair read 0.294 to 0.356 mV when only the order of the instances (so the draws) changed.
A sure 0.3 mV wants about 0.25 mV by design: the pair at 5120 um2 a side (0.237 mV alone), and the
sinks at an effective L of 40 um, since the pair's gm grows only to 179 uA/V a side (0.143 mV for
the kept sinks, 0.080 mV for the kept loads: 0.290 mV in all).

## What a larger pair costs

- Gate capacitance: 0.40-0.45 pF a unit of 80/4, to TAIL, which the pair's common mode drives, so
  that the two halves make a floating capacitance between INP and INN across A (about 8.6 k) and
  SNS (about 25 k). At 16 units a side the feedback network's pole came to about 0.6 MHz: its
  phase at the unity gain went from -15 to -41 deg and the margin from 60.8 to 32.7 deg at tt
  (24.1 deg at ff_hot). The architecture's kalvo_trimsel paragraph asks that pole to stay ten
  times above the unity gain [F5].
- The supply paths into A and SNS that the h bench does not see grow with the area: the design
  note "A larger input pair breaks the closed-loop row, which holds by a cancellation".
- The loop bench's operating point: the design note "Operating point lost with a larger input
  pair".

## Attempts (none kept)

Each on the schematic (`signoff sim ... --schematic`) with the candidate netlist in place of the
amplifier's, at commit 5b443ac's benches; loop and psna figures from scratch copies of those two
benches that add a 1.2 V guess on VREF (without it the operating point failed); amp_offset as is.
Common to all three: input pair 16 units of 80/4 a side (each its own instance), tail MT 64/4
cascoded by MTC 320/4 on vbpc (MT keeps 0.058 V over VDSAT at ss_cold); sinks, loads, cascodes
and follower as kept.

| | 1: CC x4 | 2: lead capacitor | 3: equal source impedance |
|---|---|---|---|
| change | CC four 40 x 40 um MIM (about 13 pF) | CC kept; 15 x 15 um MIM, VREF to INN | as 2, and 4 Ru (about 17 k) in series with the INP gates |
| sigma(Vos), 30 samples | 0.294 mV | 0.294 mV | 0.295 mV |
| T0 | 75.0-82.1 dB | 75.0-82.0 dB | 75.0-82.0 dB |
| unity gain | 124-240 kHz | 458-761 kHz | 431-708 kHz |
| phase margin (worst case) | 64.4 deg | 52.4 deg | 49.1 deg |
| h0 | -20.1 dB worst | -20.1 dB worst | -20.1 dB worst |
| PSNA at DC / 100 kHz, worst | -102.5 / -45.8 dB | -102.5 / -45.8 dB | -102.5 / -52.8 dB |
| psna_closed_vs_budget | 17.5-20.9 dB | 12.3-14.7 dB | 5.1-5.7 dB |

Worst values over the five corners. Also tried, and recorded in their design notes: a cascoded
beta multiplier in kalvo_bias ("A cascoded bias core lowers h and exposes the other supply
paths"), sinks of an effective 24/40 and loads of 56/28 with the kept pair ("Folding sinks of
twice the length raise h at 100 kHz").

## Kept

kalvo_amp and kalvo_bias as they were; no layout change, so the drawing, its LVS and the planted
fault cc_to_vdda are unchanged (the patch still applies, and psna at tt on a patched copy reads
-17.3 dB at 100 kHz against -32). The row is on signoff's pending list. Figures of the kept, drawn
and extracted amplifier on commit 78ca7c2 (`signoff sim signoff/kalvo.toml loop psna ramp
testmode trim --corner ... --samples 0`, and amp_offset with `--samples 30` at tt):

| | tt | ss_cold | ff_hot | ff_hot_2v7 | ss_hot_2v7 |
|---|---|---|---|---|---|
| psna_dc (dB) | -110.4 | -101.3 | -110.7 | -112.5 | -106.0 |
| psna_100k (dB) | -57.3 | -56.3 | -57.1 | -55.2 | -53.4 |
| loop_stability (deg) | 58.3 | 63.9 | 51.5 | 52.3 | 60.7 |
| loop_gain_dc (dB) | 81.1 | 81.2 | 74.2 | 73.9 | 78.7 |
| supply_gain_dc (dB) | -29.1 | -19.7 | -36.4 | -37.9 | -26.8 |
| psna_closed_vs_budget (dB) | 1.14 | 1.94 | 0.79 | 0.91 | 1.35 |
| settle (%) | 0.0017 | 0.0002 | 0.0006 | 0.0006 | 0.0019 |
| testmode_route / exit (mV) | 1.30 / 0.287 | 1.57 / 0.272 | 1.06 / 0.285 | 1.08 / 0.217 | 1.38 / 0.248 |
| trim reach +7 / -8, step (mV) | 42.6 / -41.9, 6.49 | 42.2 / -41.5, 6.42 | 43.2 / -42.4, 6.57 | 43.2 / -42.4, 6.57 | 42.2 / -41.5, 6.42 |

Supply current 68.4 uA at tt; amp_offset 0.544 mV (-0.93 to 1.24 mV over the 30 samples);
signoff/kalvo_amp.toml SIGNOFF PASS, amp_gain_dc 97.6 dB worst (ff_hot). What would let a larger
pair land: the trim selector's on-switch gate on a level quiet against VDDA, and the pair's own
path kept out of A and SNS (attempt 3's equal source impedance, or a tail and vbnc that do not
carry the bias current's 3.4 %/V), so that psna_closed_vs_budget holds because the closed loop
follows h/(1+T) and not because two errors cancel.
