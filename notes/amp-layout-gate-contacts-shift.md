# Amplifier layout: gate straps missed the contacts, every finger its own gate

Seen: first LVS of kalvo_amp: 22 PMOS and 9 NMOS in the layout against 7 and 5, 54 nets against
17; every finger of MT, MPC, MC, MB and MF had a gate net of its own.

Cause: with `botc 0` (gate contacts on top only) the generator's cell is 0.35 um (PMOS) or
0.31 um (NMOS) shorter, and the diffusion sits 0.18 um (PMOS) or 0.155 um (NMOS) below the cell's
centre; the metal1 straps were placed for the symmetric cell with contacts top and bottom.

Fix: the script's `dev` proc places each device by the centre of its diffusion and takes the
offset into account. LVS matches.
