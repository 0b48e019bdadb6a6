# Reset test: RST_N tied low from time 0 gives no reset in Icarus

Seen: the first cut of the reset test (tb/kalvo_tmctl_reset_tb.sv) had a fifth controller whose
RST_N was a net tied low by a continuous assignment from time 0, with TCK low. Its SEL and CODE
stayed x (7 unknown bits at each look in reset and after the release) while the four controllers
whose RST_N is driven (low from time 0, x and then low, high and then low) reset every output.

Cause: Icarus gives a constant net its value at time 0 with no event that the controller's
`always_ff @(posedge TCK or negedge RST_N)` waits on, so the reset branch never runs until a TCK
edge (the same start-up race as the d_cosim harness, note "kalvo_tmctl in ngspice", item 2).
A driven RST_N, assigned low at time 0 by a process, gives the negedge. In silicon the flops
reset on the level; the race is the simulator's, not the controller's.

Fix: the reset test drives RST_N as the tester and the chip's reset do (low from time 0 by a
process, or x and then low), and its header says why a tied net is not a case. Any bench that
holds the controller in reset by a constant net must also give RST_N an edge.
