# Core layout: R2a of 31.4 Ru stopped the drawing

Seen: with the curvature correction in kalvo/core.toml (r2a_units = 31.4, of which r2a_nd_ru =
3.4 in n+ diffusion), `make all` stopped at layout/kalvo_core.tcl: Magic printed `expected integer
but got "15.7"` and wrote no GDS.

Cause: the script took r2a_units as the count of res_high_po units in R2a and halved it for the
two sides of the row. R2a is now counted in Ru at 27 C and its top 3.4 Ru is one n+ diffusion
resistor (RN), so only r2a_units - r2a_nd_ru of it are poly units.

Attempts: one; the row's slot count and R2a's string follow from the poly units only.

Fix: the script reads r2a_nd_ru, nd_w_um and nd_sheet_ohm, draws r2a_units - r2a_nd_ru = 28
poly units in the row (an error if that is not whole or RN is missing), and RN apart, from VREF
to r2a_0. It reads rb_units too and errs unless it is whole units or whole units and a half.
DRC zero, LVS match (108 devices, 20 ports), core_zero_tc 1199.1 mV on the extraction at tt.
