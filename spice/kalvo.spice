* Kalvo: trimmed 1.200 V Kuijk bandgap reference, the hand-written SPICE levels above the leaves.
*
* kalvo_ana  the analog IP with its seven level-shifter inputs (SEL0..2, CODE0..3, VCCD-level)
*            and the three loop connections as port pairs: A/INP, SNS/INN, OUT/GATE.
* kalvo_open kalvo_ana with the test-mode controller (RTL in Icarus through d_cosim): the whole IP
*            with the loop pairs brought out, for the loop and h(s) benches [F2].
* kalvo      the product top: kalvo_open with one net on each loop pair. Every other bench uses it.
*
* The leaves (kalvo_core, kalvo_trimsel, kalvo_amp, kalvo_bias, kalvo_startup, kalvo_mux, kalvo_ls)
* are xschem schematics; the sign-off tool supplies their netlists, so they are not included here.
* Ports of kalvo: VDDA VSS analog supply and its only ground; VCCD 1.8 V logic supply; VREF the
* reference; TPIN the test pin (high impedance out of test mode); TRIM0..3 the fuse code (two's
* complement, TRIM3 the sign); RST_N TCK TDI the controller's reset, serial clock and data.

.include kalvo_tmctl.spice

.subckt kalvo_ana VDDA VSS VCCD VREF TPIN SEL0 SEL1 SEL2 CODE0 CODE1 CODE2 CODE3 A INP SNS INN OUT GATE
* Core: R1-A-Q1 and R2a-segment-R3-E2-Q2; taps T0..T15 of the trim segment go to the selector.
Xcore VREF A E2 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VSS kalvo_core
* Trim selector: the tap {~C3,C2,C1,C0} reaches SNS; only the OTA's input current flows in it.
Xtrim T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 SNS C0 C1 C2 C3 VDDA VSS kalvo_trimsel
* OTA, CC and native follower; OUT and GATE apart so that the loop can be broken there.
Xamp INP INN OUT GATE VREF VBP VBPC VBN VBNC VDDA VSS kalvo_amp
* Bias generator with its own start-up.
Xbias VBP VBPC VBN VBNC VDDA VSS kalvo_bias
* Start-up injector into GATE. VISU is a 0 V ammeter in its supply lead: the ramp bench reads the
* injector's settled current through it (it has no effect on the circuit).
VISU VDDA VDDA_SU 0
Xsu GATE VREF VBP VBN VDDA_SU VSS kalvo_startup
* Test mux: VREF, A (VBE1) and E2 (VBE2) to TPIN; PMOS gates from the shifters' out_b.
Xmux VREF A E2 TPIN S0 S0B S1 S1B S2 S2B VDDA VSS kalvo_mux
* Level shifters, 1.8 V to 3.3 V, one a bit; unpowered state out = 0, out_b = VDDA [F9].
Xls0 SEL0 S0 S0B VCCD VDDA VSS kalvo_ls
Xls1 SEL1 S1 S1B VCCD VDDA VSS kalvo_ls
Xls2 SEL2 S2 S2B VCCD VDDA VSS kalvo_ls
Xls3 CODE0 C0 C0B VCCD VDDA VSS kalvo_ls
Xls4 CODE1 C1 C1B VCCD VDDA VSS kalvo_ls
Xls5 CODE2 C2 C2B VCCD VDDA VSS kalvo_ls
Xls6 CODE3 C3 C3B VCCD VDDA VSS kalvo_ls
.ends kalvo_ana

.subckt kalvo_open VDDA VSS VCCD VREF TPIN TRIM0 TRIM1 TRIM2 TRIM3 RST_N TCK TDI A INP SNS INN OUT GATE
Xana VDDA VSS VCCD VREF TPIN SEL0 SEL1 SEL2 CODE0 CODE1 CODE2 CODE3 A INP SNS INN OUT GATE kalvo_ana
Xtm VCCD VSS TCK TDI RST_N TRIM0 TRIM1 TRIM2 TRIM3 SEL0 SEL1 SEL2 CODE0 CODE1 CODE2 CODE3 kalvo_tmctl_sim
.ends kalvo_open

.subckt kalvo VDDA VSS VCCD VREF TPIN TRIM0 TRIM1 TRIM2 TRIM3 RST_N TCK TDI
Xopen VDDA VSS VCCD VREF TPIN TRIM0 TRIM1 TRIM2 TRIM3 RST_N TCK TDI A A SNS SNS OUT OUT kalvo_open
.ends kalvo
