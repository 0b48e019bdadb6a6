# EN_BUF's edges kicked VREF through the shared bias lines (design review, R1 and Y4)

**Seen.** New bench buf_toggle (the whole IP, fuse code 0, VREF_BUF into 100 pF || 24 kOhm,
EN_BUF falling at 20 us and rising at 100 us): with kalvo_buf as it was, VREF moved by 18.0 mV
after the rise and 4.3 mV after the fall at tt (`signoff sim signoff/kalvo.toml buf_toggle
--corner tt`, the bench on b121076), as the review found (15 to 23 mV).

**Cause.** The switches MSP and MSN joined kalvo_bias's VBP and VBN, which kalvo_amp and
kalvo_startup use too, to the buffer's gate lines VBPL and VBNL; off, those lines sit at VDDA and
VSS, so each rise drew the whole gate charge of the tail MTN and the sink MSK (about 0.1 to
0.2 pC) from a line that carries 0.8 pF of bypass, and MPCA/MPCB's 1 pF of gate sat on VBPC. The
beta multiplier's VBN is a high-impedance node at low frequency (a 36 nA pull moved it by 5 mV,
about 140 kOhm, not the 17 kOhm of its diode's 1/gm), and VREF follows VBN's fast moves through
the follower's sink before the loop corrects it.

**Attempts.**
1. Each shared line (VBP, VBPC, VBN) through three res_high_po 0.35/332 in series (about 1 MOhm)
   to a local line with MIM to its rail (2.3, 2.3 and 4.6 pF), EN switching only behind the
   filter, the hold-downs MUP and MDN still 1/0.5: VREF's move after the rise / fall 0.86 / 0.49 mV
   at tt, 0.68 / 0.22 at ss_cold, 1.13 / 0.79 at ff_hot, 1.03 / 0.49 at ff_hot_2v7 (commit
   46f2ecd's bench, the filters as in this attempt, runs in /tmp/bt). The filtered VBPF jumped by
   16.6 mV and VBNF by 36 mV within 10 ns of the edges: more charge than the gates hold.
2. To find which line: at ff_hot, each filter in turn cut from its shared line (its third
   resistor replaced by 1 GOhm in the run's netlist): VBN cut, rise 0.36 mV (fall unchanged);
   VBP cut, fall 0.05 mV (rise 0.82); VBPC cut, no change (1.15 / 0.77). So the rise's kick came
   through VBN and the fall's through VBP. EN and ENB from the level shifter cross with a short
   overlap, in which the hold-down and the pass switch of one line are both on: 1/0.5 hold-downs
   then pulled VBPF towards VDDA and VBNF towards VSS.
3. Hold-downs MUP and MDN weak (0.42/4; they only hold a gate line while off), CBN 8 units
   (9.2 pF, 9.4 us) and CBP 4 units (4.6 pF, 4.7 us), CBC 2 units (2.3 pF with MPCA/MPCB's gate,
   3.3 us). Rise / fall at the five corners: 0.36 / 0.03 mV at tt, 0.31 / 0.02 at ss_cold, 0.45 / 0.06
   at ff_hot, 0.33 / 0.03 at ss_hot_2v7, 0.45 / 0.05 at ff_hot_2v7 (on 46f2ecd). But the ramp
   bench's bias_startup (a locked row, at most 5 %) then read 13.5 % at tt and 27 % at ss_cold
   (0.015 % before): at power-up CBN charged through RBN from VBN for tens of microseconds (9.4 us
   time constant, 1.1 V), and that current, small against the bias diode's 2.6 uA, held the beta
   multiplier's current low at 30 us. The long filters also held the buffer's own bias down until
   about 30 us (notes: buf-start-up-tracking).
4. The bias devices' gates left on the filtered lines in both modes (MTN and MSK on VBNF, MPV on
   VBPF), and EN cutting their currents at their sources (MTS 2/0.5 and MSKS under MTN and MSK,
   MPVS 2/0.5 over MPV); the hold-downs and pass switches gone. An edge then moves only the
   channel charge, about a fifth of the gate charge, so two MIM units a line (2.3 to 3.3 us) are
   enough.

**Fix.** Attempt 4 (commit 9dcb555, with MSKS at 20/0.5 so that its drop does not cut the sink's
current). buf_toggle: VREF's largest move 0.15 mV at tt, 0.28 at ff_hot, 0.11 at ss_cold, 0.20 at
ss_hot_2v7, 0.32 at ff_hot_2v7 (after the fall; the rise 0.04 to 0.08 mV); wake 2.3 to 4.7 us
(`signoff sim signoff/kalvo.toml buf_toggle --corner tt,ss_cold,ff_hot,ss_hot_2v7,ff_hot_2v7 -j 2`
on 2a2dc39; the closing report gives the run on 9dcb555). bias_startup 0.47 % at worst
(ss_hot_2v7). The planted fault (MTN's and MSK's gates on VBN again) reads 2.45 mV at tt. No
filter carries DC current and no resistor joins a shared line to a node held at a rail, so the
shared lines sit at the same voltage in both modes.
