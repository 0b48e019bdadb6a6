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
    # PMOS current sources copy the bias unit W/L 8/4 at 2.5 uA (overdrive about 0.25 V), so
    # that the loads keep 0.4 V or more of VSD at 2.7 V and 85 C [L1].
    fet(block, p, "MT", "TAIL", "VBP", "VDDA", "VDDA", 64, 4, 8, "tail: 8x the bias PMOS unit (8/4), 20 uA; L 4 for output resistance")
    # Input pair, four units a side (ABBA over BAAB in the drawn array): each its own mismatch draw.
    # The kit's 5 V PMOS has sigma(VT) = 12 mV um / sqrt(WL): 1280 um2 a side gives 0.47 mV [L2].
    for side, gate, drain in (("1", "INP", "F1"), ("2", "INN", "F2")):
        for unit in "abcd":
            fet(block, p, f"M{side}{unit}", drain, gate, "TAIL", "TAIL", 80, 4, 8,
                f"input {gate}: 4 units W/L 80/4 a side, 1280 um2: sigma(dVT) 0.47 mV, the largest share of sigma(Vos) [L2]; larger couples the tail's supply ripple into the inputs through the gate-well capacitance (notes: pair-couples-supply); weak inversion at 10 uA, gm about 160 uA/V; well at the tail")
    fet(block, n, "MB1", "F1", "LEFT", "VSS", "VSS", 12, 20, 2, "folding sink: 12.5 uA (pair 10 + load 2.5), W/L 12/20: L at the kit's 20 um bin limit sets its offset share (0.23 mV, as 1/L); wider would load the mirror node LEFT and cost phase margin")
    fet(block, n, "MB2", "F2", "LEFT", "VSS", "VSS", 12, 20, 2, "folding sink, mirror of MB1: the mirror turns the pair's difference to one output")
    fet(block, n, "MC1", "LEFT", "VBNC", "F1", "VSS", 16, 8, 2, "NMOS cascode, diode side of the low-voltage cascode mirror, 2.5 uA")
    fet(block, n, "MC2", "OUT", "VBNC", "F2", "VSS", 16, 8, 2, "NMOS cascode at OUT, W/L 16/8 at 2.5 uA: L 8 for its gain (T0 >= 60 dB at the hot corners)")
    fet(block, p, "MP1", "P1", "VBP", "VDDA", "VDDA", 28, 14, 2, "PMOS load: W/L 28/14 = the unit's 8/4 ratio, 2.5 uA; 392 um2 at gm 0.13x the pair's: offset share 0.11 mV [L2]; its gate bypassed to VDDA, so its current ignores VDDA")
    fet(block, p, "MP2", "P2", "VBP", "VDDA", "VDDA", 28, 14, 2, "PMOS load at the output side, 2.5 uA, as MP1")
    fet(block, p, "MPC1", "LEFT", "VBPC", "P1", "VDDA", 40, 4, 4, "PMOS cascode, W/L 40/4 at 2.5 uA: overdrive about 0.1 V, so OUT may rise to VDDA - 0.8 V [L1]")
    fet(block, p, "MPC2", "OUT", "VBPC", "P2", "VDDA", 40, 4, 4, "PMOS cascode at OUT, as MPC1; output resistance to VDDA above that to VSS, so h_amp <= -6 dB [F15]")
    block.device("cap_mim_m3_1", "CC", {"c0": "OUT", "c1": "VSS"}, {"W": 40, "L": 40, "MF": 1},
                 "CC: 40 x 40 um MIM, about 3.3 pF to VSS: dominant pole; with the pair's 160 uA/V it puts the loop unity gain near 0.7 MHz; to VSS so the follower's gate stays still against ground")
    block.device("nfet_05v0_nvt", "MF", {"D": "VDDA", "G": "GATE", "S": "VREF", "B": "VSS"}, {"W": 40, "L": 2, "nf": 8},
                 "native follower: W/L 40/2, 16 uA, gm >= 300 uA/V puts its pole >= 4x the unity gain with 12 pF; L 2 for a small h_r")
    fet(block, n, "MS", "VREF", "VBN", "VSS", "VSS", 8, 4, 1, "follower sink: 4x the NMOS bias unit, 10 uA, so the follower carries 16 uA with the core's 6")
