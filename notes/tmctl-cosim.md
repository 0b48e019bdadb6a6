# kalvo_tmctl in ngspice: d_cosim (Icarus) findings

Found while bringing up spice/kalvo_tmctl.spice and tb/tmctl_cosim.sp (ngspice 45, Icarus 13,
ivlng). Each item: what was seen, its cause, the fix or rule.

1. **Every TCK edge clocked the RTL twice.** With adc_bridge in_low 0.5 / in_high 1.0 no
   command took effect. Cause: between the two thresholds the bridge outputs "unknown", and the
   Icarus shim passes it on as x; Verilog counts both 0->x and x->1 as a posedge (a probe module
   printed two posedges at the same nanosecond for each edge). Fix: one threshold,
   in_low = in_high = 0.8 V, so the bridge never outputs unknown.

2. **A reset held low from t = 0 does not reset the RTL, and the outputs still look reset.**
   Cause: d_cosim hands Icarus each input's time-0 value before the RTL's processes start, so an
   RST_N that is low from the start makes no negedge (a probe saw none); the flops stay x, and
   d_cosim passes no x on (its outputs start at 0 and only changes are sent), so SEL and CODE read
   0 V even with TRIM set. Fix, in the harness: the RTL's RST_N is the pin OR'd with a pulse that
   is high for the first nanosecond, so a reset held from power-up resets the RTL at about 3 ns.
   A bench that never pulls RST_N low gets an unreset RTL reading 0 V: every bench must reset.

3. **One analysis per ngspice process.** A second `tran` (with or without `reset`), or a `tran`
   after an `op`, sets the RTL up again and fails: "mismatched XSPICE/co-simulator input counts:
   7/0", a warning only; the outputs then stay at 0 V (tmctl_errors = 23). Cause, as far as
   seen: Icarus' libvvp does not start a second simulation in the same process. Rule: a deck that holds kalvo_tmctl_sim runs exactly one analysis, and
   takes its operating point from the transient's first point; searches with alterparam/reset
   force the level-shifter inputs instead of driving the RTL.

4. **At DC and AC the RTL outputs 0.** In `op`, `dc` or `ac`, d_cosim has not run the RTL yet,
   so SEL = 000 and CODE = 0000 whatever TRIM is (seen with TRIM = 1010). Rule: DC and AC benches
   that need a code force it at the level-shifter inputs; CODE = TRIM through the RTL exists only
   in a transient.

5. **ngspice lowercases the .vvp path.** Every string of a .model line is lowercased (only a
   `file=` path is spared), so sim_args=["$ROOT/..."] fails when the root has capitals; the failure
   is the same warning-only "input counts 7/0" as in 3. Rule: a project root without capitals;
   rtl/rtl.mk warns when CURDIR has one, and the bench's CODE = TRIM checks fail (non-zero
   tmctl_errors) if the RTL did not load.

6. **Vector ports are MSB first.** The Icarus shim maps the first node of a vector port to its
   MSB, so the d_cosim instance lists TRIM3..TRIM0, SEL2..SEL0 and CODE3..CODE0 (checked: TRIM1
   alone high gives CODE1 alone high).
