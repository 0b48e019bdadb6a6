# kalvo_mux: a bench that holds VREF up before VDDA closes the VREF route

**Seen.** In a deck with seven kalvo_ls (VCCD absent), kalvo_trimsel and kalvo_mux, VDDA ramping
0 to full in 10 us and VREF, A and E2 held by ideal sources from t = 0, TPIN (10 pF, 10 MOhm)
charged to 1.2 V during the first 3 us, with every select open.

**Cause.** While VDDA (the PMOS n-well) is below VREF, the VREF switch PMOS's source junction
to its n-well is forward-biased and its gate, driven from the still-low VDDA, is below its
source: the PMOS conducts from VREF to TPIN. The core can never put VREF above VDDA, so this was
the bench, not the circuit.

**Fix.** Bench sources for VREF, A and E2 ramp with VDDA (below it at every instant); then TPIN
stays under 4.3 mV (its 0.23-0.46 nA of leakage into 10 MOhm) at every corner. The same path
is a real limit for the pin: TPIN must not be driven above VDDA + 0.5 V (for instance by a tester
while VDDA is off), or the PMOS drain junctions conduct into VDDA.
