# Operating points and AC with the buffered output

Seen (whole run `signoff run signoff/kalvo.toml -j 5` on commit 0139b43, and the first `make
grid` on the same commit, stopped after 60 of 84 runs):
- tc at ff_hot_2v7 stopped: "operating point 4 of tc is not the working one (VREF 1.2011 V,
  start-up node 0.008 V, VREF_BUF 0.8011 V)", the sweep's 0 C point; VF, the filtered VREF at the
  buffer's input, read 0.757 V, with 0.38 uA through RF, which a DC solution can not have (no DC
  path leaves VF);
- loop at ss_cold gave no pm_routed_deg: the loop gain of the routed case, T2, read 81 dB at
  1 Hz like T1, then 44, 49, 62, 81, 59 and 97 dB from 3 kHz to 100 kHz, where T1 falls smoothly
  to 13 dB; the two circuits had the same operating point to 0.1 uV;
- the grid's loop bench stopped at ss 2.7 V -20 C res/cap low and ff 2.7 V -20 C res/cap high
  ("Transient op failed, timestep too small") and at ss 3.6 V -20 C res/cap low ("argument out of
  range for divide").

Cause:
- Operating points: with kalvo_buf in, Newton's method, gmin stepping and source stepping all
  fail at some temperatures and corners (at ff_hot_2v7 at 0 C; at -5 C the same deck needs
  dynamic gmin stepping), and ngspice then takes its operating point from a transient run of
  10 us, its default. That is shorter than RF CF (20 to 60 us), so VF was still charging: the
  "operating point" was a moment of the start-up, not a DC solution. The same held for sample 30
  of buf_dc (design note "buf_dc sample without an operating point"). Which device keeps Newton
  from converging was not found: with EN_BUF low the same point converges after dynamic gmin
  stepping.
- AC: the sparse solver's relative pivot threshold (pivrel, default 1e-3) let it pick small
  pivots in the routed instance's matrix; its answer above 3 kHz was rounding noise.

Attempts (ff_hot_2v7, 0 C, one operating point, and the loop deck at ss_cold):
- more iterations (itl1 1000), more gmin steps (100), abstol 1e-10, pivtol 1e-20, pivrel 0.1
  and 1, the KLU solver: Newton still fails, and the 10 us transient ends at the same VF;
- .nodeset of VF and VREF_BUF at 1.2 V, then of nine of the buffer's nodes at their values from
  the -5 C point: Newton still fails;
- the buffer's resistors RC and RX as ideal resistors of the same value: converges after true
  gmin stepping, neither alone does; no design change follows from that;
- rshunt 1e12 (1 pA/V from every node): the 0 C point converges, but the loop deck at ss_cold
  then lands on an operating point that is not the working one;
- gmin 1e-10: converges, but 100 pA/V on every node moves VREF by 0.77 mV;
- the transient fallback run to 1 ms (ngspice's `optran 1 1 1 100n 1m 0`, which keeps Newton,
  gmin and source stepping first): VF within 7 uV of VREF, VREF_BUF 1.201128 V, the same to 1 uV
  as the rshunt answer; the deck takes 33 s instead of 13 s where the fallback is needed;
- pivrel 0.5 on the loop deck at ss_cold: T2 falls smoothly like T1, pm_routed_deg 63.9 deg,
  and every other figure of the deck unchanged to its last printed digit.

Fix: `[spice] options = "reltol=1e-5 pivrel=0.5"` and `init = ["optran 1 1 1 100n 1m 0"]` in
every configuration (the grid and crossings include signoff/kalvo.toml). tc at ff_hot_2v7 then
gives tc_ppm 40.079 (as before the buffer) and tc_buf_ppm 40.079, and the loop bench at ss_cold
gives pm_routed_deg 63.9 deg (`signoff sim` on commit 90126a5).

The loop bench can not use the transient fallback: its 1 GH and 1 F hold each break open in a
transient, so GATE sits on its 1 F and the core never starts. Its operating point must come from
Newton or the steppings, and at ff, 2.7 V, -20 C with res and cap low these failed. A guess of
VREF at 1.2 V for each case mended that point but made ss, 2.7 V, -20 C with res and cap low fail
(the first grid run on 90126a5 stopped there after 30 minutes in the transient fallback); a guess
of VREF_BUF at 1.2 V converges at both after dynamic gmin stepping, with the same figures as the
runs without a guess where those converged (psna_match_db 1.1327 and pm_deg 54.804 at the second
point). The deck keeps that guess, and its check of the working point stands.
