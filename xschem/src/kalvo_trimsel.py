"""kalvo_trimsel: the trim tap selector. One NMOS pass switch a tap connects one of the 16 taps
T0..T15 of the core's trim ladder to SNS, the op-amp's INN; a one-hot decoder closes exactly one.

C0..C3 is the applied trim code at VDDA levels (from level shifters), two's complement with C3 the
sign; the tap is code + 8, so the tap index bits are {not C3, C2, C1, C0}: code -8 (1000) selects
T0, code 0 (an unblown fuse, and the level shifters' unpowered state) T8, code +7 T15.

One on switch [L3]: an on switch's gate couples supply noise into the tap string through its
channel capacitance, and the loop takes that as an input signal. The first selector, a binary
tree, had 15 switches on and set PSNA at 100 kHz (-39.6 dB where h/(1+T) gave -54.7 dB); a
one-hot selector has one, and the 15 off switches' gates sit at VSS. The decoder runs on VG,
VDDA through an RC low-pass (24 Ru, about 100 k, and a 2 pF MIM: corner near 800 kHz), which
also filters that one gate at 10 MHz. Each code bit is buffered by two inverters on VG (CkB, then
CkP); NAND2 predecoders make the active-low lines LOBj (index bits 1..0 = j) and HIBi (index bits
3..2 = i), and one NOR2 a tap makes SELt = not(HIBi or LOBj), t = 4 i + j. All static CMOS, drawing
only leakage from VG.

Only the op-amp's gate leakage flows through the path, so Ron sets nothing at DC; it sets the INN
pole with the tap's own resistance and the path and op-amp capacitance [F5]. The switches, the
decoder's NAND2 and NOR2 gates and the tap wiring are a regular array, typed out here."""

ABOUT = "trim tap selector: one-hot, 16 nfet_g5v0d10v5 switches (one on), NAND2/NOR2 decoder on a filtered VDDA, code {C3..C0} two's complement"

SW_W, SW_L = 2, 0.5


def hv(block, kind, name, d, g, s, w, l, why):
    body = "VSS" if kind.startswith("nfet") else "VG"
    block.device(kind, name, {"D": d, "G": g, "S": s, "B": body}, {"W": w, "L": l, "nf": 1, "mult": 1}, why)


def draw(block):
    for k in range(16):
        block.port(f"T{k}")
    block.port("SNS", "out")
    for k in range(4):
        block.port(f"C{k}", "in")
    block.port("VDDA")
    block.port("VSS")
    for k in range(24):
        a, b = ("VDDA" if k == 0 else f"rg_{k}"), ("VG" if k == 23 else f"rg_{k + 1}")
        block.device("res_high_po", f"RG_{k + 1}", {"P": a, "M": b, "B": "VSS"}, {"W": 1.41, "L": 17.0, "mult": 1},
                     "gate-supply filter: 24 Ru (about 100 k) from VDDA to VG; only leakage flows, so VG sits at VDDA at DC" if k == 0 else f"gate-supply filter unit {k + 1}")
    block.device("cap_mim_m3_1", "CG", {"c0": "VG", "c1": "VSS"}, {"W": 32, "L": 32, "MF": 1},
                 "gate-supply filter: 32 x 32 um MIM, about 2 pF: with 100 k a corner near 800 kHz, -22 dB at 10 MHz")
    for k in range(4):
        for stage, (a, y) in enumerate(((f"C{k}", f"C{k}B"), (f"C{k}B", f"C{k}P"))):
            why = (f"buffer of C{k} on VG: static CMOS (W/L 1/0.5), drives two predecoder NAND2 inputs; the code is static"
                   if k == 0 and stage == 0 else f"buffer stage {stage + 1} of C{k}, on VG")
            hv(block, "pfet_g5v0d10v5", f"MPI{k}{'ab'[stage]}", y, a, "VG", 1, 0.5, why)
            hv(block, "nfet_g5v0d10v5", f"MNI{k}{'ab'[stage]}", y, a, "VSS", 1, 0.5, f"buffer stage {stage + 1} of C{k}, pull-down")
    # Decoder: literals of the tap index bits; bit 3 is not C3.
    lit = {(0, 1): "C0P", (0, 0): "C0B", (1, 1): "C1P", (1, 0): "C1B",
           (2, 1): "C2P", (2, 0): "C2B", (3, 1): "C3B", (3, 0): "C3P"}
    first = True
    for half, name in ((0, "LOB"), (1, "HIB")):
        for j in range(4):
            a, b = lit[(2 * half, j & 1)], lit[(2 * half + 1, j >> 1)]
            out = f"{name}{j}"
            why = ("predecoder NAND2 (W/L 1/0.5): active-low line, low when both index literals are high; static" if first
                   else f"predecoder NAND2 of {out}")
            first = False
            hv(block, "pfet_g5v0d10v5", f"MPA_{out}", out, a, "VG", 1, 0.5, why)
            hv(block, "pfet_g5v0d10v5", f"MPB_{out}", out, b, "VG", 1, 0.5, f"{out} pull-up, second input")
            hv(block, "nfet_g5v0d10v5", f"MNA_{out}", out, a, f"{out.lower()}_s", 1, 0.5, f"{out} pull-down, first of two in series")
            hv(block, "nfet_g5v0d10v5", f"MNB_{out}", f"{out.lower()}_s", b, "VSS", 1, 0.5, f"{out} pull-down, second in series")
    for t in range(16):
        i, j, sel = t >> 2, t & 3, f"SEL{t}"
        first = t == 0
        hv(block, "pfet_g5v0d10v5", f"MPA_{sel}", f"{sel.lower()}_p", f"HIB{i}", "VG", 1, 0.5,
           "tap NOR2 (W/L 1/0.5, two PMOS in series): SELt high only when HIBi and LOBj are both low; static" if first else f"{sel} pull-up, first in series")
        hv(block, "pfet_g5v0d10v5", f"MPB_{sel}", sel, f"LOB{j}", f"{sel.lower()}_p", 1, 0.5, f"{sel} pull-up, second in series")
        hv(block, "nfet_g5v0d10v5", f"MNA_{sel}", sel, f"HIB{i}", "VSS", 1, 0.5, f"{sel} pull-down by HIB{i}")
        hv(block, "nfet_g5v0d10v5", f"MNB_{sel}", sel, f"LOB{j}", "VSS", 1, 0.5, f"{sel} pull-down by LOB{j}")
        why = (f"pass switch W {SW_W} L {SW_L}: the only on switch, Ron about 2 k at ss_cold (under the 20 k INN-pole limit [F5]); "
               "off leakage pA at ff_hot; source and drain near 0.8 V, gate at VG (on) or VSS (off)") if first else f"pass switch of T{t}"
        hv(block, "nfet_g5v0d10v5", f"MS_{t}", "SNS", sel, f"T{t}", SW_W, SW_L, why)
