"""kalvo_mux: the test mux. Three transmission gates bring VREF (select S0), A = VBE1 (S1) and
E2 = VBE2 (S2) to TPIN. Sx is a level shifter's OUT (1 = closed), SxB its OUTB; the PMOS gates take
SxB, so that with the logic unpowered (S = 0, SB = VDDA) every route is open [F9]. TPIN has no
pull-down: it is high impedance when all routes are open.

At 0.7-1.2 V the NMOS does the work (the PMOS, with its n-well at VDDA, barely conducts there), so
the NMOS sets Ron (<= 2 k at ss_cold on the VREF and VBE1 routes [F4, F7]); each PMOS is as wide as
its NMOS so that their gate overlap charges cancel when both gates move at once.

The VREF route's gates are driven by two starved inverters (a long PMOS and a stack of long NMOS
limit the current into a 0.5 pF cap_mim_m3_1 on each gate line), so both gate edges ramp in 1-1.7 us
(10-90 %) over the corners and the follower absorbs the switch's channel charge when it opens
[F11]. The NMOS gate line is the inverse of S0B and the PMOS gate line the inverse of S0, which keeps
the unpowered state open. The other two routes switch directly."""

ABOUT = "test mux: transmission gates VREF / A / E2 to TPIN; VREF route with slowed gate edges"

W_VREF, W_VBE, L_SW = 8, 4, 0.5
STARVE_N_UNITS = 3      # NMOS 0.42/20 in series limiting the falling edge of a gate line
C_SLOW = 16             # cap_mim_m3_1 W = L in um on each slowed gate line (about 0.5 pF)


def fet(block, kind, name, d, g, s, w, l, why):
    body = "VSS" if kind.startswith("nfet") else "VDDA"
    block.device(kind, name, {"D": d, "G": g, "S": s, "B": body}, {"W": w, "L": l, "nf": 1, "mult": 1}, why)


def starved_inverter(block, tag, inp, out, first):
    """out = not inp, its edges limited to about 1-2 uA into C_SLOW."""
    fet(block, "pfet_g5v0d10v5", f"MPS_{tag}", f"sp_{tag}", "VSS", "VDDA", 0.42, 20,
        "rising-edge limiter: PMOS 0.42/20 (L 20 is the model's longest), gate at VSS, 0.9-1.9 uA over the corners "
        "into the 0.5 pF line, about 1 us for the full swing [F11]" if first else f"rising-edge limiter of {out}")
    fet(block, "pfet_g5v0d10v5", f"MPD_{tag}", out, inp, f"sp_{tag}", 1, 0.5,
        f"inverter PMOS of the slowed line {out}: a switch, the limiter sets the edge")
    fet(block, "nfet_g5v0d10v5", f"MND_{tag}", out, inp, f"sn_{tag}_1", 1, 0.5,
        f"inverter NMOS of the slowed line {out}: a switch, the limiter sets the edge")
    nodes = [f"sn_{tag}_{k}" for k in range(1, STARVE_N_UNITS + 1)] + ["VSS"]
    for k in range(STARVE_N_UNITS):
        fet(block, "nfet_g5v0d10v5", f"MNS_{tag}_{k + 1}", nodes[k], "VDDA", nodes[k + 1], 0.42, 20,
            f"falling-edge limiter: {STARVE_N_UNITS} NMOS 0.42/20 in series, gate at VDDA, about the PMOS limiter's current "
            "(electrons are about three times as mobile)" if first and k == 0 else f"falling-edge limiter unit {k + 1} of {out}")
    block.device("cap_mim_m3_1", f"CS_{tag}", {"c0": out, "c1": "VSS"}, {"W": C_SLOW, "L": C_SLOW, "MF": 1},
                 f"slow-edge cap {C_SLOW} x {C_SLOW} um, about 0.5 pF (0.46 pF at cap low): with the limiter, at most about 4 V/us on the gate [F11]"
                 if first else f"slow-edge cap of {out}")


def draw(block):
    for name, direction in (("VREF", "inout"), ("A", "inout"), ("E2", "inout"), ("TPIN", "inout"),
                            ("S0", "in"), ("S0B", "in"), ("S1", "in"), ("S1B", "in"), ("S2", "in"), ("S2B", "in"),
                            ("VDDA", "inout"), ("VSS", "inout")):
        block.port(name, direction)
    # VREF route, gates slowed.
    fet(block, "nfet_g5v0d10v5", "MN0", "TPIN", "G0N", "VREF", W_VREF, L_SW,
        f"VREF switch NMOS W {W_VREF}: Ron about 1 k at 1.2 V, ss_cold, VDDA 2.7 V (budget 2 k [F4]); "
        "off leakage about 0.25 nA at ff_hot; channel charge about 15 fC, absorbed by the follower over the slowed edge [F11]")
    fet(block, "pfet_g5v0d10v5", "MP0", "TPIN", "G0P", "VREF", W_VREF, L_SW,
        "VREF switch PMOS: as wide as MN0 so the overlap charges of the two opposite gate ramps cancel")
    starved_inverter(block, "n", "S0B", "G0N", True)
    starved_inverter(block, "p", "S0", "G0P", False)
    # VBE1 and VBE2 routes, direct gates.
    fet(block, "nfet_g5v0d10v5", "MN1", "TPIN", "S1", "A", W_VBE, L_SW,
        f"VBE1 switch NMOS W {W_VBE}: Ron about 1 k at 0.7-0.85 V at ss_cold (budget 2 k [F7]); small, since A is a 0.4 pF node [F10]")
    fet(block, "pfet_g5v0d10v5", "MP1", "TPIN", "S1B", "A", W_VBE, L_SW, "VBE1 switch PMOS, as wide as MN1")
    fet(block, "nfet_g5v0d10v5", "MN2", "TPIN", "S2", "E2", W_VBE, L_SW,
        f"VBE2 switch NMOS W {W_VBE}: as MN1 (VBE2 about 0.72 V)")
    fet(block, "pfet_g5v0d10v5", "MP2", "TPIN", "S2B", "E2", W_VBE, L_SW, "VBE2 switch PMOS, as wide as MN2")
