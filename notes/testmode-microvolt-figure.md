# testmode: a figure in microvolts read as one without its prefix

Seen: the first CI run of the L6 bench (commit 6d1fc24) failed the own row exit_on_vbe_routes_vref.
The sign-off tool printed "vbe_exit_vref_mv is 0.003 against at most 1 mV, so it seems not to be
printed in mV": after the exit sent on VBE1 routes VREF, VREF is back within 0 to 3 uV of its value
before test mode (ff_hot_2v7 the largest), so the figure, printed in mV, is three hundred times
below its limit, and the tool takes such a figure for one that lacks its unit's prefix.

Cause: the figure is right; the bench measures a move that the repaired controller all but
removes (VREF reads 6 to 9 mV low while VBE1 is routed, and that load error is what it recovers
from, printed as vref_on_vbe1_mv).

Fix: the testmode bench names the figure in as_printed (signoff/kalvo.toml), as the tool asks
where a figure is right; the row's limit (1 mV) is unchanged. CI run of bf9a7f7: met.
