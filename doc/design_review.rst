Kalvo design review, second round
=================================

Cases from a second reading of the plan and the specification, kept where they held for the
plan. Each names the run or file that answers it.

1. Trimming the op-amp offset with a PTAT tap adds slope
   A die's offset Vos reaches VREF as (1 + G) Vos; the trim cancels it at 27 C with a PTAT step,
   which leaves (1 + G) Vos (dT / T) of slope over -20..85 C. The tc bench ran only the nominal
   die. The project's own row ``tc_trimmed_samples`` now runs the tc bench on 30 fixed-seed
   mismatch samples at tt: 4 of 30 exceed 60 ppm/C, the worst 70.5 ppm/C (CI run of commit
   03497ec), so the case holds.
   Still open and listed (signoff/pending): sigma(Vos) is to fall to about 0.5 mV with the
   amplifier's layout.

2. Leaving test mode from a VBE route steps VREF by several mV
   The 10 MOhm load on E2 or A raises the branch current, and VREF, while routed; exit removes it.
   Fixed: kalvo_tmctl accepts exit only from the VREF route or no route (an exit from VBE1 or VBE2
   is ignored), and the tester routes VREF and lets it settle first. The testmode bench measures
   the exit move from the exit frame's last TCK edge.

3. A route change needs a ninth clock
   Fixed: every frame is nine TCK rising edges, eight data bits MSB first and a ninth that
   completes the frame and is not shifted in; the route change opens all switches on the eighth
   edge and closes the new one on the ninth. The RTL header, kalvo.serial and every bench use it.
