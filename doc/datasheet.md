# Kalvo datasheet: trimmed 1.200 V bandgap reference, SKY130, 3.3 V analog domain

Kalvo is a trimmed 1.200 V Kuijk bandgap reference IP for the 3.3 V analog domain of a SKY130
image-sensor chip. It feeds the column ADC references through its buffered, filtered output
VREF_BUF, and sits beside the pixel timing logic, so its main figure is its supply-noise attenuation (PSNA):
-50 dB or lower at DC and -32 dB or lower at 100 kHz at every corner, on the extracted core. A
4-bit fuse code trims VREF at 27 C; a serial-unlocked test mode brings VREF, VBE1 and VBE2 to a
test pin, so that the production tester can measure and trim each die, and the buffered output
VREF_BUF, so that it can check it.

The results section below is written by `make datasheet` from one whole sign-off run and names
that run; the plots in doc/plots/ are drawn by the same command and carry the run's name in
their footer. The rest of this sheet is fixed text, kept with the design.

## Block diagram

```
 VDDA ─┬──────────────┬───────────────────────────┬─────────────┐
   kalvo_bias ─vb*─> kalvo_amp: OTA ─OUT═GATE─> follower ─> VREF (top of core) ─> VREF pin
   (own start-up)    INP═A ^   ^ INN═SNS                    │           │
                           │   └── kalvo_trimsel <── taps T0..T15 ┤     │
   kalvo_startup ─kick─> GATE      ^ C[3:0]      kalvo_core: R1-A-Q1 ; R2a-segment-R3-E2-Q2
                                   │             Q1 x1, Q2 x8 (3x3 common centroid)
 VREF ─ RF ─┬─ VF ─> kalvo_buf: OTA + follower with a local loop ─> VREF_BUF pin (column ADCs)
            CF                 ^ EN, ENB <── kalvo_ls <── EN_BUF (VCCD)
            VSS
 VCCD: kalvo_tmctl (RTL) ─> kalvo_ls x8 (1.8->3.3 V) ─> S[3:0], C[3:0] ─> kalvo_mux ─> TPIN
        TCK TDI RST_N TRIM[3:0]                  (VREF, VBE1 = A, VBE2 = E2, VREF_BUF)
```

- **kalvo_core**: two diode-connected pnp_05v5 (W0p68L0p68), Q1 one unit and Q2 eight units
  around it in a 3x3 common-centroid array, under res_high_po strings R1 (34.5 units), R2
  (31.4 units above a trim segment of 0.62 unit with 16 taps) and R3 (4 units); about 3 uA a
  branch. Its curvature correction draws no current of its own: Q1's base goes to VSS through
  RB (1.5 units), so that its base current lifts VREF most when cold, and the top 3.4 units of
  R2 are n+ diffusion (res_generic_nd), whose higher TC makes the PTAT gain rise with
  temperature; together they cancel most of VREF's bow and centre the zero-TC point over the
  process.
- **kalvo_amp**: folded-cascode OTA in g5v0d10v5 devices with a PMOS input pair (4 x 80/4 um a
  side, common centroid), a 40 x 40 um cap_mim_m3_1 from its output to VSS for the dominant pole,
  and a native 5 V NMOS source follower driving the core.
- **kalvo_bias**: beta multiplier with its own start-up; PMOS bias lines bypassed to VDDA, NMOS
  lines to VSS.
- **kalvo_startup**: sources current into the follower's gate while VREF is below about 1.0 V or
  no bias current flows; off (under 100 nA) once the core runs.
- **kalvo_trimsel**: one-hot selector of the 16 taps to the OTA's inverting input; only the OTA's
  input current flows through it.
- **kalvo_mux**: four transmission gates to TPIN, from VREF, VBE1, VBE2 and VREF_BUF, one for
  each select S[3:0]; the VREF switch's edges are slowed to 0.5 us or more, so that leaving test
  mode does not step VREF.
- **kalvo_buf**: the output buffer: a res_high_po filter RF and a MIM capacitor CF from VREF to
  VF (a time constant of about 20 to 60 us over the corners, no bypass switch), then a unity-gain
  buffer whose output stage has a local loop, so that VREF_BUF holds its value under the column
  ADCs' load steps. EN_BUF low turns it off and holds VREF_BUF at VSS; the filter stays charged.
- **kalvo_ls** (9): 1.8 V to 3.3 V level shifters, one for each select, code bit and EN_BUF,
  with a defined state when VCCD is absent (no route, code 0, buffer off).
- **kalvo_tmctl**: the test-mode controller, SystemVerilog on VCCD, on the kit's sky130hd cells;
  its outputs are the one-hot select SEL[3:0] (VREF, VBE1, VBE2, VREF_BUF) and the code
  CODE[3:0].

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDDA | supply | 2.7-3.6 V | analog supply |
| VSS | ground | 0 V | the only ground |
| VCCD | supply | 1.6-1.95 V | logic supply of the controller and the level shifters' inputs |
| VREF | output | analog | 1.200 V after trim; load up to 2 pF, no DC current (the filter's and buffer's input) |
| VREF_BUF | output | analog | buffered, filtered copy of VREF for the column ADC references: 20 pF to 1 nF to VSS (100 pF nominal), DC from 5 uA sunk to 50 uA sourced; held at VSS while EN_BUF is low |
| EN_BUF | input | VCCD | buffer enable, active high; low, or VCCD absent: the buffer is off (100 nA or less) and VREF_BUF is held at VSS |
| TPIN | inout | analog | test pin; open (undriven) when test mode is off and when VCCD is absent |
| TRIM[3:0] | input | VCCD | fuse code, two's complement; 0 (unblown) selects the centre tap |
| RST_N | input | VCCD | controller reset, active low, asynchronous; held low from power-up until VCCD is up |
| TCK | input | VCCD | serial clock from the tester |
| TDI | input | VCCD | serial data, MSB first, sampled on TCK rising |

## Operating conditions

| Quantity | Range |
|---|---|
| VDDA | 2.7 to 3.6 V |
| VCCD | 1.6 to 1.95 V |
| Temperature | -20 to 85 C |
| VREF load | up to 2 pF, no DC current |
| VREF_BUF load | 20 pF to 1 nF to VSS, DC from 5 uA sunk to 50 uA sourced |
| Test pin load (tester) | 10 MOhm in parallel with 10 pF |
| TCK (tester) | up to 333 kHz in the benches (one TCK must outlast the VREF switch's slowed opening, which is longest at ss_hot_2v7) |

The five sign-off corners: tt (3.3 V, 27 C, VCCD 1.8 V), ss_cold (ss, 2.7 V, -20 C, resistors
and capacitors high, VCCD 1.6 V), ff_hot (ff, 3.6 V, 85 C, low, VCCD 1.95 V), ff_hot_2v7 (ff,
2.7 V, 85 C, low, VCCD 1.95 V) and ss_hot_2v7 (ss, 2.7 V, 85 C, high, VCCD 1.6 V). Mismatch rows
run 30 fixed-seed samples at tt.

### Supply current

<!-- BEGIN supply current, generated by tools/datasheet.py (make datasheet); do not edit by hand -->
Current from VDDA and VCCD together, settled, test mode off. Corners: signoff run signoff/kalvo.toml on 520e12f, 2026-12-27 03:21 UTC (OPEN). Grid: make grid on commit 0e7c1af (doc/grid_record.txt),
28 points of process, supply (2.7, 3.6 V), temperature (-20, 85 C) and passives. Buffer on: the ramp
bench, 250-300 us after the 10 us supply ramp, VREF_BUF into 100 pF; buffer off: the testmode bench
before its fifth key, 40 us after EN_BUF fell. The specification binds 80 uA at tt, 3.3 V, 27 C only;
the bias current follows the resistor corner (res low, hot: highest).

| | Buffer on | Buffer off |
|---|---|---|
| Typical (tt, 3.3 V, 27 C) | 67.3 uA (testmode: 67.5) | 51.1 uA |
| Largest of the five corners | 109.2 uA (ff_hot) | 83.2 uA (ff_hot) |
| Least of the five corners | 43.6 uA (ss_cold) | 33.0 uA (ss_cold) |
| Largest over the grid | 119.7 uA (ss_3v6_hot_rc_low) | 90.5 uA (ss_3v6_hot_rc_low) |
| Least over the grid | 40.0 uA (ff_2v7_cold_rc_high) | 30.7 uA (ff_2v7_cold_rc_high) |
<!-- END supply current -->

## Power-up

VDDA and VCCD may come in either order. The controller has no reset of its own. RST_N must be held
low from power-up until VCCD is up (the chip's power-on reset) and never tied high; without that
reset SEL, the override and the lock come up unknown. The bias generator and the start-up injector
bring VREF up within 20 us of a 10 us VDDA ramp at every corner (start-up plot below). The fuse
code reaches the core through level shifters powered from VCCD: **while VCCD is absent the code
reads 0 (the untrimmed centre tap) and the test pin stays open**. The trim therefore holds from
VCCD's arrival: VREF settles first to its untrimmed value, within 20 us of VDDA, and then to its
trimmed value within 20 us of VCCD reaching its level. A system that needs the trimmed VREF must
count the settling from the later of the two supplies. The benches ramp and ramp_late show both
orders with fuse code -5 (rows settle, late_logic_supply_settle, late_logic_trim_settle,
late_logic_trim_step and late_logic_supply_pin).

## The buffered output (VREF_BUF, EN_BUF)

VREF is a high-impedance node that can source no DC current, and it carries about 350 uV rms of
noise from 10 Hz to 1 MHz, which every column ADC would see at once (row noise). VREF_BUF is its
filtered, buffered copy: RF CF filter VREF's noise above a few kilohertz, and the buffer drives
the ADCs' reference lines. VREF itself, and its rows, are the same with the buffer on or off.

- **EN_BUF high**: the buffer runs (its current is within the supply-current row at tt, read with
  the buffer on and VREF_BUF loaded by its capacitor only; the table under Operating conditions
  gives it over the range). After the supply ramp VREF_BUF settles within 300 us, the filter's
  charge through RF at the slowest corner (row buf_settle). While the filter charges, in the first
  tens of microseconds, VREF_BUF lags VF: the buffer's native input pair works only above VF of
  about 0.5 V (row buf_track, unmet: 18.8 to 682 mV from 20 us; design review R5).
- **DC load**: VREF_BUF moves 0.5 mV or less from 5 uA sunk to 50 uA sourced at every corner (row
  buf_load_dc). Measured limits at 0.5 mV (buf_load bench, the CI run of 40a05eb): sink 8.5 uA
  at ss_cold, 12.75 uA at tt and ss_hot_2v7, 19 to 20 uA at ff; source 227 uA at ss_cold, 270 uA at
  ss_hot_2v7, 365 uA at ff_hot_2v7, 901 uA at tt, 1000 uA or more at ff_hot (the sweep's end).
  At the ends of this range the buffer's loops have far less than 45 deg of phase margin, and
  VREF_BUF rings after a load step: 50 uA sourced into 20 pF, and 5 uA sunk into 1 nF at ss_cold,
  fail buf_loop.
- **Supply rejection**: into 20 pF VREF_BUF's supply rejection near 10 MHz is above -32 dB at
  ss_hot_2v7 (that case fails buf_psna_band, which holds into 100 pF).
- **EN_BUF's edges** move VREF by 0.28 mV at most (row buf_toggle_vref, limit 1 mV): the buffer's
  bias lines reach it through RC filters of 2.3 to 3.3 us and EN cuts its currents behind them.
- **EN_BUF low, or VCCD absent** (the level shifter's unpowered state reads low): the buffer draws
  100 nA or less (row buf_off) and an NMOS holds VREF_BUF at VSS. VF stays charged. After a
  power-down of 80 us or less VREF_BUF is back within 0.1 % in 10 us or less once EN_BUF rises
  (rows buf_wake and buf_toggle_wake); after a longer one it is not, because EN_BUF's rise kicks
  VF by a few millivolts, which then decays through RF CF: a 400 us power-down fails the 10 us.
- The tester reads VREF_BUF on TPIN through the fourth route (0x14) as a check after the trim
  (below); the trim itself reads VREF, VBE1 and VBE2.

## Trim and test mode

### Serial frames
The controller is reset by RST_N low (release it while TCK is low). Reset opens every switch at
once. From a VBE route VREF then moves by several millivolts while it recovers from the pin's load
(that case fails testmode_exit), so leave test mode by 0x3A, or reset only from the VREF, VREF_BUF
or no route. A frame is exactly nine TCK rising edges: on edges 1 to 8 TDI is shifted in, MSB
first; edge 9 completes the frame (TDI is not sampled). The first frame after reset is compared
with the 8-bit key as a whole: a match unlocks; anything else blocks every later frame until the
next reset. Unlocked, each frame is a command:

| Frame | Command | Effect (on the frame's 9th edge) |
|---|---|---|
| 0xB2 | key | first frame after reset (or after an exit): unlocks |
| 0x10 | route none | all switches open |
| 0x11 | route VREF | VREF to TPIN |
| 0x12 | route VBE1 | node A (Q1's emitter) to TPIN |
| 0x13 | route VBE2 | node E2 (Q2's emitters) to TPIN |
| 0x14 | route VREF_BUF | the buffered output VREF_BUF to TPIN |
| 0x2n | trim override | the core uses code n (4-bit two's complement) instead of TRIM |
| 0x30 | drop override | the core uses TRIM again |
| 0x3A | exit | from the VREF route, the VREF_BUF route or none: opens the mux and locks (the override stays, so leaving never steps VREF). From a VBE route: routes VREF instead and stays in test mode; a second exit leaves |
| other | - | ignored |

A route change, to any of the five routes, opens every switch on the frame's 8th edge and closes
the new one on its 9th, so no two routes are ever closed together (break before make, one TCK);
an exit from the VREF or VREF_BUF route opens its switch on the 9th edge. Only reset or 0x30
clears the override.

### Production trim (make trim)
1. Reset, send the key, **route VREF first** (the pin then starts above node A, so routing VBE1
   cannot pull A down), read VREF on the pin after 100 us.
2. Route VBE1, read it after 150 us; route VBE2, read it after 150 us. Each reading into
   10 MOhm || 10 pF lies within 2 mV of the node (row testmode_route).
3. Compute the code with the product arithmetic (kalvo.trim: the step of each code from the
   core's ratios and the measured PTAT term), load it as the override (0x2n), route VREF, and
   read the neighbouring codes; keep the code whose VREF is nearest 1.200 V.
4. With the code loaded, wait at least 300 us (five of the filter's longest time constants after
   the last change of code or route: VF follows VREF through RF CF), route VREF_BUF (0x14) and
   read it: it lies within 1 mV of VREF (the buffer's budget, row buf_dc).
5. Exit (0x3A) from the VREF or VREF_BUF route: VREF moves by less than 1 mV (row
   testmode_exit). Blow the fuses to the chosen code. The trimmed VREF lies within 4 mV of
   1.200 V at 27 C (row vref_trimmed).

A code step is 5 to 7 mV (largest 6.8 mV or less), code +7 reaches at least +37 mV and code -8
at least -40 mV from code 0 at every corner (trim transfer plot below).

## Results

<!-- BEGIN generated by tools/datasheet.py (make datasheet); do not edit by hand -->
Figures of signoff run signoff/kalvo.toml on 520e12f, 2026-12-27 03:21 UTC (OPEN). Worst: the figure nearest its limit over every corner (and every
mismatch sample where the row has samples). Netlist: 'extracted' where kalvo_core, kalvo_amp, kalvo_bias and kalvo_buf
run from their drawn layouts (capacitance only) and the other leaves as schematics; 'model' for
the Python model fitted to those blocks' simulations; 'logic' for Icarus and the OpenROAD flow.
Status 'pending' rows are on signoff/pending with their reason.

| Row | What | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| tc_trimmed | Box-method temperature coefficient, -20 to 85 C, after trim at 27 C | <= 60 ppm/C | 15.238 ppm/C | ff_hot | extracted core, amp, bias and buf | met |
| vref_untrimmed | Output before trim (fuse code 0), every mismatch sample | >= 1160 and <= 1240 mV | 1180.9 mV | tt sample 22 | extracted core, amp, bias and buf | met |
| vref_trimmed | Output after trim at 27 C, every mismatch sample | >= 1196 and <= 1204 mV | 1202.7 mV | tt sample 1 | extracted core, amp, bias and buf | met |
| psna_dc | Supply-noise attenuation at DC (1 Hz), extracted core | <= -50 dB | -100.31 dB | ss_cold | extracted core, amp, bias and buf | met |
| psna_100k | Supply-noise attenuation at 100 kHz, extracted core | <= -32 dB | -49.168 dB | ss_hot_2v7 | extracted core, amp, bias and buf | met |
| psna_10meg | Supply-noise attenuation at 10 MHz, extracted core (stretch) | <= -20 (stretch) dB | -46.68 dB | ss_cold | extracted core, amp, bias and buf | met |
| settle | Output error 20 us after a 10 us supply ramp, against its final value | <= 1 % | 0.0057819 % | ss_hot_2v7 | extracted core, amp, bias and buf | met |
| bias_startup | Bias generator current 20 us after the 10 us supply ramp, against its final value: the self-biased loop left its zero state | <= 5 % | 0.72867 % | ss_cold | extracted core, amp, bias and buf | met |
| supply_current | Current from both supplies, settled, test mode off | <= 80 uA | 67.252 uA | tt | extracted core, amp, bias and buf | met |
| loop_stability | Phase margin of the reference loop, worse of test mode off and VREF routed to the loaded pin | >= 45 deg | 51.418 deg | ff_hot | extracted core, amp, bias and buf | met |
| testmode_route | Worst of VBE1, VBE2 and VREF at the pin into 10 MOhm and 10 pF, against the node before test mode | <= 2 mV | 1.7143 mV | ss_cold | extracted core, amp, bias and buf | met |
| testmode_exit | Largest move of VREF from its value before test mode, from leaving test mode to 20 us later | <= 1 mV | 0.285 mV | tt | extracted core, amp, bias and buf | met |
| model_match | Model PSNA, h/(1+T) from fitted T(s) and h(s), against transistor PSNA, DC to 1 MHz | <= 3 dB | 3.5774 dB | ff_hot | model (fitted to the extracted blocks) | unmet, pending |
| logic_bench | Self-checking bench of the test-mode controller against its reference model | <= 0 count | 0 count | tt | logic | met |
| logic_reset | Controller outputs unknown after reset, in Icarus | <= 0 count | 0 count | tt | logic | met |
| flow_violations | Routing and DRC violations of the controller after the kit's stock OpenROAD flow | <= 0 count | 0 count | tt | logic | met |
| flow_setup | Worst setup slack at the slow and fast corners with a 5% derate | >= 0 ns | 8.1657 ns | tt | logic | met |
| flow_hold | Worst hold slack at the slow and fast corners with a 5% derate | >= 0 ns | 0.2349 ns | tt | logic | met |
| core_zero_tc | Zero-TC VREF of the core alone, held by an ideal amplifier: VREF at 27 C on the tap whose best straight line over -20..85 C is flat, interpolated between taps (the core bench prints it at every corner) | >= 1195 and <= 1205 mV | 1199.1 mV | tt | extracted core, amp, bias and buf | met |
| core_zero_tc_corners | Zero-TC VREF of the core alone at every corner: within 6 mV of 1.200 V, so that with the trim's residual of up to 3.3 mV at 27 C the slope left after trim, (VREF27 - zero-TC VREF) / 255 K, stays under the 36 uV/K of tc_trimmed_corners' 30 ppm/C (design review, X5) | >= 1194 and <= 1206 mV | 1194.7 mV | ff_hot | extracted core, amp, bias and buf | met |
| vref_untrimmed_sigma | Sample sigma of VREF before trim, 30 fixed-seed mismatch samples: the 10 mV budget [F6] | <= 10 mV | 7.1473 mV | tt, sigma of 30 samples | extracted core, amp, bias and buf | met |
| tc_trimmed_samples | Box TC after trim at 27 C on each of 30 fixed-seed mismatch samples: the die's TC, set by the amplifier's offset and Q1's XTI mismatch, which a PTAT trim turns into slope, then by the trim's residual and the bow (design review, L2, X5) | <= 40 ppm/C | 37.063 ppm/C | tt sample 16 | extracted core, amp, bias and buf | met |
| tc_trimmed_corners | Box TC after trim at 27 C at every corner: the zero-TC point's spread over the process, the trim's residual and the bow together (design review, X5) | <= 30 ppm/C | 15.238 ppm/C | ff_hot | extracted core, amp, bias and buf | met |
| tc_bow | VREF(T) after trim at 27 C less its best straight line, -20 to 85 C, peak to peak: the bow that the curvature correction in kalvo_core leaves (design review, X2, X5) | <= 0.3 mV | 0.4828 mV | ss_cold | extracted core, amp, bias and buf | unmet, pending |
| exit_on_vbe_routes_vref | Largest \|VREF - VREF before test mode\| from 20 us to 60 us after an exit sent on the VBE1 route, which the controller answers by routing VREF: VREF recovers from the pin's load while the die stays in test mode (design review, L6) | <= 1 mV | 0.003 mV | ff_hot | extracted core, amp, bias and buf | met |
| exit_on_vbe_pin | \|TPIN - VREF before test mode\| 60 us after the exit sent on the VBE1 route: the pin carries VREF, so the tester sees that it is still in test mode (design review, L6) | <= 2 mV | 0.151 mV | ss_hot_2v7 | extracted core, amp, bias and buf | met |
| override_kept_on_exit | Pass 3: largest move of VREF from the exit frame's last edge to 20 us later, with a trim override loaded and VREF routed, against VREF at the override's code read with no route before the route closed: exit keeps the override [F12] and leaves no load error (design review, L6) | <= 1 mV | 0.284 mV | tt | extracted core, amp, bias and buf | met |
| trim_reach_up | VREF at code +7 less VREF at code 0 [F14] | >= 37 mV | 41.35 mV | ss_cold | extracted core, amp, bias and buf | met |
| trim_reach_down | VREF at code -8 less VREF at code 0 [F14] | <= -40 mV | -40.72 mV | ss_cold | extracted core, amp, bias and buf | met |
| trim_step | Largest VREF step between neighbouring codes [F4] | <= 6.8 mV | 6.68 mV | ff_hot | extracted core, amp, bias and buf | met |
| loop_gain_dc | Loop gain at 1 Hz, test mode off: PSNA(0) = h0/(1 + T0) [F15] | >= 60 dB | 72.661 dB | ff_hot_2v7 | extracted core, amp, bias and buf | met |
| supply_gain_dc | Open-loop supply gain VREF/VDDA at 1 Hz with the OTA inputs held [F15] | <= -6 dB | -19.931 dB | ss_cold | extracted core, amp, bias and buf | met |
| injector_off | Settled current of the start-up injector from VDDA [F8] | <= 100 nA | 28.558 nA | ff_hot | extracted core, amp, bias and buf | met |
| late_logic_supply_settle | VCCD 100 us after VDDA, fuse code -5: VREF error 20 us after the VDDA ramp, against the untrimmed value it holds until VCCD brings the code [F9, L5] | <= 1 % | 0.0085662 % | ss_hot_2v7 | extracted core, amp, bias and buf | met |
| late_logic_trim_settle | VCCD 100 us after VDDA, fuse code -5: VREF error 20 us after VCCD is up, against its final (trimmed) value: settling is counted from VCCD's arrival (design review, L5) | <= 1 % | 8.6297e-05 % | ss_hot_2v7 | extracted core, amp, bias and buf | met |
| late_logic_trim_step | VCCD 100 us after VDDA, fuse code -5: VREF at 400 us less VREF before VCCD; five steps down (each 5 to 7 mV) show that the code arrived through the level shifters once VCCD is up (design review, L5) | <= -20 mV | -21.847 mV | ss_cold | extracted core, amp, bias and buf | met |
| late_logic_supply_pin | VCCD 100 us after VDDA: largest TPIN voltage into 10 MOhm before VCCD arrives: the pin stays undriven [F9]. A closed route would give 700 mV or more; 50 mV is three off switches at their 1 nA leakage budget, with margin | <= 50 mV | 34.103 mV | ff_hot | extracted core, amp, bias and buf | met |
| psna_closed_vs_budget | Largest \|closed-loop PSNA - h/(1+T)\| from 1 Hz to 1 MHz, closed loop in the loop bench's own deck: no supply path that the h bench cannot see, such as the trim selector's on switches (design review, L3) | <= 3 dB | 2.7787 dB | ff_hot | extracted core, amp, bias and buf | met |
| bias_headroom | Least VDS - VDSAT over the current sources and cascodes of kalvo_bias, kalvo_amp and kalvo_buf (gate on a bias line; diodes, switches and start-up devices left out), whole IP with the buffer on, loop bench case 1: every such device saturated over the range (design review, R2) | >= 50 mV | 59.7 mV | ff_hot_2v7 | extracted core, amp, bias and buf | met |
| amp_offset_sigma | Sample sigma of the amplifier's input offset, kalvo_amp with kalvo_bias alone, 30 fixed-seed mismatch samples: 0.3 mV, so that the PTAT trim of a die's offset adds at most about 11 uV/K of slope to the trimmed VREF (38 uV/K per mV of offset; design review, L2 and X5) | <= 0.3 mV | 0.54665 mV | tt, sigma of 30 samples | extracted core, amp, bias and buf | unmet, pending |
| vbe_pin_error | Largest VBE1 or VBE2 pin error into 10 MOhm at codes 0 and -8 (the lowest branch current), DC trim bench, against the node with no route (design review, L4) | <= 2 mV | 1.716 mV | ss_cold | extracted core, amp, bias and buf | met |
| vbe_pin_error_samples | As vbe_pin_error, on each of the 30 fixed-seed mismatch samples at tt (design review, L4) | <= 2 mV | 1.574 mV | tt sample 22 | extracted core, amp, bias and buf | met |
| model_psna_100k | The model's PSNA at 100 kHz, h/(1+T) from T(s) and h(s) fitted at the corner, held to the specification's 100 kHz limit | <= -32 dB | -51.448 dB | ss_hot_2v7 | model (fitted to the extracted blocks) | met |
| buf_dc | VREF_BUF - VREF at DC, whole IP, fuse code 0, EN_BUF high, CL 100 pF: the buffer's offset, so that VREF keeps the specification's 4 mV on the ADC output | >= -1 and <= 1 mV | -0.0030929 mV | ss_cold | extracted core, amp, bias and buf | met |
| buf_dc_samples | As buf_dc, on each of the 30 fixed-seed mismatch samples at tt: the input pair's sigma(Vos) of 0.3 mV or less | >= -1 and <= 1 mV | -0.68427 mV | tt sample 21 | extracted core, amp, bias and buf | met |
| buf_psna_dc | VREF_BUF/VDDA at 1 Hz, whole IP, CL 100 pF: as VREF's PSNA at DC | <= -50 dB | -92.785 dB | ss_cold | extracted core, amp, bias and buf | met |
| buf_psna_band | Worst VREF_BUF/VDDA from 1 kHz to 10 MHz, CL 100 pF: no peak above the specification's 100 kHz limit anywhere | <= -32 dB | -38.981 dB | ff_hot_2v7 | extracted core, amp, bias and buf | met |
| buf_noise | VREF_BUF's noise, 10 Hz to 1 MHz rms, .noise of the whole IP in the model bench: the column ADCs' row noise (VREF carries about 350 uV) | <= 60 uV | 49.888 uV | ff_hot_2v7 | extracted core, amp, bias and buf (.noise in the model bench) | met |
| buf_load_step | Largest excursion of VREF_BUF on a 0 to 20 uA step and back, 10 ns edges, CL 100 pF (design review, X3) | <= 5 mV | 4.993 mV | ss_hot_2v7 | extracted core, amp, bias and buf | met |
| buf_load_settle | VREF_BUF's distance from its final value 2 us after each edge of the 20 uA step: column conversions start together (design review, X3) | <= 1.2 mV | 0.8 mV | ss_hot_2v7 | extracted core, amp, bias and buf | met |
| buf_load_dc | VREF_BUF's move under a DC load from 5 uA sunk to 50 uA sourced: a resistive reference ladder, and the charge a switched-capacitor load returns (design review, R3) | <= 0.5 mV | 0.00026315 mV | ss_cold | extracted core, amp, bias and buf | met |
| buf_loop | Worst phase margin of kalvo_buf's outer loop and of its output stage's local loop, each at CL 20 pF and 1 nF with no DC load, each loop broken by an inductor at its port pair (design review, X3) | >= 45 deg | 58.903 deg | ff_hot | extracted core, amp, bias and buf | met |
| buf_wake | From EN_BUF's rise, after 60 us low, until VREF_BUF stays within 0.1 % of its final value, CL 100 pF; VF held by the filter while the buffer was off (design review, X4) | <= 10 us | 4.8436 us | ss_cold | extracted core, amp, bias and buf | met |
| buf_off | kalvo_buf's current from VDDA with EN_BUF low: the power-down mode | <= 100 nA | 0.22065 nA | ff_hot | extracted core, amp, bias and buf | met |
| buf_settle | VREF_BUF's 1 % settling after the 10 us supply ramp, whole IP with the controller: the filter's time constant at the slowest corner, no bypass switch (design review, X4) | <= 300 us | 177.1 us | ss_hot_2v7 | extracted core, amp, bias and buf | met |
| tc_buf | Box TC of VREF_BUF, -20 to 85 C, after trim at 27 C: the specification's TC on the ADC output | <= 60 ppm/C | 15.238 ppm/C | ff_hot | extracted core, amp, bias and buf | met |
| testmode_vbuf_route | VREF_BUF routed to the loaded pin by the controller's fourth route: the pin's distance from VREF_BUF, as the other routes' pin errors | <= 2 mV | 0.306 mV | ss_hot_2v7 | extracted core, amp, bias and buf | met |
| testmode_route4_off | Route 4 sent with EN_BUF low (VREF_BUF held at VSS): the pin's largest move beyond its own decay into 10 MOhm \|\| 10 pF, so the pin stays undriven and a VBE route after it does not start from 0 V; route 4 closes only while EN is high (design review, Y6) | <= 50 mV | 0.16965 mV | ss_cold | extracted core, amp, bias and buf | met |
| buf_toggle_vref | EN_BUF falling, then rising, on the whole IP with VREF_BUF into 100 pF \|\| 24 kOhm: VREF's largest move from its value just before each edge, from the edge to 50 us later, as the specification holds leaving test mode (design review, R1, Y4) | <= 1 mV | 0.27631 mV | ff_hot_2v7 | extracted core, amp, bias and buf | met |
| buf_toggle_wake | As buf_toggle_vref: from EN_BUF's rise, after 80 us low, until VREF_BUF stays within 0.1 % of its final value, the buffer's bias lines fed through their filters (design review, R1) | <= 10 us | 8.1637 us | ff_hot_2v7 | extracted core, amp, bias and buf | met |
| supply_current_buf_on | Current from both supplies with the buffer on, settled, test mode off: the budget left after the buffer's repairs (design review, R1) | <= 72 uA | 67.252 uA | tt | extracted core, amp, bias and buf | met |
| buf_track | Largest \|VREF_BUF - VF\| from 20 us to 400 us after the 10 us supply ramp, VF the filtered VREF at the buffer's input: the buffer follows its input from the bottom while the filter charges, without relaxing (design review, R5) | <= 10 mV | 682.12 mV | ss_cold | extracted core, amp, bias and buf | unmet, pending |

Verdict of the run: OPEN.
<!-- END generated by tools/datasheet.py -->

## TC budget of a die

<!-- BEGIN TC budget, generated by tools/datasheet.py (make datasheet); do not edit by hand -->
TC budget of a die, from signoff run signoff/kalvo.toml on 520e12f, 2026-12-27 03:21 UTC (OPEN): the tc bench's curves at the five corners and on the
30 mismatch samples at tt, and the amplifier's offset (amp_offset). A slope s over the
105 K range takes s x 105 / 1.2 V of box TC: 1 uV/K is 0.83 ppm/C. The mismatch parts are
sigmas of the trimmed slope; a 30-sample sigma scatters by about 13 %.

| Part | What the run shows | Box TC it takes |
|---|---|---|
| Trim residual at 27 C | VREF at 27 C within 1.58 mV of 1.200 V at the corners, sigma 1.67 mV over the samples; a residual e leaves e / 255 K of slope | 5.2 ppm/C at the largest corner residual; sigma 6.5 uV/K, 5.4 ppm/C on the samples |
| Process (zero-TC point over the corners) | box TC after trim at each corner, residual and bow included: tt 4.5, ss_cold 8.7, ff_hot 15.2, ff_hot_2v7 15.2, ss_hot_2v7 8.7 ppm/C | 15.2 ppm/C at the worst corner |
| Bow, after the curvature correction | VREF less its best straight line, peak to peak: tt 0.237, ss_cold 0.483, ff_hot 0.459, ff_hot_2v7 0.458, ss_hot_2v7 0.483 mV | up to 3.8 ppm/C |
| Amplifier offset | sigma(Vos) 0.547 mV (amp_offset) times 38 uV/K a mV (a 1 mV source at INP, whole IP, tt) | sigma 20.8 uV/K, 17.3 ppm/C |
| pnp mismatch | the kit's XTI mismatch of Q1 (one unit) and Q2 (eight), which a PTAT trim cannot see at 27 C | sigma 14.3 uV/K, 11.9 ppm/C |
| The die, 30 samples at tt | slopes sigma 20.1 uV/K (residual, offset and pnp mismatch in quadrature: 26.1), mean 10.6 uV/K | box TC 2.8 to 37.1 ppm/C |
<!-- END TC budget -->

## Plots

Each plot's footer names the run and bench that made it (`make datasheet`).

- VREF against temperature after trim, each corner, with the curvature correction in, and below it
  VREF less its best straight line, the bow the correction leaves (the sweep runs at the corner's
  process, supply and resistors, so corners that differ only in temperature draw one curve):
  ![VREF against temperature](plots/vref_temperature.png)
- PSNA against frequency, transistors and model: ![PSNA](plots/psna.png)
- Loop gain and phase, each corner: ![loop gain](plots/loop_gain.png)
- Start-up after a 10 us supply ramp: ![start-up](plots/startup.png)
- Trim transfer, VREF against code: ![trim transfer](plots/trim_transfer.png)
- Output noise density at VREF and VREF_BUF (the model bench's .noise deck, with the selected
  selector switch replaced by 4 Ron; VREF_BUF with the buffer on and 100 pF): ![noise](plots/noise.png)
  Integrated output noise, worst over the five corners (model bench in the whole run of 63e6166):
  at VREF 11.2 uV rms from 0.1 to 10 Hz (ss_hot_2v7), 376.3 uV rms from 10 Hz to 1 MHz
  (ff_hot_2v7), 462 nV/rtHz at 1 kHz (ss_hot_2v7), the res_high_po resistors 55-58 % of the noise
  power; at VREF_BUF 51.5 uV rms from 10 Hz to 1 MHz (ff_hot_2v7), behind the filter RF CF.
- VREF_BUF under a 0 to 20 uA load step, CL 100 pF: ![load step](plots/load_step.png)
- The drawn core (3x3 common-centroid pnp array, interdigitated res_high_po row): ![core layout](kalvo_core_layout.png)
- The drawn amplifier (input pair ABBA over BAAB, interdigitated sinks and loads, CC, follower): ![amplifier layout](kalvo_amp_layout.png)
- The drawn bias generator (10639 um2; MP1/MP2 one A B B A cell, MN2 four 2/4 fingers round MN1, each with dummies; RS's 13 units with end dummies; the bypass MIMs): ![bias layout](kalvo_bias_layout.png)
- The drawn buffer (110030 um2; the input pair ABBA over BAAB, the mirror A B B A, RF and the bias filters' resistors as one row with dummies over the MIM arrays, the output stage by the VREF_BUF pin): ![buffer layout](kalvo_buf_layout.png)

## Limits of this release

The rows not met, with their best figures and the attempts made, are listed in signoff/pending
of the release; every row of the results table above marked 'pending' is one of them.
