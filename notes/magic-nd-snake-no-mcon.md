# Core layout: the n-diffusion snake's ends had no metal1

Seen: a trial of `magic::gencell sky130::sky130_fd_pr__res_generic_nd RN w 2.0 l 18.66 nx 14
snake 1 guard 0` gave the diffusion, its contacts and a local-interconnect strip 0.17 um tall at
each end, and no metal1: the ends could not take a via1 stub to the row's tracks as the
res_high_po units do.

Cause: in the kit's generator only the straight resistor (res_device) puts mcon over its end
contacts when `vias` is set; the snake (res_snake_device) draws the contact and its li strip only.

Attempts: one.

Fix: layout/kalvo_core.tcl puts a li pad over each end strip, then mcon, metal1, via1 and a
metal2 stub up to the net's metal3 track (VREF, r2a_0) over the tap ring. DRC zero in KLayout's
deck and in Magic, LVS match.
