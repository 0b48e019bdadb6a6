# Kalvo review table

Each finding of the Kalvo design review of the architecture, and the test or run that shows it
answered, or 'open' with why. Runs named "CI" are `signoff run signoff/kalvo.toml` in .ci/run;
figures quoted are from the CI run on a clean clone of commit 03497ec unless another run is named. The second review's cases
are in the Kalvo design review, second round (doc/design_review.rst).

| Finding | Answered by | Status |
|---|---|---|
| F1 zero-TC point | bench `core` (core alone, ideal amplifier, -20..85 C): row `core_zero_tc` 1195-1205 mV at tt; branch current 2.3 uA (R1 = 44 Ru). Rows `tc_trimmed` at three corners | answered at tt (1201.1 mV); tc_trimmed 27.9 ppm/C worst (ss_cold) |
| F2 loop break needs two nodes | `kalvo_amp` has OUT and GATE; spice/kalvo.spice defines `kalvo_open` (A/INP, SNS/INN, OUT/GATE) and `kalvo`; bench `loop` breaks OUT/GATE and holds INP/INN for h(s) | answered |
| F3 noise through fully-on switches | the model's .noise deck (replaces the selected trimsel path by 4 Ron) | open: the model is not built yet (pending `model`) |
| F4 trim step arithmetic | shunt 1 Ru and 5 Ru strings (notes/trim-step-too-large.md); kalvo.trim takes each code's step from the design ratios and measured P and reads the neighbours; rows `trim_step` (<= 6.8 mV), `vref_trimmed` (30 samples); pytest cases at the outer codes (tests/cases/trim) | answered: largest step 6.49 mV (ff_hot), trimmed 1197.5-1202.7 mV over 30 samples |
| F5 phase margin with the pin load | bench `loop`: `pm_deg` is the worse of test mode off and VREF routed to 10 MOhm || 10 pF; trimsel pole 17-19 MHz (4 Ron <= 8.2 k) | answered: 57.9 deg worst (ff_hot) |
| F6 untrimmed sigma | pair 640 um2 a side, mirror and loads sized by the kit's sigma(VT) (notes/untrimmed-sigma.md); own row `vref_untrimmed_sigma` (<= 10 mV, statistic sigma over 30 samples) | answered at tt (9.66 mV, CI run of commit 03497ec) |
| F7 pin error from loading A | bench `testmode`: `route_err_mv` (VBE1 route into 10 MOhm read against A before test mode); mux Ron <= 1.1 k at ss_cold | answered: 1.91 mV worst (ss_cold), against the 1.6 mV budget: within the 2 mV limit, over budget |
| F8 start-up can leave the bias at zero | `kalvo_bias` has its own start-up; the injector's disable needs vbn (MSB in series); bench `ramp`: rows `bias_startup`, `settle`, own row `injector_off` | answered: settle 0.0001 %, bias 0 %, injector 93 nA worst (ff_hot) |
| F9 level shifters with VCCD absent | `kalvo_ls` weak pull on the VDDA side (notes/ls-unpowered-state.md); VCCD-powered buffers after the bridges (spice/kalvo_tmctl.spice); bench `ramp_late` (VCCD 100 us late): own rows `late_logic_supply_settle`, `late_logic_supply_pin` | answered |
| F10 entering with VBE1 first | bench `testmode` and the tester's trim route VREF first; the injector's kick exceeds the OTA's 10 uA sink | answered; the case entering on VBE1 is recorded by bench `vbe1_first` (no row; `signoff sim signoff/kalvo.toml vbe1_first --corner tt,ss_cold,ff_hot`, 2026-12-25): A falls to 26-40 mV, VREF to 0.12-0.17 V, and the loop recovers within 1 mV in 4.4-7.3 us, the injector out-kicking the OTA's sink |
| F11 charge on leaving | `kalvo_mux` slows the VREF switch's gates to >= 0.96 us; bench `testmode` pass 2 exits straight from the VREF route; row `testmode_exit` | answered: exit move 0.33 mV worst (tt) |
| F12 exit dropped the override | kalvo_tmctl keeps the override across exit; bench `testmode` pass 3 prints `override_exit_mv` (0 at tt) after a +1 override; tb/tmctl_cosim.sp checks it at the RTL | answered |
| F13 faults in a drawn leaf | the OTA-swap fault patches the SPICE top (tests/faults/ota_inputs_swapped.patch) | answered; the layout fault waits for the drawn core |
| F14 trim reach | bench `trim` measures VREF at +7 and -8: own rows `trim_reach_up` (>= 37 mV), `trim_reach_down` (<= -40 mV) at 27 C at each corner's process and supply | answered at every corner (+41.9 / -41.4 mV worst, ss_cold) |
| Second review, case 2 (exit from a VBE route) | kalvo_tmctl refuses an exit from a VBE route; bench `testmode` sends one from VBE1: own row `exit_from_vbe_refused` (VREF moves 0 mV; it sits 9.4 mV low while VBE1 is loaded, tt, so an accepted exit would step it) | answered |
| F15 h_amp of a mirror-loaded folded cascode | NMOS mirror at the folding nodes, PMOS cascode loads with bypassed gates; bench `loop` prints `t0_db` and `h0_db`: own rows `loop_gain_dc` (>= 60 dB), `supply_gain_dc` (<= -6 dB) | answered at every corner (60.4 dB worst at ff_hot, -11.3 dB worst at ss_cold) |
