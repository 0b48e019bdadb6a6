# Buffer layout: MNU's guard ring 0.5 um low, its source on the well only

Seen: LVS of kalvo_buf: "port VDDA lacks 1 pfet_g5v0d10v5 body, 1 pfet_g5v0d10v5 source/drain;
unmatched nets of the layout: well@(-51.54,53.595)", and a metal1 spacing error (m1.2, met1.2)
where the metal1 bridge from MNU's ring to the mirror's ring passed MNU's drain column.

Cause: layout/kalvo_buf.tcl placed MNU (W 1, one finger) with `cyat $P 1 ...`; the finger width
`$wf / 2` is Tcl integer division when wf is the integer 1, so the diffusion's centre came out
0.5 um low, and the ring with it: the bridge drawn at the mirror's ring height missed MNU's ring
and ran beside its drain column, leaving MNU's body and source on its own well.

Fix: `cyat $P 1.0 ...` (the output column's widths are already reals, w / double(nf)). LVS match,
DRC zero.
