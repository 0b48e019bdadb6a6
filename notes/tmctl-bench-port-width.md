# Logic bench: a select wire narrower than the controller's SEL only warns in Icarus

Seen: with rtl/kalvo_tmctl.sv's SEL widened to [3:0] for the fourth route (8'h14, VREF_BUF), the
logic bench and the reset test still compiled and ran with their 3-bit SEL wires. iverilog printed
"warning: Port 5 (SEL) of module kalvo_tmctl expects 4 bit(s), given 3" into the logs, and
tb/logic.py gave figures: failures = 40, all in the case "every route from every route", where
the old bench sent 8'h14 as a near-route byte that the model ignored (VBE2 kept, SEL 100) while
the controller routed VREF_BUF and the bench's wire saw SEL[2:0] = 000. The reset test gave
unknown_outputs = 0 from looks at 7 of the 8 output bits: SEL[3] was never looked at.

Cause: Icarus connects a port of another width by truncating or padding it and only warns. A
bench that never sends 8'h14 would have passed with SEL[3] unseen, and the reset test counts only
the bits it is given.

Attempts: none needed past reading the compile log.

Fix: the bench, the model and the reset test take SEL[3:0] (SEL[3] the VREF_BUF route; the reset
test counts 8 bits a look, RESET_BITS 128), and tb/logic.py now treats that warning as a failed
compile: no figure, exit 1 (tests/test_logic.py, a copy of the bench with a 3-bit SEL wire).
