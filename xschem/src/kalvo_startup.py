"""kalvo_startup: sources current into GATE while VREF is below about 1.0 V or while no bias current
flows. SX is pulled up weakly by a copy of the bias current; it falls only when both MSV (gate VREF) and MSB (gate vbn) conduct,
and the inverter MIP/MIN then turns the injector MINJ off. Its kick exceeds the OTA's largest
sink (10 uA), so the loop can never hold VREF below the threshold [F8, F10]."""

ABOUT = "start-up injector into GATE, off once VREF is up and bias current flows"


def fet(block, kind, name, d, g, s, b, w, l, why):
    block.device(kind, name, {"D": d, "G": g, "S": s, "B": b}, {"W": w, "L": l, "nf": 1}, why)


def draw(block):
    for name in ("GATE", "VREF", "VBP", "VBN", "VDDA", "VSS"):
        block.port(name)
    p, n = "pfet_g5v0d10v5", "nfet_g5v0d10v5"
    fet(block, p, "MPU1", "SXU", "VBP", "VDDA", "VDDA", 0.42, 20, "weak pull-up of SX from vbp: two W/L 0.42/20 in series, about 1/50 of the 2.5 uA unit, so the draw once done is about 60 nA (<= 100 nA)")
    fet(block, p, "MPU2", "SX", "VBP", "SXU", "VDDA", 0.42, 20, "second half of the weak pull-up")
    fet(block, n, "MSV", "SX", "VREF", "SY", "VSS", 0.5, 8, "VREF sense: W/L 0.5/8, long so it trips near 1.0 V, above the VREF at which the core conducts")
    fet(block, n, "MSB", "SY", "VBN", "VSS", "VSS", 2, 1, "bias sense: conducts only once vbn is up, so the kick lasts until bias current flows [F8]")
    fet(block, p, "MIP", "SZ", "SX", "VDDA", "VDDA", 1, 1, "inverter PMOS: SZ low (kick on) while SX is high")
    fet(block, n, "MIN", "SZ", "SX", "VSS", "VSS", 1, 1, "inverter NMOS")
    fet(block, p, "MINJ1", "SINJ", "SZ", "VDDA", "VDDA", 4, 2, "injector, upper half: two W/L 4/2 in series act as 4/4 at full VSG, tens of uA, more than the OTA's 10 uA sink [F10]")
    fet(block, p, "MINJ2", "GATE", "SZ", "SINJ", "VDDA", 4, 2, "injector, lower half: the stack cuts its off-state leakage into GATE, whose impedance sets the loop gain at ff_hot")
