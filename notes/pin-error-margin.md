# VBE1 pin error 1.91 mV at ss_cold, 2.08 mV at code -8

Seen: first landing, ss_cold (design review, L4): the 10 MOhm pin's 80 nA out of node A moved
VBE1 by 1.91 mV at code 0 and 2.08 mV at code -8, against 2 mV.

Cause: the error scales as 1/I1, and I1 was about 2.3 uA.

Fix: the core's branches run at about 3 uA (R1 34.5 Ru, R2a 32, R3 4, trim shunt strings of 1
and 2 Ru), with the zero-TC point re-centred at 1200.0 mV (core bench, tt). The DC trim bench
prints the VBE1 and VBE2 pin errors at codes 0 and -8: 1.58 mV worst at ss_cold, code -8
(signoff sim trim, 2026-12-25). R1's half unit is two Ru in parallel: one whole unit moves the
zero-TC point by 9 mV (34 gave 1205.0 mV, 35 gave 1195.9 mV).
