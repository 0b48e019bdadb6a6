Kalvo design review table
=========================

The one review document of the project. Every round of review and every finding in it, with its
failing case, its severity, the fix (or why there is none) and the test or run that shows it
answered, or 'open' with why. "CI" below is ``.ci/run`` on a clean clone with an empty HOME
(``make test``: pytest, then ``signoff run`` on signoff/kalvo.toml and on each drawn leaf's own
configuration, signoff/kalvo_amp.toml, signoff/kalvo_bias.toml, signoff/kalvo_buf.toml and
signoff/kalvo_core.toml); figures quoted are from the CI run named in the section's head, at the
five corners of the locked limits: tt (3.3 V, 27 C), ss_cold (ss, 2.7 V, -20 C, res and cap
high), ff_hot (ff, 3.6 V, 85 C, res and cap low), ff_hot_2v7 (ff, 2.7 V, 85 C, res and cap low)
and ss_hot_2v7 (ss, 2.7 V, 85 C, res and cap high); mismatch rows on 30 fixed-seed samples at tt.
Since the second issue the core and the amplifier are drawn, and since round 8 the bias and the
buffer too; the whole reference simulates their extraction (capacitance only); the other leaves
are schematics.

Figures: CI run of commit bf9a7f7 (2026-12-25), unless another run is named; rounds 5 to 7 and the
grid name their runs. Rounds 1 to 3 were first answered on the CI runs of 7c44c2b and f7443d7; every
figure quoted below is the later run's.

Round 1: design review of the architecture (F1 to F15)
------------------------------------------------------

Held on the first plan by reading; the findings changed the architecture, where they are cited
as [Fn].

.. list-table::
   :header-rows: 1
   :widths: 8 8 40 30 14

   * - Finding
     - Severity
     - Failing case, and the fix
     - Test or run that answers it
     - Status
   * - F1 zero-TC point
     - serious
     - 5 uA in one pnp unit puts the zero-TC VREF near 1.18 V, 64-100 ppm/C after trim. Branch
       currents about 3 uA (R1 34.5 Ru, R2a 32, R3 4), zero-TC point set by the core sweep.
     - bench ``core`` (core alone, ideal amplifier): own row ``core_zero_tc`` at tt in both
       signoff/kalvo.toml and signoff/kalvo_core.toml (extracted core); ``tc_trimmed`` at the five
       corners
     - answered: 1200.0 mV at tt, on the extracted core in both configurations; tc_trimmed 40.1 ppm/C worst (ff_hot)
   * - F2 loop break needs two nodes
     - serious
     - OTA output and follower gate were one net. kalvo_amp has OUT and GATE; kalvo_open brings out
       A/INP, SNS/INN, OUT/GATE.
     - bench ``loop`` (T at OUT/GATE, h with INP and INN held, and now the closed loop in the same
       deck)
     - answered
   * - F3 noise through fully-on switches
     - moderate
     - The kit's fully-on nfet_g5v0d10v5 has negative thermal noise. The model's .noise deck is to
       replace the selected selector path by 4 Ron and say so.
     - bench ``model`` (benches/model.py): its .noise deck replaces the selected selector switch
       by a resistor of 4 Ron (Ron of that switch at its operating point; the one-hot selector has
       one switch in the path since L3, so 4 Ron is an upper bound) and says so; it prints the
       integrated noise, the res_high_po resistors' share, and counts the devices that read NaN
       (negative) noise, failing if one is a resistor, a core or an amplifier device
     - answered: noise 0.1-10 Hz 11.9 (ss_hot_2v7) uV rms, 10 Hz-1 MHz 351.7 (ff_hot_2v7) uV rms (worst corners), the
       res_high_po resistors 51-55 % of the noise power. Still NaN, off the VREF path: fully-on
       nfet_g5v0d10v5 pull-downs in three level shifters and one mux driver (counted, under
       3e-7 % of the total)
   * - F4 trim step arithmetic
     - serious
     - Steps ran 5.4-7.3 mV. The shunted segment is sized from the real sensitivity (now strings of
       1, 3 and 6 Ru, 0.667 Ru, with the 15-Ru ladder); kalvo.trim takes each code's step from the
       design ratios and the measured P and reads the neighbours.
     - own row ``trim_step`` (<= 6.8 mV), ``vref_trimmed`` (30 samples), pytest cases at the outer
       codes (tests/cases/trim)
     - answered: largest step 6.57 mV (ff_hot); trimmed 1197.3-1202.1 mV over 30 samples
   * - F5 phase margin with the pin load
     - serious
     - The INN pole ignored the tap's own resistance. Unity gain 0.4-0.8 MHz, pm the worse of test
       mode off and VREF routed.
     - bench ``loop``: row ``loop_stability``
     - answered: 51.5 deg worst (ff_hot), unity gain 0.45-0.77 MHz
   * - F6 untrimmed sigma
     - serious
     - The offset reaches VREF as (1 + G) Vos. Pair 1280 um2 a side; own row
       ``vref_untrimmed_sigma``.
     - ``vref_untrimmed`` and ``vref_untrimmed_sigma`` (30 samples)
     - answered: 1188.5-1220.9 mV over 30 samples; sigma 7.74 mV
   * - F7 pin error from loading A
     - serious
     - 80 nA into the pin moves VBE1. Ron <= 2 k on the VBE1 route; branch currents raised (L4).
     - bench ``testmode`` (``testmode_route``) and the DC trim bench (own rows ``vbe_pin_error``,
       ``vbe_pin_error_samples``)
     - answered: testmode_route 1.57 mV worst (ss_cold); VBE pin error 1.61 mV worst (ss_cold, code -8), 1.46 mV worst over the samples
   * - F8 start-up can leave the bias at zero
     - serious
     - kalvo_bias has its own start-up; the injector's disable needs vbn.
     - bench ``ramp``: ``bias_startup``, ``settle``, own row ``injector_off``
     - answered: settle 0.0002 % (ff_hot; fuse code -5 since L5), bias 0 %, injector 30.7 nA worst (ff_hot)
   * - F9 level shifters with VCCD absent
     - serious
     - Defined unpowered state out = 0, out_b = VDDA; VCCD-powered buffers after the bridges.
     - bench ``ramp_late``: own rows ``late_logic_supply_settle``, ``late_logic_supply_pin``
     - answered: with fuse code -5 (L5), settle 0.0001 % (tt) and TPIN 5.04 mV (ff_hot) worst
   * - F10 entering with VBE1 first
     - moderate
     - The pin's 10 pF pulls A down. The tester routes VREF first; the injector out-kicks the OTA's
       sink.
     - bench ``testmode`` (VREF first); the case entering on VBE1 recorded by bench ``vbe1_first``
       (no row)
     - answered; ``vbe1_first`` last run at tt, ss_cold, ff_hot with the first landing's amplifier
       (A to 26-40 mV, recovery 4.4-7.3 us), not run again with the second amplifier
   * - F11 charge on leaving
     - serious
     - A 1 ns gate edge dumps the VREF switch's charge on VREF. The switch's gates ramp in about
       1 us.
     - bench ``testmode``: row ``testmode_exit``
     - answered: 0.31 mV worst (tt)
   * - F12 exit dropped the override
     - minor
     - Exit keeps the override.
     - bench ``testmode`` pass 3: own row ``override_kept_on_exit`` (judged against VREF at the
       override's code with no route, L6); bench ``logic`` case "exit from VREF"; tb/tmctl_cosim.sp
     - answered: 0.311 mV worst (tt); logic bench 0 failures
   * - F13 faults in a drawn leaf
     - minor
     - A fault in a drawn leaf's schematic cannot move extracted figures. The OTA-swap fault patches
       the SPICE top; the layout fault patches the core's layout script.
     - faults ``ota_inputs_swapped`` (vref_untrimmed) and ``core_dummy_joined`` (lvs of
       signoff/kalvo_core.toml)
     - answered: both caught. The faults of the third issue also patch the SPICE or a schematic
       leaf: ``bias_bypass_rails_swapped`` the kalvo_bias schematic (rebuilt by the fault's build
       step), ``key_seven_bits`` the RTL
   * - F14 trim reach
     - minor
     - +7 reached only +34 mV. Reach >= +37 and <= -40 mV from code 0.
     - own rows ``trim_reach_up``, ``trim_reach_down``
     - answered: +42.2 / -41.5 mV worst (ss_cold)
   * - F15 h_amp of a mirror-loaded folded cascode
     - serious
     - h_amp about 0 dB. PMOS cascode current-source loads with bypassed gates; T0 >= 60 dB,
       h0 <= -6 dB.
     - bench ``loop``: own rows ``loop_gain_dc``, ``supply_gain_dc``
     - answered: T0 73.9 dB worst (ff_hot_2v7), h0 -19.7 dB worst (ss_cold)

Round 2: second review of the plan
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 8 40 30 14

   * - Case
     - Severity
     - Failing case, and the fix
     - Test or run that answers it
     - Status
   * - 1. Trimming the op-amp offset with a PTAT tap adds slope
     - serious
     - A die's offset reaches VREF as (1 + G) Vos; the PTAT trim leaves (1 + G) Vos dT/T of slope.
       4 of 30 samples over 60 ppm/C at the first landing (70.5 worst). Now L2.
     - own row ``tc_trimmed_samples`` (30 samples, tt)
     - answered: met at the tightened 40 ppm/C in the whole run of 4a05708 (2.9 to 37.3 ppm/C over the
       30 samples); see L2 and round 7 (C1)
   * - 2. Leaving test mode from a VBE route steps VREF
     - serious
     - kalvo_tmctl refuses an exit from a VBE route; the tester routes VREF first.
     - first own row ``exit_from_vbe_refused``; since L6 own rows ``exit_on_vbe_routes_vref`` and
       ``exit_on_vbe_pin``, and the logic bench's cases "exit on VBE1" and "exit on VBE2"
     - answered by L6: an exit sent on a VBE route now routes VREF
   * - 3. A route change needs a ninth clock
     - moderate
     - Every frame is nine TCK edges; the route change is break before make.
     - bench ``testmode``; tb/tmctl_cosim.sp
     - answered

Round 3: review of the first landing (L1 to L8)
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 8 40 30 14

   * - Finding
     - Severity
     - Failing case, and the fix
     - Test or run that answers it
     - Status
   * - L1 hot at low supply breaks the amplifier's headroom
     - serious
     - ff_hot_2v7: T0 29.7 dB, PSNA(0) -47.9 dB; ss_hot_2v7: h0 -3.6 dB. The PMOS bias unit is 8/4
       (overdrive about 0.25 V), loads 28/14, cascodes 40/4, vbpc from a diode of one eighth of the
       unit, the vbnc diode 0.42/8 (notes/amp-headroom-hot-low-supply.md,
       notes/vbnc-diode-hot.md).
     - the locked rows at ff_hot_2v7 and ss_hot_2v7: ``psna_dc``, ``loop_gain_dc``,
       ``supply_gain_dc``
     - answered: ff_hot_2v7: T0 73.9 dB, PSNA at DC -112.5 dB; ss_hot_2v7: h0 -26.8 dB, PSNA at DC -106.0 dB; worst over the five corners T0 73.9 dB, h0 -19.7 dB (ss_cold), PSNA at DC -101.3 dB (ss_cold)
   * - L2 the PTAT trim of a die's offset adds slope
     - serious
     - sigma(Vos) about 0.76 mV. Pair 1280 um2 a side (4 units of 80/4, drawn ABBA over BAAB),
       sinks at the kit's longest L, loads 392 um2 at a low gm. A pair of 1920 um2 a side gave
       0.48 mV but coupled the tail's supply ripple into the inputs (notes/pair-couples-supply.md).
     - own rows ``tc_trimmed_samples`` and ``amp_offset_sigma`` (bench ``amp_offset``: kalvo_amp
       with kalvo_bias alone, 30 samples)
     - answered for the die's TC: tc_trimmed_samples 37.3 ppm/C worst over the 30 samples against the
       tightened 40 ppm/C (whole run of 4a05708), after the zero-TC point was centred and the bow
       corrected (round 7); open for the offset: sigma(Vos) 0.544 mV against the tightened
       amp_offset_sigma of 0.3 mV, pending after three attempts (round 7, C4; notes/amp-offset-sigma.md)
   * - L3 the trim selector is a supply path of its own
     - serious
     - 15 on switches with gates on VDDA: PSNA at 100 kHz -39 dB where h/(1+T) gave -51 to -55 dB.
       One-hot selector: one on switch, the 15 off gates at VSS, the decoder on the RC-filtered VG.
     - own row ``psna_closed_vs_budget``: the loop bench closes the loop in its own deck and prints
       the largest gap between closed-loop PSNA and h/(1+T), 1 Hz to 1 MHz, every corner
     - answered: 1.94 dB worst (ss_cold), 0.70 dB best; psna_100k -53.6 dB worst (ss_hot_2v7). Open at one crossing (below).
       Round 7 (C4) found that the row holds at the kept amplifier because the on switch's gate path
       and the input pair's path cancel: open again for a selector gate quiet against VDDA
   * - L4 the pin error on the VBE1 route has no margin
     - serious
     - 1.91 mV at ss_cold, 2.08 mV at code -8. Branch currents about 3 uA, zero-TC point
       re-centred (notes/pin-error-margin.md).
     - the DC trim bench prints the VBE1 and VBE2 pin errors at codes 0 and -8: own rows
       ``vbe_pin_error`` (every corner) and ``vbe_pin_error_samples`` (30 samples)
     - answered: 1.61 mV worst (ss_cold, VBE1 at code -8), 1.46 mV worst over the 30 samples
   * - L5 the late-VCCD row cannot fail
     - moderate
     - ramp_late ties the fuse code to the level shifters' unpowered code.
     - ramp and ramp_late with fuse code -5 (bits 1011, fuse outputs on VCCD). ramp_late's own rows
       ``late_logic_supply_settle`` (VREF 20 us after VDDA against the untrimmed value it holds
       until VCCD), ``late_logic_trim_settle`` (20 us after VCCD against the final value) and
       ``late_logic_trim_step`` (the code arrived: VREF moves at least 20 mV down); the datasheet's
       Power-up section states that the trim holds from VCCD's arrival and settling counts from it
     - answered: settle 0.0001 %, trim settle 0 %, trim step -22.1 mV (ss_cold; the bound is
       own, about four of the smallest steps); ramp's ``settle`` 0.0002 % with code -5
   * - L6 the refused exit is judged against a VREF that is already wrong
     - moderate
     - exit_from_vbe_refused compared two readings with the same load error. kalvo_tmctl now
       answers an exit sent on a VBE route by routing VREF, break before make, and stays in test
       mode; a second exit leaves. The testmode bench judges every exit against VREF before test
       mode read with no route (pass 3 against VREF at the override's code with no route).
     - bench ``testmode``: own rows ``exit_on_vbe_routes_vref`` (VREF 20-60 us after the exit on
       VBE1 against VREF before entry; ``vref_on_vbe1_mv`` shows the load error it recovers from)
       and ``exit_on_vbe_pin`` (the pin carries VREF); bench ``logic`` (cases "exit on VBE1",
       "exit on VBE2"); tb/tmctl_cosim.sp slot 8
     - answered: VREF back within 0.003 mV (ff_hot_2v7) from 9.0 mV low on VBE1 (ss_cold); pin
       0.15 mV worst; logic bench 0 failures
   * - L7 irregular leaves typed out as grids
     - serious for a reader
     - kalvo_amp, kalvo_bias, kalvo_startup, kalvo_mux and kalvo_ls are now drawn in xschem (wires,
       VDDA at the top, reasons beside the devices); tools/schgen.py types out only kalvo_core's
       unit strings and kalvo_trimsel's switch and decoder array.
     - the drawn netlists equal the typed-out ones but for their sch_path line (netgen: circuits
       match uniquely); tests/test_schematics.py reads the drawn files (wires, a reason within
       200 units of each device, ports in the symbol's order)
     - answered
   * - L8 two review documents
     - minor
     - This document is the one review table; docs/ is gone.
     - this file
     - answered

Round 4: findings of the third issue (model, logic, flow, datasheet)
--------------------------------------------------------------------

Met while building the model, the controller's benches and flow, and the planted faults.

.. list-table::
   :header-rows: 1
   :widths: 8 8 40 30 14

   * - Finding
     - Severity
     - Failing case, and the fix
     - Test or run that answers it
     - Status
   * - M1 the architecture's first-order h(s) cannot hold model_match
     - serious for the model
     - h has a dominant pole near 50 Hz, a plateau, a rise from about 200 kHz and a notch near
       10 MHz; h0 (1 + s/z)/(1 + s/p) gave 2.6-3.6 dB. h of the second order fitted to 3 MHz
       (three attempts in notes/model-supply-gain-order.md); the bench keeps the first-order fit
       as figures.
     - row ``model_match`` at the five corners (bench ``model``); tests/test_model.py
     - answered: 1.47 dB worst (ss_cold)
   * - M2 the bias-bypass fault as the architecture names it fails no row
     - moderate
     - kalvo_bias's PMOS bypass returned to VSS moved PSNA at 100 kHz by about 18 dB, to -35.1 dB
       at worst: met. The fault planted is a slip of all four bypass capacitors onto the wrong
       rails: psna_100k fails (-29.7 dB, ss_hot_2v7) and so does model_match (8.5 dB), because most
       of the added supply gain takes a path that h, with the amplifier's inputs held, does not
       see (the loop bench's closed loop departs from h/(1+T) by 9 dB). The model's PSNA at
       100 kHz moves from -54.9 to -38.1 dB, not past -32 dB (three slips tried,
       notes/fault-bias-bypass.md).
     - faults ``bias_bypass_rails_swapped`` (psna_100k) and ``bias_bypass_rails_swapped_model``
       (model_match); own row ``model_psna_100k``
     - answered by S5 (round 5): both faults caught; the model's PSNA under this fault still
       misses -32 dB (-38.1 dB), which the model can not see; the fault that h carries,
       ``cc_to_vdda``, takes that part, and the pending row ``fault_bias_bypass_model_psna`` is gone
   * - M3 a reset net tied low from time 0 never resets in Icarus
     - minor
     - A constant RST_N gives no negedge event, so the controller's outputs stay unknown until the
       first TCK edge: the simulator's start-up race, not the controller's. The reset test drives
       RST_N as a tester does (notes/tmctl-reset-tied-low.md).
     - row ``logic_reset`` (bench ``logic``: four controllers, 16 looks, 112 bits)
     - answered: 0 unknown outputs
   * - M4 sky130hd's timing turns over with temperature
     - minor
     - At 1.60 V the registers are slowest cold and the override mux slowest hot, so the two
       corners the stock flow repairs (ss and ff at -40 C) do not bound the analog range. The flow
       repairs at those and flow/flow.py times four views (ss and ff at -40 and 100 C) on the
       routed design with its parasitics and a 5 % derate.
     - rows ``flow_violations``, ``flow_setup``, ``flow_hold`` (bench ``flow``)
     - answered: 0 violations, setup 8.08 ns, hold 0.233 ns
   * - M5 a figure in microvolts judged as a missing prefix
     - minor
     - VREF recovers within a few microvolts after the exit on VBE1, and the sign-off tool reads
       0.003 mV against a 1 mV limit as a figure printed without its unit's prefix. The bench
       names that figure in ``as_printed``, as the tool asks where the figure is right.
     - row ``exit_on_vbe_routes_vref``
     - answered (L6)

Round 5: review of the second landing (S1 to S6)
------------------------------------------------

Held on the clean-clone CI run of the second landing and on runs outside CI; the fixes are in
the fourth issue. Figures: the run named in each row.

.. list-table::
   :header-rows: 1
   :widths: 8 8 40 30 14

   * - Finding
     - Severity
     - Failing case, and the fix
     - Test or run that answers it
     - Status
   * - S1 solver tolerance coarser than the rows
     - serious
     - ngspice's default reltol (1e-3) let a 1.2 V node stop about 1 mV from the solution (tc at
       ff_hot stepped 0.17 to 0.34 mV between 50 and 55 C). Every configuration includes
       signoff/solver.toml, whose ``[spice]`` options set reltol 1e-5 (about 12 uV on 1.2 V); with
       the buffered output it also sets KLU with pivrel 0.5 and a 1 ms transient fallback for the
       operating point (B1 below). Cause and
       first runs: notes/solver-tolerance.md.
     - the record below: the sub-millivolt rows at tt at reltol 1e-5 (the whole run) and 1e-6
       (``signoff sim`` with a copy of signoff/kalvo.toml whose options read reltol=1e-6, kept
       outside the repository)
     - answered: at tt every sub-millivolt figure read the same at 1e-6 as at 1e-5 to its last printed
       digit: testmode exit 0.287 mV, override exit 0.286 mV, VBE-exit pin 0.057 mV, route error
       1.3015 mV, VREF_BUF route 0.118 mV; trim VREF 1199.95 mV, largest step 6.49 mV, VBE pin
       error 1.413 mV, reach +42.63 and -41.90 mV; tc 13.651 ppm/C for VREF and VREF_BUF;
       buf_dc 0.0023 mV, load DC 3.2e-5 mV, load settle 0.276 mV; the load step 3.846 against
       3.845 mV (1 uV). Earlier, on the last landed design at ff_hot, tc read 40.0794 ppm/C at
       both (notes/solver-tolerance.md). Runs: whole run of 408f5b5 (1e-5) and ``signoff sim``
       of the same benches at tt with reltol 1e-6 on the same commit
   * - S2 the start-up transient with the controller stops at one corner
     - serious
     - "time reversal ... in Icarus Shim VPI" in the ramp bench at ss, 3.6 V, 85 C (reproduced on
       9308fb6): d_cosim cut a step back to an output 1 ns after Icarus' time, and ngspice then
       went behind it. d_cosim's output delay is now 100 ns, longer than any controller bench's
       largest step (50 ns): notes/cosim-time-reversal.md. The same commit with only that change
       runs to its end.
     - ``make grid`` (benches/grid.toml): ramp, testmode and loop at tt, ss, ff, sf and fs, at
       2.7 and 3.6 V, at -20 and 85 C, with the passives at both ends for ss and ff: 28 corners,
       84 runs; record in "Grid" below
     - answered: all 84 runs ran to their end (``make grid`` on 408f5b5, 2026-12-26,
       doc/grid_record.txt)
   * - S3 psna_closed_vs_budget misses at a second point
     - moderate
     - The own row read 3.1 dB against 3 dB at a point outside CI besides the listed crossing.
       The grid includes the loop bench; every point where the row misses is listed with its
       figure on signoff/pending; the vbnc source's headroom is not changed in this issue.
     - ``make grid``, loop bench; "Grid" below
     - open: the row misses at six of the 28 grid points: 22.1 dB at ss, 2.7 V, 85 C, res/cap
       low (the listed crossing); 5.85 dB at ff, 2.7 V, -20 C, res/cap high; 4.73 dB at ff,
       3.6 V, -20 C, res/cap high; 4.11 dB at sf, 2.7 V, -20 C; 3.23 dB at sf, 3.6 V, -20 C;
       3.13 dB at ff, 2.7 V, -20 C (the review's 3.1 dB). PSNA itself is not judged there. On
       signoff/pending as ``grid_psna_closed_vs_budget``; the vbnc source's headroom is left
       for a later issue
   * - S4 an ammeter in the product
     - minor
     - spice/kalvo.spice held VISU, a 0 V source in the injector's supply lead. It is gone; the
       ramp bench reads the injector's current from its devices' drain currents.
     - row ``injector_off`` (bench ``ramp``)
     - answered: injector_off 20.9 nA at tt, 28.6 nA worst (ff_hot) against 100 nA, whole run of
       408f5b5
   * - S5 the model-moving fault asks more than the model can see
     - moderate
     - The swapped bias bypass stays (psna_100k, model_match); a slip that h carries is planted
       beside it: kalvo_amp's CC returned to VDDA, in schematic and layout script
       (notes/fault-bias-bypass.md). The pending row of the old fault's model PSNA is gone.
     - faults ``cc_to_vdda`` (psna_100k) and ``cc_to_vdda_model`` (model_psna_100k)
     - answered: both caught in the whole run of 408f5b5: cc_to_vdda by psna_100k (-14.6 dB at
       ss_cold, all five corners past -32 dB), cc_to_vdda_model by model_psna_100k (-15.0 dB at
       ss_cold, all five past)
   * - S6 a checkout path with capitals breaks the benches
     - minor
     - ngspice lowercases d_cosim's library path. The decks' copies of the SPICE levels
       (kalvo.decks.spice_copies) name the compiled controller as ./kalvo_tmctl.vvp, a link in
       the run folder, so the path that ngspice lowercases holds no capitals.
     - tests/test_tmctl_cosim.py, ``test_cosim_from_a_path_with_capitals`` (a checkout copied
       under a folder with capitals runs the co-simulation check)
     - answered: passes in the CI run of 19b6296 (2026-12-26)

Round 6: review of the plan for the ADC output (X1 to X5) and the buffered output's own findings
------------------------------------------------------------------------------------------------

X1 to X5 changed the architecture before the buffer was drawn. B1 and B2 were met while building
it. Figures: the whole run of signoff/kalvo.toml on 408f5b5 (2026-12-26), unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 8 8 40 30 14

   * - Finding
     - Severity
     - Failing case, and the fix
     - Test or run that answers it
     - Status
   * - X1 the additions break the locked supply current
     - serious
     - Buffer and correction would have brought 81.85 uA against 80 uA. The buffer is held to
       17 uA with its bias at tt; the ramp bench loads VREF_BUF with its 100 pF only, EN_BUF high.
     - row ``supply_current`` (bench ``ramp``, EN_BUF high); ``buf_wake`` prints the buffer's
       own current (on_ua)
     - answered: supply_current 68.36 uA at tt (limit 80 uA, budget 72 uA), whole run of 408f5b5; the
       buffer alone 16.5 uA at tt (buf_wake's on_ua, budget 17 uA); it rises to 25.1 uA at ff_hot,
       where the row does not bind (the specification states it at tt)
   * - X2 a correction current mirrored from VDDA is a supply path into the core
     - serious
     - The correction is built with no current and no path from VDDA: RB, Q1's base to VSS
       through 1.5 Ru (its base current lifts A), and RN, the top 3.4 Ru of R2a in n+ diffusion
       (G rises with T); both are core nodes to VSS or core resistors, with no trim of their own
       (notes/tc-curvature-bow.md).
     - own row ``psna_closed_vs_budget`` (bench ``loop``) with the correction in, at every corner;
       fault and layout checks of signoff/kalvo_core.toml on the drawn core
     - answered: psna_closed_vs_budget 2.42 dB worst (ss_cold, limit 3 dB), psna_100k and psna_dc met,
       whole run of 4a05708; the drawn core with RB and RN: SIGNOFF PASS (kalvo_core.toml, 10832 um2)
   * - X3 a plain follower cannot hold the buffer's rows at its current
     - serious
     - kalvo_buf: a native NMOS pair OTA with native cascodes and a cascoded PMOS mirror, and a
       native follower with a shunt PMOS in a local loop (a flipped voltage follower); the step
       rows at 0 to 20 uA, 5 mV and 1.2 mV at 2 us, at 20 pF and 1 nF (notes
       buf-local-loop-margin.md, buf-pair-output-resistance.md).
     - rows ``buf_load_step``, ``buf_load_settle``, ``buf_load_dc`` (bench ``buf_load``) and
       ``buf_loop`` (bench ``buf_loop``: the outer loop at 20 pF and 1 nF and the local loop)
     - answered: at the five corners (whole run of 408f5b5): load step 4.74 mV worst (ss_hot_2v7,
       limit 5), settled error at 2 us 0.66 mV worst (ss_hot_2v7, limit 1.2), DC load error
       6.4e-5 mV (limit 0.5); buf_loop's worst margin 60.2 deg (ff_hot_2v7, outer loop at 1 nF;
       limit 45)
   * - X4 the filter cannot settle in 100 us everywhere; the trim could read it early
     - moderate
     - No bypass switch; RF CF sized 20 to 60 us; the filter stays charged with the buffer off
       (its wake-up kick: notes/buf-wake-vf-kick.md); VREF_BUF settling row 300 us; the tester
       reads VREF_BUF only as a check, after the trim's last change.
     - rows ``buf_settle`` (bench ``ramp``), ``buf_wake`` and ``buf_off`` (bench ``buf_wake``);
       the tester's trim in transients (``make trim``, benches/tester_trim.py)
     - answered: buf_settle 169.3 us worst (ss_hot_2v7, limit 300 us); buf_wake 5.12 us worst
       (ss_cold, limit 10 us); buf_off 0.054 nA worst (ff_hot, limit 100 nA), whole run of
       408f5b5; ``make trim`` at tt on 90126a5: trim PASS, VREF 1199.95 mV at code 0, VREF_BUF on
       the pin -0.050 mV from VREF on the pin
   * - X5 TC rows below what the trim step allows
     - serious (for the plan's own rows)
     - The rows of the plan, in the order of the review: sigma(Vos) first, the zero-TC point's
       spread over the process, the bow, then the die's TC. Each part's share of a die's TC is the
       datasheet's TC budget, from the run.
     - own rows ``amp_offset_sigma`` (0.3 mV), ``core_zero_tc_corners`` (1194 to 1206 mV, every
       corner), ``tc_trimmed_corners`` (30 ppm/C), ``tc_bow`` (0.3 mV), ``tc_trimmed_samples``
       (tightened to 40 ppm/C); round 7
     - answered in part, whole run of 4a05708: tc_trimmed_corners 15.2 ppm/C worst (ff_hot; 40.1
       before), core_zero_tc_corners 1194.7 to 1201.5 mV, tc_trimmed_samples 37.3 ppm/C worst (60.1
       before): met; tc_bow 0.477 mV worst (ss_cold; 1.26 before) and amp_offset_sigma 0.544 mV:
       open, pending after three attempts each (C3, C4)
   * - B1 operating points and AC with the buffer in
     - serious
     - With kalvo_buf in, Newton, gmin and source stepping fail at some points, and ngspice's
       10 us transient fallback left VF charging (tc at ff_hot_2v7 stopped at 0 C; buf_dc
       sample 30 had no operating point); the loop bench's routed case gave noise above 3 kHz at
       ss_cold (pivots at pivrel 1e-3). Fix: KLU with pivrel 0.5 and a 1 ms fallback in
       signoff/solver.toml, the loop decks' guess VREF_BUF = 1.2 V; which device stops Newton was not
       found (notes/buf-op-and-ac-solver.md, notes/buf-dc-op-tolerance.md).
     - bench ``tc`` at ff_hot_2v7 and ``loop`` at ss_cold in the whole run; ``make grid``'s
       loop runs
     - answered: in the whole run of 408f5b5 tc runs at every corner (tc_trimmed
       40.08 ppm/C worst, ff_hot), buf_dc solves on all 30 samples (-0.566 to +0.485 mV), the loop
       bench at ss_cold gives 63.9 deg, buf_loop 60.2 deg worst; the grid's 28 loop runs all ran
   * - B2 a planted fault's patch no longer applied
     - moderate
     - The top's new ports (VREF_BUF, EN_BUF) moved the line that ota_inputs_swapped patches:
       the fault check failed with "1 out of 1 hunk FAILED" (whole run of 0139b43). The patch is
       made again on the new line; nothing in the product changed.
     - fault ``ota_inputs_swapped`` (vref_untrimmed)
     - answered: caught in the whole run of 408f5b5 by vref_untrimmed (no working point on 29 of 30
       samples)

Round 7: the curvature correction and the die's TC (C1 to C6)
--------------------------------------------------------------

Met while building the architecture's order item 5 (X2, X5). Figures: the whole run of
signoff/kalvo.toml on 4a05708 (2026-12-26), unless another run is named; analysis runs outside CI
are named with their design notes.

.. list-table::
   :header-rows: 1
   :widths: 8 8 40 30 14

   * - Finding
     - Severity
     - Failing case, and the fix
     - Test or run that answers it
     - Status
   * - C1 the pnps' XTI mismatch sets much of a die's TC
     - serious (for tc_trimmed_samples)
     - The kit draws XTI with IS (xti = 1.1 (1 + mm_is), 1.66 % for one unit): a VBE error zero near
       27 C, which a PTAT trim cannot see, about 14.3 uV/K of slope per sigma for Q1 (one unit) and
       Q2; beside it the amplifier's offset (38 uV/K a mV, 20.7 uV/K per sigma) and the residual
       (6.5 uV/K). The review's estimate held the offset alone. No fix inside the locked 3x3 array;
       the die's TC was met by centring the zero-TC point and correcting the bow (C2, C3), which took
       the nominal die's slope at tt from 12.3 to 3.3 uV/K (notes/tc-after-trim-mismatch.md).
     - own row ``tc_trimmed_samples`` (40 ppm/C); the datasheet's TC budget of a die
     - answered: 2.9 to 37.3 ppm/C over the 30 samples; the 30 schematic samples of the same seeds,
       whose draws fall on other instances, read 58.9 ppm/C worst (sample 13), so the margin is a
       draw of about 2.2 sigma
   * - C2 the zero-TC point moves with the resistor corner
     - serious (for tc_trimmed_corners)
     - At ff the zero-TC VREF sat 9 mV under tt's (1191.1 against 1196.8 mV, core with an ideal
       amplifier): the resistor card, through I1 and Q1's ikf roll-off; not the pnp card (0.3 mV)
       nor the amplifier. Q1's base current through RB is largest at ff and lifts its zero-TC point
       most; with RN the spread fell from 10.2 to 6.8 mV, centred on 1.198 V
       (notes/tc-zero-tc-over-process.md). The core bench now prints the zero-TC VREF at every
       corner from the taps' best lines (it printed the code-0 curve's peak, which is not the
       zero-TC VREF when the curve has a slope).
     - own rows ``tc_trimmed_corners`` (30 ppm/C), ``core_zero_tc_corners`` (within 6 mV of 1.200 V)
       and ``core_zero_tc`` (tt; also in signoff/kalvo_core.toml on the drawn core)
     - answered: box TC after trim 4.5 (tt), 8.7 (ss_cold, ss_hot_2v7) and 15.2 ppm/C (ff_hot,
       ff_hot_2v7); zero-TC VREF 1199.1 (tt), 1201.5 (ss) and 1194.7 mV (ff)
   * - C3 no fixed correction meets the bow's 0.3 mV at every corner
     - moderate
     - The card's concave curvature is partly cancelled by Q1's ikf term, whose size follows the
       resistor corner: the bow's quadratic term runs from -2.1e-4 to -4.1e-4 mV/K^2. Fitted to the
       three curves, the best fixed shape leaves 0.36 to 0.46 mV at the worst corner. Three attempts
       (a third pnp, RN alone, RB with RN at three sizes); kept RB 1.5 Ru and RN 3.4 Ru
       (notes/tc-curvature-bow.md).
     - own row ``tc_bow`` (bench ``tc``)
     - open, pending: 0.230 mV at tt, 0.460 mV at ff_hot, 0.477 mV at ss_cold (1.05, 0.75 and 1.26
       before)
   * - C4 the closed-loop row holds by a cancellation, and blocks a smaller offset
     - serious
     - psna_closed_vs_budget compares magnitudes: at the kept amplifier the trim selector's on gate
       (VG, VDDA through an 800 kHz filter) and the input pair's path (the bias current's 3.4 %/V
       on TAIL and vbnc, through the pair's gate capacitance into A and SNS) come to about twice
       h/(1+T) in anti-phase. A pair of 5120 um2 a side reached sigma(Vos) 0.294-0.296 mV in three
       attempts (a larger CC, a lead capacitor, equal source impedances) with PSNA, T0 and the phase
       margin held, and the row read 5.1 to 20.9 dB; a cascoded bias core lowered h and left the row
       failing (notes/amp-offset-sigma.md, notes/amp-pair-injection-closed-loop.md,
       notes/bias-cascode-lowers-h.md). Fix: the selector's gate on a level quiet against VDDA and
       the pair's path kept out of A and SNS, so that the row holds because the two agree.
     - own rows ``amp_offset_sigma`` (0.3 mV) and ``psna_closed_vs_budget``
     - open, pending: sigma(Vos) 0.544 mV, the amplifier unchanged; psna_closed_vs_budget 2.42 dB
       worst (ss_cold). The grid's six points past 3 dB (S3) may be this balance slipping; not checked
   * - C5 the trim step over 6.8 mV with the correction in
     - moderate
     - RN follows the resistor corner less than the poly and the base current adds to the voltage
       across Rbelow: code 0 reads 1209.3 mV at ff_hot and 1192.0 mV at ss_cold, and the largest
       step was 6.92 mV at ff_hot. The shunt's third string went from 6 to 4.5 Ru
       (notes/trim-step-after-correction.md).
     - own rows ``trim_step``, ``trim_reach_up``, ``trim_reach_down``
     - answered: largest step 6.68 mV (ff_hot), reach -40.72 and +41.35 mV (ss_cold); the pytest
       reach cases, the arithmetic's prediction with fixed readings, list -39.2 mV as a miss
   * - C6 a 30-sample figure depends on the order of the instances
     - minor
     - The kit draws one random number an instance in netlist order: the same seeds give other
       dies when a leaf is extracted or a device is added (the same amplifier read 0.294 to
       0.356 mV with its instances reordered; tc_trimmed_samples 58.9 ppm/C on the schematics and
       37.3 ppm/C on the extractions). A row on 30 samples is a draw with about 13 % of scatter in
       its sigma.
     - the rows with samples
     - noted: the notes give each such figure with its netlist and commit

Round 8: review of the buffered output's landing (R1 to R5) and of the plan for the drawn IP (Y1 to Y6)
-------------------------------------------------------------------------------------------------------

R1 to R5 and Y3 to Y6 were repaired in the architecture's order item 6, before the drawing; D1 to
D3 were met while building them. Y1, Y2 and Y5 belong to the drawn top (order item 7, the next
issue). Figures: the whole run of signoff/kalvo.toml on e6435e7 (2026-12-26; the CI run of 40a05eb,
the same circuits, gave the same figures), with kalvo_core,
kalvo_amp, kalvo_bias and kalvo_buf extracted, unless another run is named; the grid's are
``make grid`` on 0e7c1af, whose drawn buffer is the one before 018508c (the X node's wiring); the grid was not run again after it (doc/grid_record.txt).

.. list-table::
   :header-rows: 1
   :widths: 8 8 40 30 14

   * - Finding
     - Severity
     - Failing case, and the fix
     - Test or run that answers it
     - Status
   * - R1 EN_BUF's edges kick VREF
     - serious
     - On the whole IP, EN_BUF's rise lifted VREF by 18.0 mV and its fall by 4.3 mV at tt (15 to
       23 mV in the review): kalvo_buf's switches joined the shared VBP and VBN to gate lines
       held at the rails, and MPCA/MPCB's 1 pF of gate sat on VBPC. Fix: VBP, VBPC and VBN reach
       the buffer through about 1 MOhm of res_high_po and 2.3 pF of MIM each (2.3 to 3.3 us); the
       gates stay on the filtered lines; EN cuts the currents at the devices' sources (MTS,
       MSKS, MPVS) and CC through a transmission gate. No filter carries DC current, so the
       shared lines sit at the same voltage in both modes (notes/buf-en-kick.md).
     - own rows ``buf_toggle_vref`` (1 mV) and ``buf_toggle_wake`` (10 us), bench
       ``buf_toggle`` on the whole IP; planted fault ``buf_gate_line_unfiltered`` (the gate line
       joined back to VBN with no filter) fails ``buf_toggle_vref``
     - answered: VREF moves 0.11 (ss_cold) to 0.28 mV (ff_hot_2v7); VREF_BUF within 0.1 % 2.2 (ff_hot) to 8.2 us (ff_hot_2v7) after the rise; the fault reads 2.12 mV at tt (scratch copy of 515fa10). Supply current with the buffer on 67.25 uA at tt (own row supply_current_buf_on, 72 uA)
   * - R2 a bias device leaves saturation inside the range
     - serious
     - At ss, 2.7 V, 85 C, res low the vbnc source MP3 kept 0.28 V of VSD (VDSAT 0.34 V) and
       psna_closed_vs_budget read 22.1 dB. Fix: a low-voltage cascode bias: MP3 on its own
       low-overdrive line VBPW (MP7 32/4, fed by MN8 4/16), feeding a replica of the OTA's
       cascodes (MN3 8/8) over MN7 (0.8/20, the sinks' L, below saturation), so that vbnc follows
       the folding sinks' VDSAT. The loop bench prints the least VDS - VDSAT over the current
       sources and cascodes of kalvo_bias, kalvo_amp and kalvo_buf, selected by one rule a block
       (their gate nets; benches/headroom.py, with tests) on schematic and extracted netlists
       alike (notes/crossing-ss-hot-rc-low.md, notes/ngspice-headroom-probe.md).
     - own row ``bias_headroom`` (50 mV, bench ``loop``); ``make grid``
     - answered at the five corners: bias_headroom 59.7 mV (ff_hot_2v7, kalvo_amp's folding sink) to 110.6 mV; MP3 saturated at every grid point; psna_closed_vs_budget 1.98 (tt) to 2.78 dB (ff_hot). Grid: psna_closed_vs_budget past 3 dB at three of 28 points (3.92 dB at ss 2.7 V 85 C res/cap low, was 22.1; 3.76 at ff 2.7 V -20 C res/cap high; 3.46 at ss 3.6 V 85 C res/cap low), bias_headroom under 50 mV at three (27.6 and 38.3 mV, kalvo_buf's cascode MNCA; 49.4 mV, kalvo_amp's folding sink): open, on signoff/pending (grid_psna_closed_vs_budget, grid_bias_headroom); and the locked model_match misses at ff_hot and ff_hot_2v7 (3.58 and 3.53 dB) since this repair, pending with its attempts
   * - R3 the buffer cannot sink
     - moderate
     - buf_load's sweep started at 0 uA. The buffer sinks 8.75 uA within 0.5 mV at ss_cold (12.5
       at tt, 18.75 at ff_hot), so no circuit change: the sweep now runs from 5 uA sunk to 50 uA
       sourced and the bench prints both limits; the datasheet gives them.
     - own row ``buf_load_dc`` over the new sweep; buf_load's sink_ua and source_ua
     - answered: buf_load_dc 0.00026 mV worst (ss_cold) from 5 uA sunk to 50 uA sourced; sink limit at 0.5 mV 8.5 uA (ss_cold) to 20 uA (ff_hot), source limit 227 uA (ss_cold) to 1000 uA or more (ff_hot, the sweep's end)
   * - R4 supply current over the range not stated
     - moderate
     - The datasheet gave tt only. Fix: a generated table, typical and largest over the five
       corners and the grid, with the buffer on (ramp) and off (testmode, 40 us after EN_BUF
       fell), each naming its run.
     - the datasheet's "Supply current" table (tools/datasheet.py); testmode's idd_on_ua and
       idd_off_ua; tools/grid_summary.py now keeps every printed figure of a grid run
     - answered: 67.3 uA typical with the buffer on, 51.1 uA off; 43.6 to 109.2 uA on over the five corners, 40.0 to 119.7 uA over the grid (datasheet, Supply current)
   * - R5 the buffer relaxes while its input charges
     - moderate
     - CC's switch was a PMOS alone with its body at VDDA, off below OUT of about 1.3 V, so while
       VF was low the outer loop had no dominant pole and relaxed. Fix kept: CC through a
       transmission gate: no relaxation at any corner, the buffer slews once VF passes about
       0.5 V and then tracks. Not met: the native pair and its tail work only above VF of about
       0.5 V (VF is about 0.46 V at 20 us at tt), VCN follows the lagging output, and a ramp lag
       of about 19 mV at 20 us needs an outer loop near 500 kHz that the current, noise and 1 nF
       margin budgets do not leave. Four attempts in notes/buf-start-up-tracking.md.
     - own row ``buf_track`` (10 mV, bench ``ramp``)
     - open, pending: buf_track 18.8 mV (ff_hot) to 682.1 mV (ss_cold), limit 10 mV; no relaxation at any corner
   * - Y1 the drawn top and the simulated top could differ
     - (not accepted as stated)
     - kalvo_analog, kalvo_ana with the three loop pairs joined, for the drawn top's LVS.
     - the next issue (order item 7)
     - open: the top cell is not drawn yet
   * - Y2 the integrator's views match no layout
     - serious
     - Views named for drawn cells (kalvo_analog, kalvo_tmctl).
     - the next issue: signoff's lef check on kalvo_analog
     - open: no view is built yet
   * - Y3 kalvo_bias's own row would fail a correct drawing
     - moderate
     - The row is the bias's start-up on the block alone, current 20 us after a 10 us ramp within
       5 % of its final value, with no absolute window.
     - signoff/kalvo_bias.toml, row ``bias_startup_alone`` (bench bias_startup), on the extracted
       block
     - answered: bias_startup_alone 0.0 % at tt, ss_cold and ff_hot (signoff run signoff/kalvo_bias.toml, SIGNOFF PASS, on 2901fa8); the whole IP's bias_startup 0.73 % worst (ss_cold)
   * - Y4 cutting a mirror output at its drain still kicks the line
     - moderate
     - The filters of R1 carry whatever charge EN moves; EN cuts at the sources behind them, and
       no gate line is switched.
     - R1's rows and fault
     - answered with R1
   * - Y5 the top's straps are judged only at 100 kHz
     - moderate
     - The core and amplifier on their own VSS strap, VREF shielded, the hold-down's current
       limited; R1's row on the extracted top.
     - the next issue
     - open: the top cell is not drawn yet
   * - Y6 route 4 with the buffer off drives the pin to 0 V
     - moderate
     - kalvo_mux's fourth gate is S3 AND EN (a 3.3 V NAND and inverter inside the mux), so route 4
       with the buffer off leaves the pin undriven. The row's figure is the pin's move under
       route 4 beyond its own decay into 10 MOhm || 10 pF: a pin at 0 V cannot tell an undriven
       pin from one held at VSS (notes/mux-route4-buffer-off.md).
     - testmode bench pass 5 (EN_BUF low, route 4, VBE1, an exit on VBE1): own row
       ``testmode_route4_off`` (50 mV); its VBE1 read joins ``testmode_route``, its exit
       ``exit_on_vbe_routes_vref`` and ``exit_on_vbe_pin``
     - answered: route4_off_pin_mv 0.012 (ff_hot) to 0.17 mV (ss_cold); the VBE1 read after it within testmode_route (1.71 mV worst, ss_cold); the mux before the fix read 210.1 mV at tt
   * - D1 the drawn bias carried 10 % less current than its schematic
     - moderate
     - The matched drawing splits MN2 into 2/4 fingers (MN1's unit) and MP1/MP2 into 4/4 fingers;
       the kit's models are binned by finger width, so K and the current moved (V(RS_TOP) 0.1218
       against 0.1348 V at tt, the whole IP 60.85 against 68.77 uA). LVS merges parallel fingers
       and cannot see it. Fix: the schematic shows the drawn fingers and RS's units are 1.41/15.9
       (were 1.41/17) in both (notes/bias-layout-units-current.md).
     - bias_startup on the extracted block and the schematic: 0.12826 and 0.12839 V on RS at tt
     - answered
   * - D2 psna_closed_vs_budget's balance moves with each netlist
     - serious (as C4)
     - The row holds while the closed loop's extra supply paths stay in a window (k between 1.71
       and 2.41 in (1 - k) h/(1+T)); the drawn bias's units took it to 3.17 dB at ff_hot, and
       extracting the bias moved it by up to 1.3 dB. MN7 went from 0.65/20 to 0.8/20 to hold the
       five corners. The cause is C4's; no bias sizing held every grid point
       (notes/crossing-ss-hot-rc-low.md).
     - own row ``psna_closed_vs_budget``; ``make grid``
     - answered at the five corners: 1.98 (tt) to 2.78 dB (ff_hot); open on the grid: three grid points, 3.46 to 3.92 dB (R2 above); model_match, the model against the transistors, misses at ff_hot and ff_hot_2v7 (3.58, 3.53 dB; the fit adds about 0.8 dB), pending
   * - D3 the buffer's wiring beside VF slowed its wake
     - moderate
     - The first clean drawing of kalvo_buf woke in 37 us at tt: VF, 1.2 MOhm behind RF, had 67 fF
       to VREF_BUF and 74 fF to DA. The pair's gate lines went off the cells, contacts over 40 %
       of each finger, DB's tracks over the B units only (notes/buf-layout-vf-coupling.md).
     - rows ``buf_wake`` and ``buf_toggle_wake`` on the extracted buffer
     - answered: buf_wake 2.2 to 4.8 us, buf_toggle_wake 2.2 to 8.2 us (ff_hot_2v7) on the extracted buffer
   * - D4 the buffer's cascodes side by side, not interdigitated
     - minor
     - "The drawn IP" asks for kalvo_buf's mirror and cascodes interdigitated. The mirror MPA/MPB is
       one A B B A cell; the cascode pairs MPCA/MPCB and MNCA/MNCB are matched pairs side by side,
       mirrored about the axis, because interleaving them puts an NA column beside an OUT column
       (the amplifier's note "Interdigitated cascodes put OUT next to LEFT"). The input pair has no
       row-end dummies (the amplifier's has).
     - LVS and the buffer's rows on the extracted block (signoff/kalvo_buf.toml)
     - noted: the cascodes' mismatch enters buf_dc_samples, met

Round 9: the documents against the rows (V1)
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 8 40 30 14

   * - Finding
     - Severity
     - Failing case, and the fix
     - Test or run that answers it
     - Status
   * - V1 documents overclaimed
     - moderate
     - buf_loop, buf_psna_band and buf_wake hold only at their benches' load and off time; RST_N
       at power-up, reset from VBE routes and TCK's corner were unstated or wrong. The datasheet
       now states them.
     - none: documents only
     - answered

Grid
----

``make grid`` (benches/grid.toml, outside CI): the benches with the controller (ramp, testmode)
and the loop bench at every process (tt, ss, ff, sf, fs) at 2.7 and 3.6 V and at -20 and 85 C,
and for ss and ff with the passives at the other end as well: 28 corners, 84 runs. Record:
doc/grid_record.txt, ``make grid`` on commit 0e7c1af, 2026-12-26 (design review, S2, S3 and R2),
with kalvo_core, kalvo_amp, kalvo_bias and kalvo_buf extracted; every printed figure of each run is
kept (tools/grid_summary.py). Every run ran to its end; none stopped with an error. The earlier
record (408f5b5) is in the file's history; earlier grid runs, with their failures
(notes/buf-op-and-ac-solver.md): on 0139b43, stopped by hand after 60 of 84 runs; on 90126a5 every
run ran but one.

- ramp: buf_track misses at all 28 points (R5, pending). Supply current 40.0 to 119.7 uA with the
  buffer on: above 80 uA at nine hot or low-resistance points, which the row does not bind (the
  specification states it at tt; supply_current_buf_on likewise).
- testmode: every row met at the 28 points, route 4 with the buffer off included.
- loop: psna_closed_vs_budget past 3 dB at three points (3.92 dB at ss 2.7 V 85 C res/cap low,
  3.76 dB at ff 2.7 V -20 C res/cap high, 3.46 dB at ss 3.6 V 85 C res/cap low; six points up to
  22.1 dB before R2), bias_headroom under 50 mV at three (27.6 mV at ss 2.7 V 85 C res/cap low and
  38.3 mV at sf 2.7 V 85 C, kalvo_buf's cascode MNCA; 49.4 mV at sf 2.7 V -20 C, kalvo_amp's
  folding sink). Both on signoff/pending (grid_psna_closed_vs_budget, grid_bias_headroom).

Crossings
---------

Each block's shortest bench, once outside CI, at corners that the specification's ranges allow
beyond the locked five (benches/crossings.toml, ``make crossings``; ``make crossings`` on commit aac7d5d, 2026-12-25, with the extracted core and amplifier of that commit (the amplifier before its mirrors were interdigitated)). Slow and cold at
3.6 V with VCCD at 1.6 V (the level shifters' hardest case); the passives against the transistors
(res and cap high with ff, low with ss).

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Crossing
     - core: zero-TC VREF
     - loop: T0, pm, h0
     - loop: closed vs h/(1+T)
     - psna: DC, 100 kHz, 10 MHz
     - trim: pin error, reach, step
     - ramp, ramp_late: settle, injector, TPIN
     - testmode: route, exit
   * - ss_cold_3v6 (ss, 3.6 V, -20 C, res/cap high, VCCD 1.6 V)
     - 1198.6 mV
     - 83.1 dB, 63.2 deg, -26.3 dB
     - 0.96 dB
     - -109.6, -57.3, -43.0 dB
     - 1.58 mV, +42.2/-41.5 mV, 6.42 mV
     - 0.0001 %, 17 nA, 3.0 mV
     - 1.54 mV, 0.34 mV
   * - ff_hot_rc_high (ff, 3.6 V, 85 C, res/cap high)
     - 1196.6 mV
     - 76.5 dB, 62.0 deg, -32.5 dB
     - 1.57 dB
     - -109.0, -55.9, -42.5 dB
     - 1.59 mV, +42.0/-41.4 mV, 6.39 mV
     - 0.0001 %, 21 nA, 4.6 mV
     - 1.36 mV, 0.36 mV
   * - ff_hot_2v7_rc_high (ff, 2.7 V, 85 C, res/cap high)
     - 1196.6 mV
     - 75.4 dB, 62.7 deg, -26.7 dB
     - 2.04 dB
     - -102.3, -55.2, -42.0 dB
     - 1.62 mV, +42.0/-41.4 mV, 6.39 mV
     - 0.0001 %, 19 nA, 4.1 mV
     - 1.38 mV, 0.32 mV
   * - ss_cold_rc_low (ss, 2.7 V, -20 C, res/cap low)
     - 1207.7 mV (the row is tt only)
     - 83.5 dB, 54.8 deg, -21.9 dB
     - 1.21 dB
     - -105.9, -57.3, -39.2 dB
     - 1.25 mV, +43.4/-42.6 mV, 6.61 mV
     - 0 %, 24 nA, 2.4 mV
     - 1.21 mV, 0.22 mV
   * - ss_hot_2v7_rc_low (ss, 2.7 V, 85 C, res/cap low)
     - 1207.7 mV (the row is tt only)
     - 71.9 dB, 50.6 deg, -24.3 dB
     - **22.1 dB: misses 3 dB**
     - -96.3, -39.2, -40.7 dB
     - 1.25 mV, +43.4/-42.6 mV, 6.61 mV
     - 0 %, 29 nA, 2.9 mV (supply current 88 uA: the row binds at tt only)
     - 1.08 mV, 0.18 mV

Every locked row these benches print holds at every crossing. One own row misses at one crossing:
``psna_closed_vs_budget`` at ss_hot_2v7_rc_low, 22.1 dB against 3 dB, with PSNA itself at -96.3 dB
at DC and -39.2 dB at 100 kHz. Cause and three recorded attempts: notes/crossing-ss-hot-rc-low.md
(the vbpc diode went from 1/4 to 2/4 for it, which mended h0 there, +0.04 -> -24.3 dB; the vbnc
source MP3 then still left saturation, so the folding nodes rode VDDA). Since R2 (round 8) MP3 is
saturated there and the row reads 3.92 dB at the same point of the grid (make grid on 0e7c1af);
the crossings were not run again. Listed: open, in signoff/pending's row
``grid_psna_closed_vs_budget``; it is not one of the locked corners, so no CI row judges it.
