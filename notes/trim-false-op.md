# Trim bench: a false operating point with VREF above the supply

Seen: signoff sim trim at ss_cold, mismatch sample 23: the first operating point had VREF at
3.81 V with VDDA at 2.7 V, after gmin stepping; the bench refused it and printed no figure.

Cause: the DC solution of a bandgap with a start-up circuit is not unique, and gmin stepping
from zero may end on a non-physical one.

Fix: the trim bench's deck gives a nodeset (VREF 1.2 V, A 0.75 V) for the first operating
point; every point is still checked (VREF within 100 mV of 1.2 V, start-up off).
