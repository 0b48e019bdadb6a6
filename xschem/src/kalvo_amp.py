"""kalvo_amp: folded-cascode OTA with a PMOS input pair, an NMOS low-voltage cascode mirror at the
folding nodes, PMOS cascode current-source loads, CC from OUT to VSS, and the native NMOS source
follower (GATE to VREF) with its 10 uA sink. OUT and GATE are separate ports so that the loop can
be broken between them [F2]; the top level joins them. INP takes A and INN takes SNS: a rise of
INN lowers OUT, as the loop needs."""

ABOUT = "folded-cascode OTA (PMOS input), CC to VSS, native follower to VREF"


def fet(block, kind, name, d, g, s, b, w, l, nf, why):
    block.device(kind, name, {"D": d, "G": g, "S": s, "B": b}, {"W": w, "L": l, "nf": nf}, why)


def draw(block):
    for name in ("INP", "INN", "OUT", "GATE", "VREF", "VBP", "VBPC", "VBN", "VBNC", "VDDA", "VSS"):
        block.port(name)
    p, n = "pfet_g5v0d10v5", "nfet_g5v0d10v5"
    fet(block, p, "MT", "TAIL", "VBP", "VDDA", "VDDA", 8, 4, 2, "tail: 4x the bias PMOS unit (2/4), 10 uA; L 4 for output resistance")
    # Input pair, four units a side (ABBA BAAB in the drawn array): each its own mismatch draw.
    # The kit's 5 V PMOS has sigma(VT) = 12 mV um / sqrt(WL): 640 um2 a side gives 0.67 mV.
    for side, gate, drain in (("1", "INP", "F1"), ("2", "INN", "F2")):
        for unit in "abcd":
            fet(block, p, f"M{side}{unit}", drain, gate, "TAIL", "TAIL", 40, 4, 8,
                f"input {gate}: 4 units W/L 40/4 a side, 640 um2: sigma(dVT) 0.67 mV [F6]; W/L 40 a side keeps it in weak inversion, gm about 100 uA/V; well at the tail")
    fet(block, n, "MB1", "F1", "LEFT", "VSS", "VSS", 10, 20, 2, "folding sink: 10 uA, W/L 10/20 (L at the kit's 20 um bin limit): 200 um2 and an overdrive of about 0.5 V, so its gm is 0.4x the pair's and its offset share 0.3 mV")
    fet(block, n, "MB2", "F2", "LEFT", "VSS", "VSS", 10, 20, 2, "folding sink, mirror of MB1: the mirror turns the pair's difference to one output")
    fet(block, n, "MC1", "LEFT", "VBNC", "F1", "VSS", 16, 8, 2, "NMOS cascode, diode side of the low-voltage cascode mirror")
    fet(block, n, "MC2", "OUT", "VBNC", "F2", "VSS", 16, 8, 2, "NMOS cascode at OUT, W/L 16/8: L 8 keeps its gain (and T0 >= 60 dB) at ff_hot")
    fet(block, p, "MP1", "P1", "VBP", "VDDA", "VDDA", 16, 16, 2, "PMOS load: W/L 16/16 = 2x the unit 2/4, 5 uA; 256 um2, gm 0.23x the pair's: offset share 0.24 mV; its gate bypassed to VDDA, so its current ignores VDDA")
    fet(block, p, "MP2", "P2", "VBP", "VDDA", "VDDA", 16, 16, 2, "PMOS load at the output side, 5 uA, as MP1")
    fet(block, p, "MPC1", "LEFT", "VBPC", "P1", "VDDA", 8, 8, 1, "PMOS cascode, W/L 8/8: output resistance to VDDA above that to VSS, so h_amp <= -6 dB [F15]")
    fet(block, p, "MPC2", "OUT", "VBPC", "P2", "VDDA", 8, 8, 1, "PMOS cascode at OUT, as MPC1 [F15]")
    block.device("cap_mim_m3_1", "CC", {"c0": "OUT", "c1": "VSS"}, {"W": 26, "L": 26, "MF": 1},
                 "CC: 26 x 26 um MIM, about 1.4 pF to VSS: dominant pole; with the pair's 75 uA/V it puts the loop unity gain at 0.5-1 MHz; to VSS so the follower's gate stays still against ground")
    block.device("nfet_05v0_nvt", "MF", {"D": "VDDA", "G": "GATE", "S": "VREF", "B": "VSS"}, {"W": 40, "L": 2, "nf": 8},
                 "native follower: W/L 40/2, 15 uA, gm >= 300 uA/V puts its pole >= 4x the unity gain with 12 pF; L 2 for a small h_r")
    fet(block, n, "MS", "VREF", "VBN", "VSS", "VSS", 8, 4, 1, "follower sink: 4x the NMOS bias unit, 10 uA, so the follower carries 15 uA with the core's 5")
