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

Sign-off configuration signoff/kalvo.toml, all on the schematic netlists (nothing is drawn yet),
at the corners of the specification: tt (3.3 V, 27 C), ss_cold (ss, 2.7 V, -20 C, res and cap
high) and ff_hot (ff, 3.6 V, 85 C, res and cap low); mismatch rows on 30 fixed-seed samples at
tt. Figures from the CI runs (`bash .ci/run`, empty HOME) on clean clones of commits 03497ec and f447c0d, 2026-12-25, which gave the same figures; the commits after them change documents, comments and tests only (the leaf netlists are the same).

| Row | Limit | Worst (where) | Range over corners or samples | Status |
|---|---|---|---|---|
| tc_trimmed: box TC after trim at 27 C | <= 60 ppm/C | 27.9 ppm/C (ss_cold) | 8.8-27.9 | met |
| vref_untrimmed: VREF at code 0, 30 samples | 1160-1240 mV | 1226.3 mV (tt, sample 5) | 1181.0-1226.3 | met |
| vref_trimmed: VREF after trim, 30 samples | 1196-1204 mV | 1202.7 mV (tt, sample 2) | 1197.5-1202.7 | met |
| psna_dc: PSNA at 1 Hz | <= -50 dB | -82.0 dB (ss_cold) | -98.2 to -82.0 | met (schematic core) |
| psna_100k: PSNA at 100 kHz | <= -32 dB | -39.2 dB (ss_cold) | -40.2 to -39.2 | met (schematic core) |
| psna_10meg (stretch) | <= -20 dB | -37.5 dB (ff_hot) | -40.5 to -37.5 | met (schematic core) |
| settle: error 20 us after the ramp | <= 1 % | 0.0001 % (ss_cold) | 0-0.0001 | met |
| bias_startup: bias current 20 us after the ramp | <= 5 % | 0 % | 0 | met |
| supply_current (tt) | <= 80 uA | 43.8 uA |  | met |
| loop_stability: phase margin, worse of off / routed | >= 45 deg | 57.9 deg (ff_hot) | 57.9-68.6 | met |
| testmode_route: pin error into 10 MOhm || 10 pF | <= 2 mV | 1.91 mV (ss_cold) | 1.26-1.91 | met |
| testmode_exit: VREF move on leaving | <= 1 mV | 0.33 mV (tt) | 0.30-0.33 | met |
| model_match, logic_bench, logic_reset, flow_* |  | not built yet |  | pending |
| own: core_zero_tc (core alone, tt) [F1] | 1195-1205 mV | 1201.1 mV |  | met |
| own: vref_untrimmed_sigma [F6] | <= 10 mV | 9.66 mV |  | met |
| own: tc_trimmed_samples (second review, case 1) | <= 60 ppm/C | 70.5 ppm/C (tt, sample 25) | 9.6-70.5, 4 of 30 over | unmet, pending |
| own: exit_from_vbe_refused (case 2) | <= 1 mV | 0 mV |  | met |
| own: trim reach +7 / -8, largest step [F14, F4] | >= 37 / <= -40 / <= 6.8 mV | 41.9 / -41.4 / 6.49 mV |  | met |
| own: loop_gain_dc / supply_gain_dc [F15] | >= 60 / <= -6 dB | 60.4 dB (ff_hot) / -11.3 dB (ss_cold) |  | met |
| own: injector_off [F8] | <= 100 nA | 93.1 nA (ff_hot) | 41.5-93.1 | met |
| own: VCCD late: settle / TPIN undriven [F9] | <= 1 % / <= 50 mV | 0.0001 % / 9.9 mV (ff_hot) |  | met |

Not built yet, and so unmet (signoff/pending lists each with its reason): the model and its
match row, the logic bench and reset test, the OpenROAD flow of the controller, the drawn core
and amplifier (the PSNA rows therefore run on the schematic core, not the extracted one), the
three other planted faults and the datasheet. One row is measured and unmet: the box TC after
trim over the 30 mismatch samples (the project's own row from the second review).

## Set up and run

The project uses the machine's ngspice 45 (with XSPICE and ivlng), xschem, Icarus Verilog, the
SKY130 kit under `$PDK_ROOT` and the `signoff` command; Python 3.11 with pytest, numpy and
scipy (`.ci/run` installs those). The project root's path must have no capital letters: ngspice
lowercases the d_cosim model's path to the compiled controller.

    make bench CORNER=ss TEMP=-20 VDD=2.7   # the whole reference at one corner
    make test                               # pytest, then signoff run on each configuration

`make all` builds everything from source (schematics, leaf netlists, the controller, the drawn
leaves' GDS); `make psna` prints T(s), h(s), h/(1+T) and PSNA against frequency; `make trim` runs
the tester's trim in transients (serial key, VREF then VBE1 then VBE2 on the pin, the code, a
check against 4 mV). `make layout` draws kalvo_core and kalvo_amp from layout/*.tcl (Magic, the
kit's generators) into build/layout/ with their pictures doc/kalvo_core_layout.png and
doc/kalvo_amp_layout.png, and `make pex` extracts them, capacitance only, into build/pex/;
signoff/kalvo_core.toml and signoff/kalvo_amp.toml sign each drawn leaf off alone (DRC, LVS,
one row on the block). `make crossings` runs each block's shortest bench at the crossings of
benches/crossings.toml, outside CI. `make model` and `datasheet` are not built yet and say so.

`signoff` is a tool this project needs: it is the project's sign-off, and only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending.
CI (`.ci/run`) runs `make test` on a clean clone; the run of f447c0d took 178 s in all, 176 s of it `make test` (pytest 7 s, `signoff run` about 165 s), on 8 cores.
