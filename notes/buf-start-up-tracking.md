# kalvo_buf does not follow VF from the bottom during start-up (design review, R5): unmet

**Seen.** The ramp bench's new figure buf_track_mv, the largest |VREF_BUF - VF| from 20 us to
400 us (own row buf_track, at most 10 mV). With kalvo_buf as it was (b121076), at tt: VREF_BUF
fell with the sink's 14 uA into CL and jumped up by 0.2 to 0.3 V every 2 us until about 50 us,
then lagged VF by 40 to 70 mV (226 mV from 20 to 40 us, 139 mV from 40 to 60 us, 74 mV from 60 to
80 us; a copy of the ramp deck saving the buffer's nodes, /tmp/bt/rdbg).

**Cause.** Three limits, found in that copy of the deck:
1. CC's switch MCS was a PMOS alone, its body at VDDA: below OUT = 1.3 V it is off, so while VF
   was low the outer loop had no dominant pole and relaxed; above it, MCS conducted in weak
   inversion and CC charged through it for tens of microseconds, the OTA's current going to CC
   instead of OUT (the 70 mV lag).
2. The input pair can not work below VF of about 0.45 to 0.55 V: the native pair's VGS (0.25 to
   0.3 V) and the tail's saturation voltage (0.2 to 0.3 V at VBN) stack under TAILN; and while
   VREF_BUF lags, VCN (MPV into RC, referred to VREF_BUF) falls with it and pulls the pair's
   drains down to TAILN. OUT starts at 0 V with CC and must then slew to VF + 0.35 V at
   I_tail/CC = 0.1 V/us.
3. Even tracking linearly, a one-integrator loop lags a ramp by slope x CC / gm: VF rises at
   about 24 mV/us at 20 us (tt), so 24 mV/us x 25 pF / 31 uA/V = 19 mV. 10 mV needs the outer
   loop's unity gain about 2.5 times higher (about 500 kHz): gm costs current in weak inversion
   (the tail is 2.6 uA against 3.6 uA left in the 72 uA budget), a smaller CC raises the buffer's
   own noise (buf_noise 51.5 uV of 60, most of it the buffer's) and lowers the 1 nF margin
   (56.8 deg at ff_hot now).
The bias filters of R1 add a fourth: at 9.4 us on VBN the buffer's bias came up about 20 us
after kalvo_bias's.

**Attempts** (ramp at tt unless said; figure buf_track_mv).
1. CC through a transmission gate (MCSN added beside MCS): no relaxation at any corner, VREF_BUF
   slews from 0 V once VF passes about 0.5 V and then tracks: 664 mV at tt (at about 24 us),
   824 at ss_cold, 395 at ff_hot, 527 at ss_hot_2v7, 431 at ff_hot_2v7, 11 mV from 40 us and 5 mV
   from 60 us at tt (`signoff sim signoff/kalvo.toml ramp --corner tt,ss_cold,ff_hot,ss_hot_2v7,ff_hot_2v7 -j 2`
   on 46f2ecd).
2. As 1 with VCN referred to TAILN, the common source that follows the higher input (RC 420 kOhm
   to TAILN, the tail two units to carry MPV's 1.3 uA): 744 mV; with the 9.4 us bias filters the
   tail was still starved at 25 us while MPV's current lifted TAILN above VF.
3. As 2 with CC 12.5 pF: 700 mV, for the same reason.
4. The bias filters shortened to 2.3 to 3.3 us with the gates left on them (2a2dc39, note
   buf-en-kick): 380 mV at tt. With attempt 2 on top: 133.6 mV at 20 us, 32.6 mV at 22 us,
   14.8 mV at 25 us, 11.7 mV at 30 us, 7.9 mV at 40 us; but buf_wake then read 24.6 us at ff_hot
   and 23.2 us at ff_hot_2v7 (VF kicked by 5 to 6 mV at the edges as TAILN and VCN jump) and
   buf_load_settle 1.02 mV at ss_cold (`signoff sim signoff/kalvo.toml buf_loop buf_wake buf_load
   --corner ... -j 2` on 2a2dc39 with that change): not kept.

**Kept.** Attempt 1 and the short filters (no relaxation; the buffer slews, then tracks). The
row stays unmet: buf_track_mv 380.7 mV at tt, 607.3 at ss_cold, 18.4 at ff_hot, 278.0 at
ss_hot_2v7, 21.5 at ff_hot_2v7 (`signoff sim signoff/kalvo.toml ramp --corner
tt,ss_cold,ff_hot,ss_hot_2v7,ff_hot_2v7 -j 2` on 9dcb555).
Meeting it needs an input stage that works from VF near 0.3 V with VCN held off the lagging
output (attempt 4's direction, with the wake kick repaired) and an outer loop near 500 kHz
within the noise and current budgets.
