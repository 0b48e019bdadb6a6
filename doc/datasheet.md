# Kalvo datasheet: trimmed 1.200 V bandgap reference, SKY130, 3.3 V analog domain

Kalvo is a trimmed 1.200 V Kuijk bandgap reference IP for the 3.3 V analog domain of a SKY130
image-sensor chip. It feeds the column ADC references (a later buffer's input: no DC load) and
sits beside the pixel timing logic, so its main figure is its supply-noise attenuation (PSNA):
-50 dB or lower at DC and -32 dB or lower at 100 kHz at every corner, on the extracted core. A
4-bit fuse code trims VREF at 27 C; a serial-unlocked test mode brings VREF, VBE1 and VBE2 to a
test pin, so that the production tester can measure and trim each die.

The results section below is written by `make datasheet` from one whole sign-off run and names
that run; the plots in doc/plots/ are drawn by the same command and carry the run's name in
their footer. The rest of this sheet is written by hand.

## Block diagram

```
 VDDA ─┬──────────────┬───────────────────────────┬─────────────┐
   kalvo_bias ─vb*─> kalvo_amp: OTA ─OUT═GATE─> follower ─> VREF (top of core) ─> VREF pin
   (own start-up)    INP═A ^   ^ INN═SNS                    │           │
                           │   └── kalvo_trimsel <── taps T0..T15 ┤     │
   kalvo_startup ─kick─> GATE      ^ C[3:0]      kalvo_core: R1-A-Q1 ; R2a-segment-R3-E2-Q2
                                   │             Q1 x1, Q2 x8 (3x3 common centroid)
 VCCD: kalvo_tmctl (RTL) ─> kalvo_ls x7 (1.8->3.3 V) ─> S[2:0] ─> kalvo_mux ─> TPIN
        TCK TDI RST_N TRIM[3:0]                            (VREF, VBE1 = A, VBE2 = E2)
```

- **kalvo_core**: two diode-connected pnp_05v5 (W0p68L0p68), Q1 one unit and Q2 eight units
  around it in a 3x3 common-centroid array, under res_high_po strings R1 (34.5 units), R2
  (32 units, a trim segment of 0.64 unit with 16 taps) and R3 (4 units); about 3 uA a branch.
- **kalvo_amp**: folded-cascode OTA in g5v0d10v5 devices with a PMOS input pair (4 x 80/4 um a
  side, common centroid), a 40 x 40 um cap_mim_m3_1 from its output to VSS for the dominant pole,
  and a native 5 V NMOS source follower driving the core.
- **kalvo_bias**: beta multiplier with its own start-up; PMOS bias lines bypassed to VDDA, NMOS
  lines to VSS.
- **kalvo_startup**: sources current into the follower's gate while VREF is below about 1.0 V or
  no bias current flows; off (under 100 nA) once the core runs.
- **kalvo_trimsel**: one-hot selector of the 16 taps to the OTA's inverting input; only the OTA's
  input current flows through it.
- **kalvo_mux**: three transmission gates to TPIN; the VREF switch's edges are slowed to 0.5 us
  or more, so that leaving test mode does not step VREF.
- **kalvo_ls** (7): 1.8 V to 3.3 V level shifters with a defined state when VCCD is absent
  (no route, code 0).
- **kalvo_tmctl**: the test-mode controller, SystemVerilog on VCCD, on the kit's sky130hd cells.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDDA | supply | 2.7-3.6 V | analog supply |
| VSS | ground | 0 V | the only ground |
| VCCD | supply | 1.6-1.95 V | logic supply of the controller and the level shifters' inputs |
| VREF | output | analog | 1.200 V after trim; load up to 2 pF, no DC current (a buffer's input) |
| TPIN | inout | analog | test pin; open (undriven) when test mode is off and when VCCD is absent |
| TRIM[3:0] | input | VCCD | fuse code, two's complement; 0 (unblown) selects the centre tap |
| RST_N | input | VCCD | controller reset, active low, asynchronous |
| TCK | input | VCCD | serial clock from the tester |
| TDI | input | VCCD | serial data, MSB first, sampled on TCK rising |

## Operating conditions

| Quantity | Range |
|---|---|
| VDDA | 2.7 to 3.6 V |
| VCCD | 1.6 to 1.95 V |
| Temperature | -20 to 85 C |
| VREF load | up to 2 pF, no DC current |
| Test pin load (tester) | 10 MOhm in parallel with 10 pF |
| TCK (tester) | up to 333 kHz in the benches (one TCK must outlast the VREF switch's slowed opening, 1.8 us at ss_cold) |

The five sign-off corners: tt (3.3 V, 27 C, VCCD 1.8 V), ss_cold (ss, 2.7 V, -20 C, resistors
and capacitors high, VCCD 1.6 V), ff_hot (ff, 3.6 V, 85 C, low, VCCD 1.95 V), ff_hot_2v7 (ff,
2.7 V, 85 C, low, VCCD 1.95 V) and ss_hot_2v7 (ss, 2.7 V, 85 C, high, VCCD 1.6 V). Mismatch rows
run 30 fixed-seed samples at tt.

## Power-up

VDDA and VCCD may come in either order. The bias generator and the start-up injector bring VREF
up within 20 us of a 10 us VDDA ramp at every corner (start-up plot below). The fuse code reaches
the core through level shifters powered from VCCD: **while VCCD is absent the code reads 0 (the
untrimmed centre tap) and the test pin stays open**. The trim therefore holds from VCCD's
arrival: VREF settles first to its untrimmed value, within 20 us of VDDA, and then to its
trimmed value within 20 us of VCCD reaching its level. A system that needs the trimmed VREF
must count the settling from the later of the two supplies. The benches ramp and ramp_late
show both orders with fuse code -5 (rows settle, late_logic_supply_settle,
late_logic_trim_settle, late_logic_trim_step and late_logic_supply_pin).

## Trim and test mode

### Serial frames
The controller is reset by RST_N low (release it while TCK is low). A frame is exactly nine TCK
rising edges: on edges 1 to 8 TDI is shifted in, MSB first; edge 9 completes the frame (TDI is
not sampled). The first frame after reset is compared with the 8-bit key as a whole: a match
unlocks; anything else blocks every later frame until the next reset. Unlocked, each frame is a
command:

| Frame | Command | Effect (on the frame's 9th edge) |
|---|---|---|
| 0xB2 | key | first frame after reset (or after an exit): unlocks |
| 0x10 | route none | all switches open |
| 0x11 | route VREF | VREF to TPIN |
| 0x12 | route VBE1 | node A (Q1's emitter) to TPIN |
| 0x13 | route VBE2 | node E2 (Q2's emitters) to TPIN |
| 0x2n | trim override | the core uses code n (4-bit two's complement) instead of TRIM |
| 0x30 | drop override | the core uses TRIM again |
| 0x3A | exit | from the VREF route or none: opens the mux and locks (the override stays, so leaving never steps VREF). From a VBE route: routes VREF instead and stays in test mode; a second exit leaves |
| other | - | ignored |

A route change opens every switch on the frame's 8th edge and closes the new one on its 9th, so
no two routes are ever closed together (break before make, one TCK). Only reset or 0x30 clears
the override.

### Production trim (make trim)
1. Reset, send the key, **route VREF first** (the pin then starts above node A, so routing VBE1
   cannot pull A down), read VREF on the pin after 100 us.
2. Route VBE1, read it after 150 us; route VBE2, read it after 150 us. Each reading into
   10 MOhm || 10 pF lies within 2 mV of the node (row testmode_route).
3. Compute the code with the product arithmetic (kalvo.trim: the step of each code from the
   core's ratios and the measured PTAT term), load it as the override (0x2n), route VREF, and
   read the neighbouring codes; keep the code whose VREF is nearest 1.200 V.
4. Route VREF and exit (0x3A): VREF moves by less than 1 mV (row testmode_exit). Blow the fuses
   to the chosen code. The trimmed VREF lies within 4 mV of 1.200 V at 27 C (row vref_trimmed).

A code step is 5 to 7 mV (largest 6.8 mV or less), code +7 reaches at least +37 mV and code -8
at least -40 mV from code 0 at every corner (trim transfer plot below).

## Results

<!-- BEGIN generated by tools/datasheet.py (make datasheet); do not edit by hand -->
Not generated yet: run `make datasheet` after a whole sign-off run.
<!-- END generated by tools/datasheet.py -->

## Plots

Each plot's footer names the run and bench that made it (`make datasheet`).

- VREF against temperature after trim, each corner: ![VREF against temperature](plots/vref_temperature.png)
- PSNA against frequency, transistors and model: ![PSNA](plots/psna.png)
- Loop gain and phase, each corner: ![loop gain](plots/loop_gain.png)
- Start-up after a 10 us supply ramp: ![start-up](plots/startup.png)
- Trim transfer, VREF against code: ![trim transfer](plots/trim_transfer.png)
- Output noise density at VREF: ![noise](plots/noise.png)
- The drawn core (3x3 common-centroid pnp array, interdigitated res_high_po row): ![core layout](kalvo_core_layout.png)
- The drawn amplifier (input pair ABBA over BAAB, interdigitated sinks and loads, CC, follower): ![amplifier layout](kalvo_amp_layout.png)

## Limits of this release

The rows not met, with their best figures and the attempts made, are listed in signoff/pending
of the release; every row of the results table above marked 'pending' is one of them.
