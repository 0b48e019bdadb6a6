"""kalvo_ls: 1.8 V to 3.3 V level shifter, one instance per controller bit (seven in kalvo).

IN is a VCCD-level logic signal; OUT = IN at VDDA level, OUTB its complement. A VCCD inverter makes
INB; MN1 (gate IN) and MN2 (gate INB) pull the cross-coupled PMOS pair MP1/MP2 down, and two
VDDA inverters buffer node X (high when IN is low) into OUT and OUT into OUTB.

Defined unpowered state [F9]: with VCCD at 0 V both pull-downs are off and the latch alone would
keep whatever state it had. A weak pull-up on X, a stack of long PMOS whose gates sit on VCCD,
is strong when VCCD is absent (gate at 0 V) and so drives X high, OUT = 0 and OUTB = VDDA from any
start: it only has to beat the off leakage of MN1 and MP1. With VCCD present it is weak (gate at
VCCD) and fights MN1 only while IN is high; that fight is the shifter's static current. OUT and
OUTB both come from X, so node Y (floating while VCCD is absent) sets neither."""

ABOUT = "1.8 V to 3.3 V level shifter; weak VCCD-gated pull-up gives OUT = 0, OUTB = VDDA with VCCD absent"

PULL_UNITS = 6          # PMOS 0.42/20 in series in the weak pull-up (one long device of L 120 um)


def hv(block, kind, name, d, g, s, w, l, why):
    body = "VSS" if kind.startswith("nfet") else "VDDA"
    block.device(kind, name, {"D": d, "G": g, "S": s, "B": body}, {"W": w, "L": l, "nf": 1, "mult": 1}, why)


def draw(block):
    block.port("IN", "in")
    block.port("OUT", "out")
    block.port("OUTB", "out")
    block.port("VCCD")
    block.port("VDDA")
    block.port("VSS")
    # VCCD side: the only 1.8 V devices of the leaf.
    block.device("pfet_01v8", "MPI", {"D": "INB", "G": "IN", "S": "VCCD", "B": "VCCD"},
                 {"W": 0.84, "L": 0.5, "nf": 1, "mult": 1},
                 "MPI: VCCD inverter making INB; L 0.5 (not 0.15) cuts its off leakage at ff_hot, speed is not needed")
    block.device("nfet_01v8", "MNI", {"D": "INB", "G": "IN", "S": "VSS", "B": "VSS"},
                 {"W": 0.42, "L": 0.5, "nf": 1, "mult": 1},
                 "MNI: VCCD inverter making INB; drives only MN2's gate")
    # VDDA side: g5v0d10v5.
    hv(block, "nfet_g5v0d10v5", "MN1", "X", "IN", "VSS", 4, 0.5,
       "MN1: pulls X down on IN = VCCD; W 4 so that with 1.6 V on its gate at ss_cold it beats MP1 (0.42/2) several times over")
    hv(block, "nfet_g5v0d10v5", "MN2", "Y", "INB", "VSS", 4, 0.5,
       "MN2: pulls Y down on INB = VCCD; same size as MN1")
    hv(block, "pfet_g5v0d10v5", "MP1", "X", "Y", "VDDA", 0.42, 2,
       "MP1: latch pull-up of X; minimum W and L 2 keep it weak against MN1 at 1.6 V drive")
    hv(block, "pfet_g5v0d10v5", "MP2", "Y", "X", "VDDA", 0.42, 2,
       "MP2: latch pull-up of Y; as MP1")
    nodes = ["VDDA"] + [f"pu_{k}" for k in range(1, PULL_UNITS)] + ["X"]
    for k in range(PULL_UNITS):
        hv(block, "pfet_g5v0d10v5", f"MPU_{k + 1}", nodes[k + 1], "VCCD", nodes[k], 0.42, 20,
           f"weak pull-up of X, {PULL_UNITS} x 0.42/20 in series (L 20 is the model's longest): gate on VCCD, so it drives X high "
           "with VCCD absent [F9] and, with VCCD present, passes tens of nA against MN1 at ff_hot (the static current)"
           if k == 0 else f"weak pull-up unit {k + 1} of {PULL_UNITS}")
    hv(block, "pfet_g5v0d10v5", "MPA", "OUT", "X", "VDDA", 2, 0.5,
       "MPA: output inverter X to OUT; drives the mux's slow-edge inverters or the trim selector's gates, a few fF")
    hv(block, "nfet_g5v0d10v5", "MNA", "OUT", "X", "VSS", 1, 0.5, "MNA: output inverter X to OUT")
    hv(block, "pfet_g5v0d10v5", "MPB", "OUTB", "OUT", "VDDA", 2, 0.5,
       "MPB: OUTB = not OUT, so both outputs follow X alone (Y floats while VCCD is absent)")
    hv(block, "nfet_g5v0d10v5", "MNB", "OUTB", "OUT", "VSS", 1, 0.5, "MNB: inverter OUT to OUTB")
