"""kalvo_bias: beta multiplier with a res_high_po source resistor, about 2.5 uA a branch, with its
own start-up; mirrored to vbp, vbpc (PMOS gates) and vbn, vbnc (NMOS gates). PMOS bias lines are
bypassed to VDDA and NMOS lines to VSS, so that supply noise does not reach the OTA's current
sources. RS_TOP is the top of the source resistor: its voltage over RS is the branch current."""

ABOUT = "beta-multiplier bias, 2.5 uA a branch, own start-up, bypassed bias lines"
RU = {"W": 1.41, "L": 17.0, "mult": 1}
RS_UNITS = 13


def nmos(block, name, d, g, s, w, l, why, b="VSS"):
    block.device("nfet_g5v0d10v5", name, {"D": d, "G": g, "S": s, "B": b}, {"W": w, "L": l, "nf": 1}, why)


def pmos(block, name, d, g, s, w, l, why, b="VDDA"):
    block.device("pfet_g5v0d10v5", name, {"D": d, "G": g, "S": s, "B": b}, {"W": w, "L": l, "nf": 1}, why)


def draw(block):
    for name in ("VBP", "VBPC", "VBN", "VBNC", "VDDA", "VSS"):
        block.port(name)
    # Beta multiplier: MN1 diode at 1x, MN2 at 4x over RS; PMOS mirror MP1 (diode, MN2 side) : MP2.
    nmos(block, "MN1", "VBN", "VBN", "VSS", 2, 4, "MN1: 1x unit W/L 2/4, diode; its VGS at 2.5 uA is vbn, copied by the OTA's sinks")
    nmos(block, "MN2", "VBP", "VBN", "RS_TOP", 8, 4, "MN2: 4x MN1 (K = 4): the VGS difference across RS sets the current")
    pmos(block, "MP1", "VBP", "VBP", "VDDA", 8, 4, "MP1: 1x PMOS unit W/L 8/4, diode: vbp, copied by the OTA's tail and loads; overdrive about 0.25 V at 2.5 uA, for the loads' headroom at 2.7 V [L1]")
    pmos(block, "MP2", "VBN", "VBP", "VDDA", 8, 4, "MP2: 1x (8/4), mirrors MP1 into MN1 so both branches carry 2.5 uA")
    for k in range(1, RS_UNITS + 1):
        a, b = ("RS_TOP" if k == 1 else f"rs_{k - 1}"), ("VSS" if k == RS_UNITS else f"rs_{k}")
        block.device("res_high_po", f"RS_{k}", {"P": a, "M": b, "B": "VSS"}, RU,
                     f"RS: {RS_UNITS} Ru in series; 2.5 uA x RS = the VGS gap of MN1 and MN2 at K = 4" if k == 1 else f"RS unit {k}")
    # vbnc: a 1x PMOS copy into a weak NMOS diode, VGS of a quarter-size device.
    pmos(block, "MP3", "VBNC", "VBP", "VDDA", 8, 4, "MP3: 1x (8/4) copy of the bias current for the NMOS cascode bias")
    nmos(block, "MN3", "VBNC", "VBNC", "VSS", 0.42, 8, "MN3: W/L 0.42/8 diode (1/10 of the unit): vbnc = VT + about 1 V, so the OTA cascodes hold their long sinks in saturation, and MP3 keeps 0.5 V or more at 2.7 V, 85 C [L1]")
    # vbpc: a 1x NMOS copy out of a weak PMOS diode.
    nmos(block, "MN4", "VBPC", "VBN", "VSS", 2, 4, "MN4: 1x copy of the bias current for the PMOS cascode bias")
    pmos(block, "MP4", "VBPC", "VBPC", "VDDA", 1, 4, "MP4: W/L 1/4 diode, 1/8 of the unit: its overdrive is 2.8x the loads', so vbpc tracks them and leaves each load about 1.8 overdrives of VSD at every corner [L1]")
    # Start-up: SU is pulled up weakly; once vbn rises MN6 pulls it down and MN5 lets go.
    pmos(block, "MP5", "SUU", "VSS", "VDDA", 0.42, 20, "MP5: weak always-on pull-up of SU, two W/L 0.42/20 in series: well under 1 uA, the start-up's only static current")
    pmos(block, "MP6", "SU", "VSS", "SUU", 0.42, 20, "MP6: second half of the weak pull-up")
    nmos(block, "MN6", "SU", "VBN", "VSS", 2, 1, "MN6: pulls SU low once vbn rises, so the start-up lets go; strong against MP5")
    nmos(block, "MN5", "VBP", "SU", "VSS", 1, 1, "MN5: with SU high (no bias current) pulls the PMOS gate line down, so MP1/MP2 conduct and the loop leaves its zero state [F8]")
    # Bypass capacitors: PMOS gates to VDDA, NMOS gates to VSS.
    for name, top, why in (("C1", "VBP", "vbp to VDDA: the PMOS sources' VSG stays put when VDDA moves"),
                           ("C2", "VBPC", "vbpc to VDDA, as vbp"),
                           ("C3", "VBN", "vbn to VSS: the NMOS sinks' VGS stays put"),
                           ("C4", "VBNC", "vbnc to VSS, as vbn")):
        other = "VDDA" if top in ("VBP", "VBPC") else "VSS"
        block.device("cap_mim_m3_1", name, {"c0": top, "c1": other}, {"W": 20, "L": 20, "MF": 1}, f"{name}: 20 x 20 um MIM, about 0.8 pF; {why}")
