* kalvo_tmctl_sim: the test-mode controller kalvo_tmctl (rtl/kalvo_tmctl.sv) in ngspice.
*
* The RTL runs in Icarus Verilog through XSPICE d_cosim (ivlng), compiled to
* $ROOT/build/rtl/kalvo_tmctl.vvp by `make build/rtl/kalvo_tmctl.vvp` (rtl/rtl.mk). ngspice
* lowercases that path, so no deck runs it from there: the sign-off tool links the .vvp into each
* deck's run folder and names the link, and the command benches do the same through
* kalvo.decks.spice_copies (design review, S6); the checkout's path may then hold capitals.
* Inputs: adc_bridge against VSS with ONE threshold, 0.8 V (half the lowest VCCD, 1.6 V). A band
* between in_low and in_high makes the bridge pass "unknown" on every edge, and Verilog counts
* both 0->x and x->1 as a posedge: each TCK edge would clock the RTL twice.
* Outputs: dac_bridge (0 / 1.8 V) into a buffer of two CMOS inverters powered from VCCD and VSS,
* so that the outputs follow VCCD: with VCCD at 0 V they are at 0 V (Kalvo architecture,
* Blocks, kalvo_ls).
* An RTL that was never reset holds unknown values, which d_cosim does not pass on: its outputs
* read 0 V, like the reset state. Benches must reset it.
*
* Timing: adc_bridge delays 1 ns, dac_bridge edges 1 ns (the XSPICE defaults, written out
* below), 1 ns more for RST_N through the gate below. The Verilog time unit is 1 ns: the RTL sees
* its inputs on a 1 ns grid.
* d_cosim's output delay is 100 ns, longer than the largest time step of any bench that carries
* the controller (50 ns, tran's TMAX, which defaults to its TSTEP): a bench must keep its steps
* below it. An output then always lies within one delay of the accepted step that found it, so
* d_cosim never cuts that step back to the output's time. Such a cut, with the default 1 ns, let
* ngspice reject the shortened step after Icarus had run to the output and accept a point behind
* Icarus' time: "time reversal ... in Icarus Shim VPI", the run void (design note "d_cosim time
* reversal in the supply ramp"). The outputs follow the RTL 100 ns late, against a TCK half period
* of 0.5 us or more.
*
* Bit order: the Icarus shim maps a vector port MSB first, so TRIM and the outputs are listed
* TRIM3..TRIM0, SEL3..SEL0 and CODE3..CODE0 on the d_cosim instance.
*
* Ports: VCCD VSS supply; TCK TDI RST_N TRIM0..3 inputs; SEL0..3 CODE0..3 outputs (SEL3 routes
* VREF_BUF).

.subckt kalvo_tmctl_sim VCCD VSS TCK TDI RST_N TRIM0 TRIM1 TRIM2 TRIM3
+ SEL0 SEL1 SEL2 SEL3 CODE0 CODE1 CODE2 CODE3

* Input bridges: logic 1 above 0.8 V, 0 below (VCCD 1.6-1.95 V); no unknown band (see above).
Ain [%vd(TCK VSS) %vd(TDI VSS) %vd(RST_N VSS) %vd(TRIM3 VSS) %vd(TRIM2 VSS) %vd(TRIM1 VSS)
+ %vd(TRIM0 VSS)] [d_tck d_tdi d_rst_pin d_trim3 d_trim2 d_trim1 d_trim0] kalvo_tmctl_adc
.model kalvo_tmctl_adc adc_bridge (in_low=0.8 in_high=0.8 rise_delay=1n fall_delay=1n)

* Reset held from t = 0: d_cosim hands Icarus every input's time-0 value before the RTL's
* processes run, so an RST_N already low at t = 0 makes no negedge and the RTL would stay
* unknown (and read as 0 V). The RTL sees RST_N OR (t < 1 ns): high for the first nanosecond,
* then the pin's own level, so a reset held from power-up resets it at about 3 ns. A pin held
* high from t = 0 leaves the RTL unreset, as in silicon.
Vstart n_start VSS PWL(0 1.8 1n 1.8 1.1n 0)
Astart [%vd(n_start VSS)] [d_start] kalvo_tmctl_adc
Arst [d_rst_pin d_start] d_rst_n kalvo_tmctl_or
.model kalvo_tmctl_or d_or (rise_delay=1n fall_delay=1n)

* The RTL. Inputs and outputs in the module's port order, vectors MSB first.
Artl [d_tck d_tdi d_rst_n d_trim3 d_trim2 d_trim1 d_trim0]
+ [d_sel3 d_sel2 d_sel1 d_sel0 d_code3 d_code2 d_code1 d_code0] kalvo_tmctl_rtl
.model kalvo_tmctl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/kalvo_tmctl.vvp"] delay=100n

* Output bridges: 0 / 1.8 V against VSS, into the buffers below.
Aout [d_sel0 d_sel1 d_sel2 d_sel3 d_code0 d_code1 d_code2 d_code3]
+ [%vd(b_sel0 VSS) %vd(b_sel1 VSS) %vd(b_sel2 VSS) %vd(b_sel3 VSS) %vd(b_code0 VSS)
+ %vd(b_code1 VSS) %vd(b_code2 VSS) %vd(b_code3 VSS)] kalvo_tmctl_dac
.model kalvo_tmctl_dac dac_bridge (out_low=0 out_high=1.8 out_undef=0.9 t_rise=1n t_fall=1n)

* VCCD buffers, two inverters per output (stage 1 b_x -> n_x, stage 2 n_x -> X).
* Every device is the kit's minimum length; the load is one level-shifter input (a few fF),
* so minimum width is enough. The PMOS is twice the NMOS width to balance the edges.
* Drain and source areas: 0.29 um contacted diffusion times W; perimeters 2 (W + 0.29).

* SEL0
XN1S0 n_sel0 b_sel0 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stage 1 pull-down, minimum W
XP1S0 n_sel0 b_sel0 VCCD VCCD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stage 1 pull-up, 2x W for PMOS mobility
XN2S0 SEL0   n_sel0 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stage 2 pull-down, drives one LS input
XP2S0 SEL0   n_sel0 VCCD VCCD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stage 2 pull-up from VCCD: 0 V out with VCCD off
* SEL1
XN1S1 n_sel1 b_sel1 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stage 1 pull-down, minimum W
XP1S1 n_sel1 b_sel1 VCCD VCCD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stage 1 pull-up, 2x W for PMOS mobility
XN2S1 SEL1   n_sel1 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stage 2 pull-down, drives one LS input
XP2S1 SEL1   n_sel1 VCCD VCCD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stage 2 pull-up from VCCD: 0 V out with VCCD off
* SEL2
XN1S2 n_sel2 b_sel2 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stage 1 pull-down, minimum W
XP1S2 n_sel2 b_sel2 VCCD VCCD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stage 1 pull-up, 2x W for PMOS mobility
XN2S2 SEL2   n_sel2 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stage 2 pull-down, drives one LS input
XP2S2 SEL2   n_sel2 VCCD VCCD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stage 2 pull-up from VCCD: 0 V out with VCCD off
* SEL3
XN1S3 n_sel3 b_sel3 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stage 1 pull-down, minimum W
XP1S3 n_sel3 b_sel3 VCCD VCCD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stage 1 pull-up, 2x W for PMOS mobility
XN2S3 SEL3   n_sel3 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stage 2 pull-down, drives one LS input
XP2S3 SEL3   n_sel3 VCCD VCCD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stage 2 pull-up from VCCD: 0 V out with VCCD off
* CODE0
XN1C0 n_code0 b_code0 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stage 1 pull-down, minimum W
XP1C0 n_code0 b_code0 VCCD VCCD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stage 1 pull-up, 2x W for PMOS mobility
XN2C0 CODE0   n_code0 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stage 2 pull-down, drives one LS input
XP2C0 CODE0   n_code0 VCCD VCCD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stage 2 pull-up from VCCD: 0 V out with VCCD off
* CODE1
XN1C1 n_code1 b_code1 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stage 1 pull-down, minimum W
XP1C1 n_code1 b_code1 VCCD VCCD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stage 1 pull-up, 2x W for PMOS mobility
XN2C1 CODE1   n_code1 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stage 2 pull-down, drives one LS input
XP2C1 CODE1   n_code1 VCCD VCCD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stage 2 pull-up from VCCD: 0 V out with VCCD off
* CODE2
XN1C2 n_code2 b_code2 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stage 1 pull-down, minimum W
XP1C2 n_code2 b_code2 VCCD VCCD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stage 1 pull-up, 2x W for PMOS mobility
XN2C2 CODE2   n_code2 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stage 2 pull-down, drives one LS input
XP2C2 CODE2   n_code2 VCCD VCCD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stage 2 pull-up from VCCD: 0 V out with VCCD off
* CODE3
XN1C3 n_code3 b_code3 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stage 1 pull-down, minimum W
XP1C3 n_code3 b_code3 VCCD VCCD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stage 1 pull-up, 2x W for PMOS mobility
XN2C3 CODE3   n_code3 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stage 2 pull-down, drives one LS input
XP2C3 CODE3   n_code3 VCCD VCCD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stage 2 pull-up from VCCD: 0 V out with VCCD off

.ends kalvo_tmctl_sim
