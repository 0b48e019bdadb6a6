# Amplifier layout: abutted guard rings broke DRC and left MT's sources on the well

Seen: first DRC of kalvo_amp: 306 licon.2 (tap contacts 0.1 um apart), 14 m1.2 and 2 hvntm.2.
Then LVS: "the device at (-10.725, 51.08) reaches the rest of its net only through the well".

Cause: rings of devices of unequal width shared one side (MT/MPC/MP, MB/MC), so their contact
rows lay at offset pitches; the NMOS pairs MB1|MB2 and MC1|MC2 shared a side, leaving their
HV n+ implants 0.66 um apart (0.7 needed); each generated ring's metal stops short of the cell's
corner, leaving 0.05 um between neighbours. MT's sources reached VDDA only through the merged
n-well once its ring was set apart.

Fix: rows of one body net keep 0.8 um between ring centres (their wells still merge); the NMOS
pairs keep 1 um between their rings; one metal1 line runs over each abutted row's bottom ring;
MT's sources have a metal2 track and a metal3 line to the loads' VDDA. DRC (KLayout and Magic)
clean, LVS matches.
