"""kalvo_trimsel: the trim tap selector. A 4-level binary tree of 30 NMOS pass switches connects
one of the 16 taps T0..T15 of the core's trim ladder to SNS, the op-amp's INN.

C0..C3 is the applied trim code at VDDA levels (from level shifters), two's complement with C3 the
sign; the tap is code + 8, so the tap index bits are {not C3, C2, C1, C0}: code -8 (1000) selects
T0, code 0 (an unblown fuse, and the level shifters' unpowered state) T8, code +7 T15. Level 1
(C0) joins tap pairs, level 4 (C3) sits at SNS, so only two switch drains load SNS.

The switch gates are driven from VG, VDDA through an RC low-pass (24 Ru, about 100 k, and a
2 pF MIM: corner near 800 kHz), not from VDDA itself: an on switch's gate couples supply noise
into the tap string through its channel capacitance, and the loop takes that as an input signal.
Each code bit is buffered by two inverters on VG (CkB, then CkP), so no level-shifter output
reaches a switch gate; the inverters draw only leakage from VG. The filter takes PSNA at 10 MHz
from -31.8 to -39.2 dB (psna bench, tt). At 100 kHz it is too slow: the 15 on switches' gates
still set PSNA there (-39.6 dB with VG, -58 dB with the gates on a quiet supply, same bench), an
open item for the next issue (one-hot selection or a quiet gate supply).

Only the op-amp's gate leakage flows through the path, so Ron sets nothing at DC; it sets the INN
pole with the tap's own resistance and the path and op-amp capacitance [F5]. Switch W is the
smallest that keeps 4 Ron well under 20 k at ss_cold; small switches also keep the off leakage
into SNS and the path capacitance small."""

ABOUT = "trim tap selector: 4-level tree of 30 nfet_g5v0d10v5 switches, taps T0..T15 to SNS, code {C3..C0} two's complement"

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
            why = (f"buffer of C{k} on VG: static CMOS (W/L 1/0.5), drives eight or fewer switch gates; the code is static"
                   if k == 0 and stage == 0 else f"buffer stage {stage + 1} of C{k}, on VG")
            hv(block, "pfet_g5v0d10v5", f"MPI{k}{'ab'[stage]}", y, a, "VG", 1, 0.5, why)
            hv(block, "nfet_g5v0d10v5", f"MNI{k}{'ab'[stage]}", y, a, "VSS", 1, 0.5, f"buffer stage {stage + 1} of C{k}, pull-down")
    # level l joins nodes of level l-1 (level 0 = the taps) in pairs; the odd one of each pair is
    # closed by C(l-1) = 1, the even one by its complement. At level 4 the bit is not C3: the upper
    # half (T8..T15) is taken when C3 = 0, so that switch gets C3B and the lower half's gets C3.
    nodes = [f"T{k}" for k in range(16)]
    first = True
    for level in range(1, 5):
        bit = level - 1
        out = ["SNS"] if level == 4 else [f"n{level}_{j}" for j in range(len(nodes) // 2)]
        for j in range(len(nodes) // 2):
            upper, lower = nodes[2 * j + 1], nodes[2 * j]
            if level == 4:
                g_upper, g_lower = "C3B", "C3P"
            else:
                g_upper, g_lower = f"C{bit}P", f"C{bit}B"
            for node, gate, tag in ((upper, g_upper, "u"), (lower, g_lower, "l")):
                why = (f"pass switch W {SW_W} L {SW_L}: Ron about 2 k at ss_cold (4 in series about 8 k, under the 20 k INN-pole limit [F5]); "
                       "off leakage pA at ff_hot; source and drain near 0.8 V, gate at VG (VDDA filtered) or VSS") if first else \
                      f"level {level} switch ({'bit not C3' if level == 4 else f'bit C{bit}'}), {node} to {out[j]}"
                first = False
                hv(block, "nfet_g5v0d10v5", f"MS{level}_{j}{tag}", out[j], gate, node, SW_W, SW_L, why)
        nodes = out
