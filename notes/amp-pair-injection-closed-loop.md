# A larger input pair breaks the closed-loop row, which holds by a cancellation

Seen: kalvo_amp with its input pair at 5120 um2 a side (16 units of 80/4, four times the kept
pair) and sigma(Vos) 0.294-0.296 mV over the 30 samples: the own row psna_closed_vs_budget read
5.1 to 20.9 dB at the five corners (limit 3) in all three attempts of the design note "kalvo_amp
input offset: what sets sigma(Vos) and the attempts at 0.3 mV", while PSNA itself held (-102 dB
or lower at DC, -45.8 dB or lower at 100 kHz) and so did the phase margin, T0 and h0.

Cause: two supply paths that the h bench does not see, because it holds INP and INN at the
amplifier's ports, reach the core's nodes A and SNS in the closed loop:
1. The input pair's own. The bias current rises 3.4 %/V with VDDA (kalvo_bias alone, tt: VDDA -
   vbp at -47 dB, vbnc at -30.8 dB at 1 kHz). The tail copies it, so TAIL moves (-49.7 dB, or
   -54.3 dB with the tail cascoded: the tail's own output resistance is not what moves it), and
   vbnc carries it to the folding nodes F1 and F2 (-34 dB). Through the pair's gate capacitance
   (about 0.4 pF a unit to TAIL, plus the gate-drain overlap to F1 and F2) these drive equal
   currents into A (about 8.6 k to ground) and SNS (about 25 k), so the loop sees a
   differential input. Its share grows with the pair's area.
2. The trim selector's on switch: its gate sits on VG, VDDA through an 800 kHz filter, so below
   800 kHz its channel capacitance couples VDDA into SNS alone.
Both arrive at VREF in anti-phase to h/(1+T) (scratch copies of the loop bench that print the
complex closed-loop PSNA and h/(1+T); the ratio of their difference to h/(1+T), "k", is flat
from 300 Hz to 300 kHz). For the kept amplifier k is 1.9 to 2.1 at all five corners: the
closed-loop PSNA is about -0.93 h/(1+T), the same magnitude with the opposite sign, and the row,
which compares magnitudes in dB, reads 0.3 to 1.2 dB. With the selector alone on a quiet 3.3 V
supply (the pair's path alone, k 1.2 to 1.4) the row reads 7.1 to 13.8 dB; with a quiet selector
supply, an ideal tail current and a quiet vbnc the two agree within 0.6 dB from 1 kHz to 1 MHz
at tt (3.8 dB near 300 Hz, where PSNA is below -115 dB). The row holds only while
the two paths add up to about twice h/(1+T). The four times larger pair makes k about 5 (row 13 to
21 dB); an equal source impedance at the pair's gates (attempt 3) makes the pair's path common
mode but moves part of it into h, and the row reads 5.1 to 5.7 dB.

Attempts: (1) a cascoded tail and CC four times larger (about 13 pF) for the phase margin:
17.5-20.9 dB; (2) the cascoded tail with CC kept and a 0.5 pF lead capacitor from VREF to INN:
12.3-14.7 dB; (3) as (2) with 4 Ru (about 17 k) in series with the INP gates, so that A and SNS
drive the pair through equal impedances: 5.1-5.7 dB. Also tried: a cascoded beta multiplier in
kalvo_bias (design note "A cascoded bias core lowers h and exposes the other supply paths"), and
folding sinks of twice the length (design note "Folding sinks of twice the length raise h at 100
kHz").

Fix: none inside kalvo_amp. The pair stays at 1280 um2 a side, where the two paths cancel. A
pair that lowers sigma(Vos) needs the selector's gate off VDDA (a level quiet against VDDA, as
the architecture's kalvo_trimsel paragraph asks) and the pair's path kept out of the inputs, and
then the row holds for the reason it was written; or the row compares complex values, so that a
cancellation shows. Open, on the pending list with amp_offset_sigma.
