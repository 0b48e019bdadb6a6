* Kalvo: trimmed 1.200 V Kuijk bandgap reference, the hand-written SPICE levels above the leaves.
*
* kalvo_ana  the analog IP with its eight level-shifter inputs (SEL0..3, CODE0..3 and EN_BUF,
*            VCCD-level) and the three loop connections as port pairs: A/INP, SNS/INN, OUT/GATE.
* kalvo_open kalvo_ana with the test-mode controller (RTL in Icarus through d_cosim): the whole IP
*            with the loop pairs brought out, for the loop and h(s) benches [F2].
* kalvo      the product top: kalvo_open with one net on each loop pair. Every other bench uses it.
*
* The leaves (kalvo_core, kalvo_trimsel, kalvo_amp, kalvo_bias, kalvo_startup, kalvo_buf, kalvo_mux,
* kalvo_ls) are xschem schematics; the sign-off tool supplies their netlists, so they are not
* included here.
* Ports of kalvo: VDDA VSS analog supply and its only ground; VCCD 1.8 V logic supply; VREF the
* reference; TPIN the test pin (high impedance out of test mode); TRIM0..3 the fuse code (two's
* complement, TRIM3 the sign); RST_N TCK TDI the controller's reset, serial clock and data;
* VREF_BUF the buffered, filtered copy of VREF for the column ADC references; EN_BUF its enable
* (VCCD domain; low, or VCCD absent: buffer off, VREF_BUF held at VSS).

.include kalvo_tmctl.spice

.subckt kalvo_ana VDDA VSS VCCD VREF TPIN SEL0 SEL1 SEL2 CODE0 CODE1 CODE2 CODE3 A INP SNS INN OUT GATE
+ SEL3 EN_BUF VREF_BUF
* Core: R1-A-Q1 and R2a-segment-R3-E2-Q2; taps T0..T15 of the trim segment go to the selector.
Xcore VREF A E2 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VSS kalvo_core
* Trim selector: the tap {~C3,C2,C1,C0} reaches SNS; only the OTA's input current flows in it.
Xtrim T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 SNS C0 C1 C2 C3 VDDA VSS kalvo_trimsel
* OTA, CC and native follower; OUT and GATE apart so that the loop can be broken there.
Xamp INP INN OUT GATE VREF VBP VBPC VBN VBNC VDDA VSS kalvo_amp
* Bias generator with its own start-up.
Xbias VBP VBPC VBN VBNC VDDA VSS kalvo_bias
* Start-up injector into GATE.
Xsu GATE VREF VBP VBN VDDA VSS kalvo_startup
* Output buffer: the filter RF CF from VREF, then the unity-gain buffer to VREF_BUF; EN/ENB from
* the eighth level shifter (its unpowered state: off, VREF_BUF held at VSS).
Xbuf VREF VREF_BUF EN ENB VBP VBPC VBN VBNC VDDA VSS BUF_OUT BUF_OUT BUF_X BUF_X kalvo_buf
* Test mux: VREF, A (VBE1), E2 (VBE2) and VREF_BUF to TPIN; PMOS gates from the shifters' out_b.
* Route 4 closes only while the buffer is on (S3 AND EN inside the mux; design review, Y6), so S3B
* is left open.
Xmux VREF A E2 VREF_BUF TPIN S0 S0B S1 S1B S2 S2B S3 EN VDDA VSS kalvo_mux
* Level shifters, 1.8 V to 3.3 V, one a bit (the fourth route's select and EN_BUF too); unpowered
* state out = 0, out_b = VDDA [F9].
Xls0 SEL0 S0 S0B VCCD VDDA VSS kalvo_ls
Xls1 SEL1 S1 S1B VCCD VDDA VSS kalvo_ls
Xls2 SEL2 S2 S2B VCCD VDDA VSS kalvo_ls
Xls3 CODE0 C0 C0B VCCD VDDA VSS kalvo_ls
Xls4 CODE1 C1 C1B VCCD VDDA VSS kalvo_ls
Xls5 CODE2 C2 C2B VCCD VDDA VSS kalvo_ls
Xls6 CODE3 C3 C3B VCCD VDDA VSS kalvo_ls
Xls7 SEL3 S3 S3B VCCD VDDA VSS kalvo_ls
Xls8 EN_BUF EN ENB VCCD VDDA VSS kalvo_ls
.ends kalvo_ana

.subckt kalvo_open VDDA VSS VCCD VREF TPIN TRIM0 TRIM1 TRIM2 TRIM3 RST_N TCK TDI A INP SNS INN OUT GATE
+ VREF_BUF EN_BUF
Xana VDDA VSS VCCD VREF TPIN SEL0 SEL1 SEL2 CODE0 CODE1 CODE2 CODE3 A INP SNS INN OUT GATE
+ SEL3 EN_BUF VREF_BUF kalvo_ana
Xtm VCCD VSS TCK TDI RST_N TRIM0 TRIM1 TRIM2 TRIM3 SEL0 SEL1 SEL2 SEL3 CODE0 CODE1 CODE2 CODE3 kalvo_tmctl_sim
.ends kalvo_open

.subckt kalvo VDDA VSS VCCD VREF TPIN TRIM0 TRIM1 TRIM2 TRIM3 RST_N TCK TDI VREF_BUF EN_BUF
Xopen VDDA VSS VCCD VREF TPIN TRIM0 TRIM1 TRIM2 TRIM3 RST_N TCK TDI A A SNS SNS OUT OUT
+ VREF_BUF EN_BUF kalvo_open
.ends kalvo
