# d_cosim runs the controller once per ngspice run

Seen: the psna and loop decks ran `op` and then `ac`; ngspice printed "This VVP simulation has
already run and can not be reused" and "mismatched XSPICE/co-simulator input counts: 7/0", and
the sign-off tool voided the runs. A deck with two controller instances failed the same way.

Cause: Icarus's run time (ivlng) is loaded once in an ngspice process and cannot be started
again, for a second analysis or a second instance.

Fix: each deck with the controller runs one analysis; AC decks set `option keepopinfo` and check
the operating point from the AC analysis's own op plot. In the loop bench only case 1 carries the
controller; the routed case and the h(s) case force the level-shifter inputs.
