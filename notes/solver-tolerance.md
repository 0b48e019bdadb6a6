# Solver tolerance coarser than the rows (design review, S1)

Seen: with ngspice's default reltol of 1e-3 the tc sweep at ff_hot stepped 0.17 mV between 50 and
55 C and not at all to 60 C (last landed design, schematic leaves but the core and amplifier
extracted: 1.20339, 1.20373, 1.20373 V); the review saw 0.34 mV on its run and 0.35 mV at one
point of tt sample 23. The rows that resolve 0.1 to 0.3 mV (testmode exit, pin errors, trim, TC)
were read at that tolerance.

Cause: reltol bounds each Newton iteration's change relative to the node voltage; 1e-3 of 1.2 V
is 1.2 mV, so an operating point or a time step may stop that far from the solution.

Attempts (last landed design, signoff sim with a [spice] options line, one corner):
- tc at ff_hot: reltol 1e-4, 1e-5 and 1e-6 give the same smooth curve within 0.2 uV at every
  temperature (the 55 C point 1.2035600 V at all three; 1.2037300 V at the default); tc_ppm
  40.0794 at 1e-5 and 1e-6. Time: 30 s at the default, 29 s at 1e-4 and 1e-5, 296 s at 1e-6 (DC
  operating points at 1e-6 take ten times as many iterations).
- testmode at tt (transient with the controller): exit_shift_mv 0.287 (1e-5) and 0.288 (1e-6),
  override_exit_mv 0.286 and 0.287, route_err_mv 1.3016 at both. Time 150 s at the default,
  193 s at 1e-5, 215 s at 1e-6.

Fix: `[spice] options = "reltol=1e-5"` in every configuration (signoff/kalvo.toml,
kalvo_amp.toml, kalvo_core.toml; crossings and grid include kalvo.toml): a bound of about
12 uV on a 1.2 V node, for about a quarter more time in the transients. The record of every
sub-millivolt row at 1e-6 on the final design is in the review table (S1).
