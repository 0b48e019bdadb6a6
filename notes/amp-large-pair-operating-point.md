# Operating point lost with a larger input pair

Seen: kalvo_amp with 8 to 16 units of 80/4 a side (schematic), the loop bench at ff_hot and tt
and the psna bench: Newton, dynamic and true gmin stepping and source stepping failed, and the
transient fallback ended "timestep too small" (singular matrix at a Q2 emitter node); one tt run
of the loop bench went on for more than 20 minutes. The closed loop alone (one kalvo_ana, no
controller) converged at tt and ss_cold, and at ff_hot only by true gmin stepping.

Cause: the loop bench's four copies of the IP are at the edge of what ngspice's continuation
reaches: 16 units of 20/4 a side, electrically the kept pair of 4 units of 80/4, failed as well,
and 8 units of 80/4 converged, so the count and order of the instances decide it, not the
circuit. The kept pair converges only by dynamic gmin stepping. A cascoded beta multiplier in
kalvo_bias made it fail at tt and ff_hot_2v7 even with a guess (design note "A cascoded bias
core lowers h and exposes the other supply paths").

Attempts: (1) the default pivot tolerance in place of KLU with pivrel 0.5: converged by true gmin
stepping, but the solver settings are shared by every configuration; (2) gminsteps 200: failed;
(3) a guess of 1.2 V on each copy's VREF beside the existing VREF_BUF guess (.nodeset): converged
at every corner for every larger pair tried; the attempts' figures in the design note "kalvo_amp
input offset: what sets sigma(Vos) and the attempts at 0.3 mV" are from scratch copies of the
loop and psna benches with that guess.

Fix: none kept; the larger pair was not kept (design note "A larger input pair breaks the
closed-loop row, which holds by a cancellation"). A pair of that size needs the VREF guess in
every deck that takes an operating point of the whole IP, including the trim search, whose deck
is written by its own script.
