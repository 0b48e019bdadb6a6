# The planted layout fault stopped applying to the redrawn core

Seen: `signoff run signoff/kalvo_core.toml` on the redrawn core: DRC, LVS and core_zero_tc passed,
and the faults check ended in ERROR, "patch exited with 1: 1 out of 1 hunk FAILED" for
core_dummy_joined: SIGNOFF FAIL.

Cause: the patch's context was the old script's tap ring and dummy straps; the ring now also
encloses RN (its VSS label moved to the new corner) and the strap loop also takes the units' ends
on VSS (RB's half unit), so the hunk no longer matched.

Attempts: one.

Fix: tests/faults/core_dummy_joined.patch rewritten against the new script with the same slip
and its header kept: RD_2's bottom strap stays, its top end goes by a stub to r3_2 in R3's
string. The fault is caught by lvs: 26 res_high_po in the layout against 24 in the schematic
(parallel ones as one), port VSS with one res_high_po end more. SIGNOFF PASS.
