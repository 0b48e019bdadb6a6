"""kalvo_core: the Kuijk core. Q1 at the centre of a 3x3 pnp array, Q2 the eight around it; R1 from
VREF to A; R2 from VREF through the trim segment and R3 to E2. Every resistor is one unit Ru of
res_high_po in series, so that ratios, not absolute values, set VREF. The counts are in
kalvo/core.toml, which the trim arithmetic reads too."""

import pathlib
import tomllib

ABOUT = "Kuijk core, 3x3 pnp_05v5 array, res_high_po unit strings, 16-tap trim segment"
CORE = tomllib.loads((pathlib.Path(__file__).resolve().parents[2] / "kalvo" / "core.toml").read_text())["core"]


def string(block, prefix, top, bottom, units, why):
    """units Ru in series from top to bottom, each its own instance (own mismatch draw)."""
    nodes = [top] + [f"{prefix.lower()}_{k}" for k in range(1, units)] + [bottom]
    for k in range(units):
        block.device("res_high_po", f"{prefix}_{k + 1}", {"P": nodes[k], "M": nodes[k + 1], "B": "VSS"} ,
                     {"W": CORE["ru_w_um"], "L": CORE["ru_l_um"], "mult": 1}, why if k == 0 else f"unit {k + 1} of {prefix}")


def draw(block):
    taps = CORE["ladder_units"] + 1
    for name in ["VREF", "A", "E2", *[f"T{k}" for k in range(taps)], "VSS"]:
        block.port(name)
    block.device("pnp_05v5", "Q1", {"C": "VSS", "B": "VSS", "E": "A"}, {},
                 "Q1: one W0p68L0p68 unit at the array centre; about 2.9 uA, below 10 % of ikf (33 uA), and 30 times the test pin's 10 MOhm load [F1, L4]")
    for k in range(CORE["area_ratio"]):
        block.device("pnp_05v5", f"Q2_{k + 1}", {"C": "VSS", "B": "VSS", "E": "E2"}, {},
                     f"Q2 unit {k + 1} of {CORE['area_ratio']}: own instance for its own mismatch draw, common centroid around Q1")
    ru = f"Ru W {CORE['ru_w_um']} um L {CORE['ru_l_um']} um, about 4.2 k"
    whole = int(CORE["r1_units"])
    half = CORE["r1_units"] - whole == 0.5
    string(block, "R1", "VREF", "r1_p" if half else "A", whole,
           f"R1: {CORE['r1_units']} x {ru}; sets I1 = P/R1 = 2.9 uA at the 1.200 V zero-TC point [F1, L4]")
    if half:
        for k in (1, 2):
            block.device("res_high_po", f"R1H_{k}", {"P": "r1_p", "M": "A", "B": "VSS"},
                         {"W": CORE["ru_w_um"], "L": CORE["ru_l_um"], "mult": 1},
                         "R1's half unit: two Ru in parallel; a whole unit moves the zero-TC point by 9 mV" if k == 1 else "second unit of R1's half")
    string(block, "R2A", "VREF", "T0", CORE["r2a_units"],
           f"R2a: {CORE['r2a_units']} Ru above the trim segment; R2a about R1 so I2 about I1")
    for k, units in enumerate(CORE["seg_shunt_strings"]):
        string(block, f"RS{k + 1}", "T0", f"T{taps - 1}", units,
               f"trim shunt string {k + 1}: {units} Ru; the strings in parallel with the ladder make one step 0.044 Ru, about 5.5 mV, "
               "so -8 reaches -40 mV and no step exceeds 6.8 mV [F4, F14]")
    for k in range(CORE["ladder_units"]):
        block.device("res_high_po", f"RL_{k + 1}", {"P": f"T{k}", "M": f"T{k + 1}", "B": "VSS"},
                     {"W": CORE["ru_w_um"], "L": CORE["ru_l_um"], "mult": 1},
                     "tap ladder: 15 Ru, taps T0..T15 at its nodes; only the op-amp input current flows in a tap" if k == 0 else f"ladder unit {k + 1}")
    below = f"T{taps - 1}"
    if CORE["r2b_units"]:
        string(block, "R2B", below, "r2b_bot", CORE["r2b_units"], "R2b: fixed part of R2 below the segment")
        below = "r2b_bot"
    string(block, "R3", below, "E2", CORE["r3_units"],
           f"R3: {CORE['r3_units']} Ru; dVBE about 55 mV across R3 and the part of the segment below the tap sets I2 = 3.0 uA")
    for k in (1, 2):
        block.device("res_high_po", f"RD_{k}", {"P": "VSS", "M": "VSS", "B": "VSS"},
                     {"W": CORE["ru_w_um"], "L": CORE["ru_l_um"], "mult": 1},
                     "dummy unit at the end of the interdigitated strings, shorted to VSS (etch edge)")
