# CC 40 x 40 um refused by the kit's MIM generator

Seen: `magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CC w 40 l 40` prints "Capacitor width
must be <= 30.0" and draws a 30 x 30 um plate, which LVS would refuse against the schematic's
W=40 L=40.

Cause: the generator's defaults hold wmax and lmax at 30 um; the kit's DRC deck and Magic's rules
have no such bound.

Fix: layout/kalvo_amp.tcl passes `wmax 40 lmax 40` with the size. DRC clean, LVS matches
cap_mim_m3_1 W=40 L=40.
