"""kalvo_trimsel: the trim tap selector. A 4-level binary tree of 30 NMOS pass switches connects
one of the 16 taps T0..T15 of the core's trim ladder to SNS, the op-amp's INN.

C0..C3 is the applied trim code at VDDA levels (from level shifters), two's complement with C3 the
sign; the tap is code + 8, so the tap index bits are {not C3, C2, C1, C0}: code -8 (1000) selects
T0, code 0 (an unblown fuse, and the level shifters' unpowered state) T8, code +7 T15. Level 1
(C0) joins tap pairs, level 4 (C3) sits at SNS, so only two switch drains load SNS. Four
inverters inside the block make C0B..C3B.

Only the op-amp's gate leakage flows through the path, so Ron sets nothing at DC; it sets the INN
pole with the tap's own resistance and the path and op-amp capacitance [F5]. Switch W is the
smallest that keeps 4 Ron well under 20 k at ss_cold; small switches also keep the off leakage
into SNS and the path capacitance small."""

ABOUT = "trim tap selector: 4-level tree of 30 nfet_g5v0d10v5 switches, taps T0..T15 to SNS, code {C3..C0} two's complement"

SW_W, SW_L = 2, 0.5


def hv(block, kind, name, d, g, s, w, l, why):
    body = "VSS" if kind.startswith("nfet") else "VDDA"
    block.device(kind, name, {"D": d, "G": g, "S": s, "B": body}, {"W": w, "L": l, "nf": 1, "mult": 1}, why)


def draw(block):
    for k in range(16):
        block.port(f"T{k}")
    block.port("SNS", "out")
    for k in range(4):
        block.port(f"C{k}", "in")
    block.port("VDDA")
    block.port("VSS")
    for k in range(4):
        hv(block, "pfet_g5v0d10v5", f"MPI{k}", f"C{k}B", f"C{k}", "VDDA", 1, 0.5,
           f"inverter C{k} to C{k}B: static CMOS, drives eight or fewer switch gates; speed not needed (the code is static)"
           if k == 0 else f"inverter C{k} to C{k}B")
        hv(block, "nfet_g5v0d10v5", f"MNI{k}", f"C{k}B", f"C{k}", "VSS", 1, 0.5,
           f"inverter C{k} to C{k}B" )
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
                g_upper, g_lower = "C3B", "C3"
            else:
                g_upper, g_lower = f"C{bit}", f"C{bit}B"
            for node, gate, tag in ((upper, g_upper, "u"), (lower, g_lower, "l")):
                why = (f"pass switch W {SW_W} L {SW_L}: Ron about 2 k at ss_cold (4 in series about 8 k, under the 20 k INN-pole limit [F5]); "
                       "off leakage pA at ff_hot; source and drain near 0.8 V, gate at VDDA or VSS") if first else \
                      f"level {level} switch ({'bit not C3' if level == 4 else f'bit C{bit}'}), {node} to {out[j]}"
                first = False
                hv(block, "nfet_g5v0d10v5", f"MS{level}_{j}{tag}", out[j], gate, node, SW_W, SW_L, why)
        nodes = out
