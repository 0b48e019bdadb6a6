# Model: the supply gain h(s) needs a second order, fitted to 3 MHz

Design failure of the model (row model_match: model PSNA within 3 dB of the transistors from
1 Hz to 1 MHz at every corner). Figures from `signoff sim signoff/kalvo.toml model --corner C`
(extracted kalvo_core and kalvo_amp), T(s) = T0/((1 + s/p1)(1 + s/p2)) fitted from 1 Hz to 10 MHz
in every attempt.

**Cause.** The open-loop supply gain has a dominant pole near 50 Hz (the OTA output's) and a
plateau near -40 dB with a zero pair at about h0/plateau times that pole; then it rises again
from about 200 kHz (+4 dB at 1 MHz at tt), peaks near 3 MHz and has a notch near 10 MHz. The
architecture's h(s) = h0 (1 + s/z)/(1 + s/p) has the pole and the plateau but not the rise, and at
1 MHz, where |T| is about 0.5, PSNA follows h almost one to one.

1. h of the first order, fitted to 10 MHz: psna_err_db 3.40 (tt), 3.45 (ss_cold), 2.65 (ff_hot),
   2.56 (ff_hot_2v7), 3.38 (ss_hot_2v7), the largest error at 1 MHz. Fitted only to 1 MHz it is
   worse (4.1 dB at tt): the fit cannot hold both the plateau and the rise.
2. h of the second order, h0 (1 + s/z1)(1 + s/z2)/((1 + s/p1)(1 + s/p2)), fitted to 10 MHz:
   1.06, 1.40, 2.68, 1.38, 3.29 dB. At ff_hot and ss_hot_2v7 the least-squares optimum spends the
   second zero and pole on the notch near 10 MHz (a right-half-plane zero near 20-70 MHz, a pole
   near 13-30 MHz) and leaves the rise at 1 MHz unfitted.
3. h of the second order fitted from 1 Hz to 3 MHz (three times past the comparison's 1 MHz,
   short of the notch): 0.80, 1.47, 0.64, 0.94, 1.37 dB (refit of the tables of attempt 2). The
   first order over the same range still gives 3.62, 3.59, 2.86, 0.86, 3.43 dB.

**Fix.** The model's h(s) is of the second order, fitted to 3 MHz (benches/model.py,
H_FIT_MAX_HZ); T(s) stays the architecture's two-pole form, fitted to 10 MHz. The bench keeps
the first-order fit as figures (z_hz, p_hz, psna_err_h1_db) so that each run shows why, and
tests/test_model.py checks both on the table of the tt run.
