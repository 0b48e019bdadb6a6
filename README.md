# Kalvo

Kalvo is a trimmed 1.200 V Kuijk bandgap reference IP for the 3.3 V analog domain of a SKY130
image sensor. Two diode-connected pnp_05v5 at 1:8 sit under res_high_po strings; a folded-cascode
OTA with a PMOS input pair holds their emitters' taps equal and drives the core through a native
NMOS follower; a 4-bit fuse code picks one of 16 taps on R2 (80 mV of span); a serial-unlocked
test mode routes VBE1, VBE2 and VREF to a test pin so that the production tester can measure and
trim each die. Its main figure is the supply-noise attenuation (PSNA), -50 dB or lower at DC at
the worst corner. The product specification and the architecture are the project's shared
documents; this repository is the IP.

```
 VDDA ─┬──────────────┬───────────────────────────┬─────────────┐
   kalvo_bias ─vb*─> kalvo_amp: OTA ─OUT═GATE─> follower ─> VREF (top of core) ─> VREF pin
   (own start-up)    INP═A ^   ^ INN═SNS                    │           │
                           │   └── kalvo_trimsel <── taps T0..T15 ┤     │
   kalvo_startup ─kick─> GATE      ^ C[3:0]      kalvo_core: R1-A-Q1 ; R2a-segment-R3-E2-Q2
                                   │             Q1 x1, Q2 x8 (3x3 common centroid)
 VCCD: kalvo_tmctl (RTL) ─> kalvo_ls x7 (1.8->3.3 V) ─> S[2:0] ─> kalvo_mux ─> TPIN
        TCK TDI RST_N TRIM[3:0]                            (VREF, VBE1 = A, VBE2 = E2)
 ═ : a loop connection that kalvo_open brings out as two ports and kalvo joins
```

The leaves (kalvo_core, kalvo_trimsel, kalvo_amp, kalvo_bias, kalvo_startup, kalvo_mux,
kalvo_ls) are xschem schematics in `xschem/`, each device with the reason for its size beside it.
kalvo_amp, kalvo_bias, kalvo_startup, kalvo_mux and kalvo_ls are drawn in xschem: their .sch and
.sym are the sources. Only the regular arrays (kalvo_core's unit strings, kalvo_trimsel's switch
and decoder array) are typed out by `tools/schgen.py` from their block sources in `xschem/src/`
and committed beside them. kalvo_core and kalvo_amp are also drawn in Magic (`layout/`, one Tcl
script each on the kit's device generators; pictures in `doc/`), and the whole reference
simulates their extraction. `spice/kalvo.spice` is the hand-written top (`kalvo_ana`,
`kalvo_open`, `kalvo`); `rtl/kalvo_tmctl.sv` is the test-mode controller, run in every transient
bench through ngspice's d_cosim (Icarus); `kalvo/trim.py` is the product trim arithmetic;
`benches/` holds the benches; `signoff/` the sign-off configurations and the list of open items;
`notes/` the design failures met, with cause and fix; `doc/design_review.rst` the review table.

## Results

Three sign-off configurations, at the five corners of the locked limits: tt (3.3 V, 27 C),
ss_cold (ss, 2.7 V, -20 C, res and cap high), ff_hot (ff, 3.6 V, 85 C, res and cap low),
ff_hot_2v7 (ff, 2.7 V, 85 C, res and cap low) and ss_hot_2v7 (ss, 2.7 V, 85 C, res and cap high);
mismatch rows on 30 fixed-seed samples at tt. Figures from the CI run (`bash .ci/run`, empty HOME)
on a clean clone of commit 7c44c2b, 2026-12-25 (the CI run of f7443d7, which adds review mends to benches and scripts, gave the same figures).

signoff/kalvo.toml, the whole reference: kalvo_core and kalvo_amp are their extracted layouts
(capacitance only), the five other leaves their schematics ("extracted" below); the tool prints
"on the schematic" for these runs because five leaves are still schematics. Verdict SIGNOFF OPEN:
what fails is on signoff/pending. signoff/kalvo_core.toml and signoff/kalvo_amp.toml, each drawn
leaf alone: SIGNOFF PASS (DRC zero in KLayout's deck and Magic, LVS match, the row on the
extraction).

| Row | Limit | Worst (where) | Range over corners or samples | Netlist | Status |
|---|---|---|---|---|---|
| tc_trimmed: box TC after trim at 27 C | <= 60 ppm/C | 40.1 ppm/C (ff_hot) | 13.3-40.1 | extracted | met |
| vref_untrimmed: VREF at code 0, 30 samples | 1160-1240 mV | 1220.9 mV (tt, sample 27) | 1188.5-1220.9 | extracted | met |
| vref_trimmed: VREF after trim, 30 samples | 1196-1204 mV | 1197.3 mV (tt, sample 12) | 1197.3-1202.1 | extracted | met |
| psna_dc: PSNA at 1 Hz | <= -50 dB | -101.3 dB (ss_cold) | -112.5 to -101.3 | extracted | met |
| psna_100k: PSNA at 100 kHz | <= -32 dB | -53.6 dB (ss_hot_2v7) | -57.5 to -53.6 | extracted | met |
| psna_10meg (stretch) | <= -20 dB | -40.7 dB (ff_hot_2v7) | -42.6 to -40.7 | extracted | met |
| settle: error 20 us after the ramp | <= 1 % | 0.0001 % (tt) | 0-0.0001 | extracted | met |
| bias_startup: bias current 20 us after the ramp | <= 5 % | 0 % | 0 | extracted | met |
| supply_current (tt only) | <= 80 uA | 52.1 uA |  | extracted | met |
| loop_stability: phase margin, worse of off / routed | >= 45 deg | 51.5 deg (ff_hot) | 51.5-63.9 | extracted | met |
| testmode_route: pin error into 10 MOhm and 10 pF | <= 2 mV | 1.57 mV (ss_cold) | 1.06-1.57 | extracted | met |
| testmode_exit: VREF move on leaving | <= 1 mV | 0.31 mV (tt) | 0.24-0.31 | extracted | met |
| model_match, logic_bench, logic_reset, flow_* |  | not built yet |  |  | pending |
| own: core_zero_tc (core alone, tt) [F1] | 1195-1205 mV | 1200.0 mV |  | extracted (kalvo_core.toml and kalvo.toml) | met |
| own: vref_untrimmed_sigma [F6] | <= 10 mV | 7.74 mV |  | extracted | met |
| own: tc_trimmed_samples (second review, case 1; L2) | <= 60 ppm/C | 60.08 ppm/C (tt, sample 23) | 7.1-60.1, 1 of 30 over | extracted | unmet, pending after three attempts |
| own: amp_offset_sigma: the amplifier's sigma(Vos) (L2) | <= 0.6 mV | 0.544 mV |  | extracted amp, schematic bias | met |
| own: psna_closed_vs_budget: closed loop against h/(1+T) (L3) | <= 3 dB | 1.94 dB (ss_cold) | 0.70-1.94 | extracted | met |
| own: vbe_pin_error, codes 0 and -8 (L4) | <= 2 mV | 1.61 mV (ss_cold) | 1.22-1.61 | extracted | met |
| own: vbe_pin_error_samples, 30 samples (L4) | <= 2 mV | 1.46 mV (tt, sample 15) | 1.34-1.46 | extracted | met |
| own: exit_from_vbe_refused (second review, case 2) | <= 1 mV | 0 mV |  | extracted | met |
| own: trim reach +7 / -8, largest step [F14, F4] | >= 37 / <= -40 / <= 6.8 mV | 42.2 / -41.5 mV (ss_cold) / 6.57 mV (ff_hot) |  | extracted | met |
| own: loop_gain_dc / supply_gain_dc [F15, L1] | >= 60 / <= -6 dB | 73.9 dB (ff_hot_2v7) / -19.7 dB (ss_cold) |  | extracted | met |
| own: injector_off [F8] | <= 100 nA | 30.7 nA (ff_hot) | 16.7-30.7 | extracted | met |
| own: VCCD late: settle / TPIN undriven [F9] | <= 1 % / <= 50 mV | 0.0001 % / 5.0 mV (ff_hot) |  | extracted | met |
| kalvo_amp.toml: amp_gain_dc, the amplifier alone (tt, ss_cold, ff_hot) | >= 84 dB | 97.6 dB (ff_hot) | 97.6-104.1 | extracted | met |
| kalvo_core.toml: core_zero_tc, the core alone (tt) | 1195-1205 mV | 1200.0 mV |  | extracted | met |

Drawn: kalvo_core 9284 um2 (315 fF of wiring), kalvo_amp 20763 um2 (1665 fF); both DRC zero and
LVS match. Planted faults: ota_inputs_swapped (vref_untrimmed) and core_dummy_joined (lvs of
kalvo_core.toml), both caught. Crossings of the specification's ranges beyond the five corners
were run once outside CI (`make crossings`); the review table gives them: every locked row held,
and one own row missed at one crossing (listed on signoff/pending).

Not built yet, and so unmet (signoff/pending lists each with its reason): the model and its
match row, the logic bench and reset test, the OpenROAD flow of the controller, two planted
faults (the bias bypass, the key on seven bits) and the datasheet. One row is measured and unmet
after three attempts: the box TC after trim over the 30 mismatch samples (60.08 ppm/C, 1 of 30).

## Set up and run

The project uses the machine's ngspice 45 (with XSPICE and ivlng), xschem, Icarus Verilog, the
SKY130 kit under `$PDK_ROOT` and the `signoff` command; Python 3.11 with pytest, numpy and
scipy, and matplotlib for the datasheet's plots (`.ci/run` installs those); the controller's
flow uses Yosys, OpenROAD, OpenROAD-flow-scripts (`$FLOW_HOME`) and KLayout. The project root's path must have no capital letters: ngspice
lowercases the d_cosim model's path to the compiled controller.

    make bench CORNER=ss TEMP=-20 VDD=2.7   # the whole reference at one corner
    make test                               # pytest, then signoff run on each configuration

`make all` builds everything from source (schematics, leaf netlists, the controller, the drawn
leaves' GDS); `make psna` prints T(s), h(s), h/(1+T) and PSNA against frequency; `make trim` runs
the tester's trim in transients (serial key, VREF then VBE1 then VBE2 on the pin, the code, a
check against 4 mV). `make model CORNER=tt` runs the model's bench (kalvo/model.py through
benches/model.py: the pnps' VBE(T) fits, VREF(T) at every code, T(s) and h(s) fitted to the loop's
block simulations, PSNA = h/(1+T) against the transistors', output noise from .noise) into
build/model/CORNER/ and prints its figures. `make logic` runs the controller's self-checking bench
against its reference model and its reset test in Icarus (tb/logic.py, the sign-off bench
`logic`) and prints `failures` and `unknown_outputs`. `make flow` takes the controller through the
kit's stock OpenROAD flow on sky130hd (flow/flow.py with flow/config.mk and flow/constraint.sdc:
CORNERS = slow fast, 5 % derate) into build/flow/ and prints its violations and worst setup and
hold slacks. `make layout` draws kalvo_core and kalvo_amp from
layout/*.tcl (Magic, the kit's generators) into build/layout/ with their pictures
doc/kalvo_core_layout.png and doc/kalvo_amp_layout.png, and `make pex` extracts them,
capacitance only, into build/pex/; signoff/kalvo_core.toml and signoff/kalvo_amp.toml sign
each drawn leaf off alone (DRC, LVS, one row on the block). `make datasheet` draws the
datasheet's plots (doc/plots/) and writes its results section (doc/datasheet.md) from the whole
run of signoff/kalvo.toml in build/signoff/kalvo, running it first if there is none; each plot
names its run. `make crossings` runs each block's shortest bench at the crossings of
benches/crossings.toml, outside CI.

`signoff` is a tool this project needs: it is the project's sign-off, and only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending.
CI (`.ci/run`) runs `make test` on a clean clone; in the run of 7c44c2b `make test` took 1161 s on 8 cores (pytest 9 s; the three `signoff run`s the rest, most of it the whole reference's mismatch samples).
