# Trim steps up to 7.8 mV with a 1 Ru shunt

Seen: core bench with an ideal amplifier, tt, 27 C, a shunt of one Ru across the 15 Ru ladder
(segment 0.94 Ru): VREF steps from 5.7 mV at code -8 to 7.8 mV at code +7, reach -49/+51 mV.
The review's limit is 6.8 mV a step [F4].

Cause: G = Rabove/Rbelow is a hyperbola in the tap position, so the top steps are 37 % larger
than the bottom ones, and the segment was 18 % too long.

Fix: the shunt is two strings in parallel, 1 Ru and 5 Ru (0.833 Ru); the segment is 0.79 Ru.
The trim bench at tt now reads steps of 4.9-6.4 mV, reach -41.6/+42.2 mV.
