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
  and every other figure of the deck unchanged to its last printed digit;
- pivrel 0.5 with SPARSE then broke another deck: the buffer's outer loop at 1 nF at tt (bench
  buf_loop) no longer crossed 0 dB, and its local loop's margin read 62.1 deg against 65.6 deg at
  pivrel 1e-3 (whole run on commit 90126a5);
- the KLU solver with pivrel 0.5: both decks give the smooth answers (loop at ss_cold
  pm_routed_deg 63.928 deg as SPARSE at 0.5; buf_loop at tt outer_1n_pm_deg 66.28 deg and
  local_20p_pm_deg 65.58 deg as SPARSE at 1e-3), and the loop deck takes 19 s instead of about a
  minute. With KLU at pivrel 1e-3, Newton and both steppings failed on the loop deck. KLU has
  no .noise: "Noise simulation is not (yet) supported with 'option KLU'".

Fix: `[spice] options = "reltol=1e-5 pivrel=0.5 klu"` and `init = ["optran 1 1 1 100n 1m 0"]` in
signoff/solver.toml, which every configuration includes (the grid and crossings through
signoff/kalvo.toml); the model bench's noise
deck chooses SPARSE again (`option sparse`). tc at ff_hot_2v7 then gives tc_ppm 40.079 (as before
the buffer) and tc_buf_ppm 40.079; loop at ss_cold pm_routed_deg 63.9 deg; psna at ss_cold
-101.29 dB at DC as before; testmode at tt route_err_mv 1.3015 and exit 0.287 mV as before; the
model bench at ss_cold runs (psna_err_db 1.46) (`signoff sim` on commit 8705953).

The loop bench, and the model bench's loop deck, can not use the transient fallback: their 1 GH
and 1 F hold each break open in a transient, so GATE sits on its 1 F and the core never starts
(the whole run on 90126a5: the model bench at ss_cold had not finished after 30 minutes). Their
operating points must come from Newton or the steppings, and at ff, 2.7 V, -20 C with res and cap
high these failed. A guess of VREF at 1.2 V for each case mended that point but made ss, 2.7 V,
-20 C with res and cap low fail (the first grid run on 90126a5 stopped there after 30 minutes in
the transient fallback); a guess of VREF_BUF at 1.2 V converges at both after dynamic gmin
stepping, with the same figures as the runs without a guess where those converged (psna_match_db
1.1327 and pm_deg 54.804 at the second point). Both decks keep that guess, and their checks of the
working point stand.

With KLU the tc bench at ff_hot printed "Warning: singular matrix: check node ...#emitter" once,
inside a dynamic gmin stepping that then completed, and the trim bench took any "singular" in the
log as a failed run (whole run on commit 8705953). The trim bench now fails on an error, a time
step too small or an aborted analysis, and every point must still pass its working-point check:
tc at ff_hot then gives tc_ppm 40.079, as before.
