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


def halved(block, prefix, top, bottom, units, why, half_why):
    """units Ru from top to bottom: whole units in series and, for a half, two Ru in parallel at the
    bottom end (prefix + "H_1", "H_2"); each its own instance."""
    whole = int(units)
    if units not in (whole, whole + 0.5) or whole < 1:
        raise SystemExit(f"{prefix}: {units} Ru, whole units or whole units and one half")
    half = units != whole
    string(block, prefix, top, f"{prefix.lower()}_p" if half else bottom, whole, why)
    if half:
        for k in (1, 2):
            block.device("res_high_po", f"{prefix}H_{k}", {"P": f"{prefix.lower()}_p", "M": bottom, "B": "VSS"},
                         {"W": CORE["ru_w_um"], "L": CORE["ru_l_um"], "mult": 1},
                         half_why if k == 1 else f"second unit of {prefix}'s half")


def draw(block):
    taps = CORE["ladder_units"] + 1
    for name in ["VREF", "A", "E2", *[f"T{k}" for k in range(taps)], "VSS"]:
        block.port(name)
    block.device("pnp_05v5", "Q1", {"C": "VSS", "B": "QB1", "E": "A"}, {},
                 "Q1: one W0p68L0p68 unit at the array centre; about 2.9 uA, below 10 % of ikf (33 uA), and 30 times the test pin's 10 MOhm load [F1, L4]; "
                 "its base through RB to VSS (curvature correction)")
    for k in range(CORE["area_ratio"]):
        block.device("pnp_05v5", f"Q2_{k + 1}", {"C": "VSS", "B": "VSS", "E": "E2"}, {},
                     f"Q2 unit {k + 1} of {CORE['area_ratio']}: own instance for its own mismatch draw, common centroid around Q1")
    ru = f"Ru W {CORE['ru_w_um']} um L {CORE['ru_l_um']} um, about 4.2 k"
    halved(block, "R1", "VREF", "A", CORE["r1_units"],
           f"R1: {CORE['r1_units']} x {ru}; sets I1 = P/R1 = 2.9 uA at the 1.200 V zero-TC point [F1, L4]",
           "R1's half unit: two Ru in parallel; a whole unit moves the zero-TC point by 9 mV")
    # R2a: the n-diffusion segment at the top, then res_high_po units down to the trim segment.
    poly = CORE["r2a_units"] - CORE["r2a_nd_ru"]
    if poly != int(poly):
        raise SystemExit(f"r2a_units - r2a_nd_ru = {poly}: the poly part of R2a must be whole units")
    nd_l = round(CORE["r2a_nd_ru"] * CORE["ru_ohm"] / CORE["nd_sheet_ohm"] * CORE["nd_w_um"], 2)
    block.device("res_generic_nd", "RN", {"P": "VREF", "M": "r2a_0", "B": "VSS"},
                 {"W": CORE["nd_w_um"], "L": nd_l, "mult": 1},
                 f"RN: curvature correction, the top {CORE['r2a_nd_ru']} Ru of R2a in n+ diffusion (W {CORE['nd_w_um']} um, L {nd_l} um): "
                 "its TC of 1.42e-3/K against the poly's 0.51e-3/K makes G rise with T, a convex T(T - T0) term in VREF that cancels most of the bow")
    string(block, "R2A", "r2a_0", "T0", int(poly),
           f"R2a: {int(poly)} Ru above the trim segment, below RN; R2a about R1 so I2 about I1")
    for k, units in enumerate(CORE["seg_shunt_strings"]):
        halved(block, f"RS{k + 1}", "T0", f"T{taps - 1}", units,
               f"trim shunt string {k + 1}: {units} Ru; the strings in parallel with the ladder make one step about 0.041 Ru, "
               "about 5.3 mV, so -8 reaches -40 mV and no step exceeds 6.8 mV at any corner [F4, F14]",
               f"RS{k + 1}'s half unit: two Ru in parallel")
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
    # RB: Q1's base to VSS.
    halved(block, "RB", "QB1", "VSS", CORE["rb_units"],
           f"RB: curvature correction, {CORE['rb_units']} Ru from Q1's base to VSS: Q1's base current I1/beta, with beta rising as "
           "T^2.2, lifts A by a cold-heavy convex term and raises the zero-TC point; no current of its own",
           "RB's half unit: two Ru in parallel")
    for k in (1, 2):
        block.device("res_high_po", f"RD_{k}", {"P": "VSS", "M": "VSS", "B": "VSS"},
                     {"W": CORE["ru_w_um"], "L": CORE["ru_l_um"], "mult": 1},
                     "dummy unit at the end of the interdigitated strings, shorted to VSS (etch edge)")
