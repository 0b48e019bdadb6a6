#!/usr/bin/env python3
"""Kalvo bench model (command): the model's block simulations at one corner, its fits, and its
PSNA against the transistors' [architecture, Benches: model; design review F3, L3].

In one run at the corner it writes and runs four ngspice decks on $SIGNOFF_HEADER (models,
temperature, seed) and $SIGNOFF_NETLIST (the leaves), with the hand-written levels of spice/:

  model_loop.sp   AC, 1 Hz to 100 MHz, 20 points a decade, three cases in one deck:
                  T(s)  the analog IP broken at OUT/GATE (GATE fed from OUT through 1 GH, the
                        test signal into GATE through 1 F), T = -v(OUT)/v(GATE);
                  h(s)  VREF/VDDA with the loop closed at OUT/GATE and the OTA inputs held at
                        their operating values (1 GH from A and SNS, 1 F to VSS);
                  PSNA  the product top kalvo, closed, its controller in reset, VDDA ac 1: the
                        transistors' PSNA, as the psna bench measures it.
                  The break and the holds are the loop bench's; T and h are taken with the
                  level-shifter inputs at the controller's reset values (no route, code 0), so
                  that d_cosim runs once, for the closed-loop case.
  model_unit.sp   one res_high_po unit (W 1.41 um, L 17 um) and kalvo_core's RN (the n+ diffusion
                  at the top of R2a, its W and L read from the leaf netlist) from -20 to 85 C in
                  15 C steps, and
                  at the corner's temperature the on resistance Ron of one selector switch
                  (nfet_g5v0d10v5 W 2 L 0.5, gate at VDDA as the decoder drives it, source at the
                  tap's operating voltage read in model_loop.sp).
  model_pnp.sp    Q1 (one pnp) and Q2 (eight pnps, separate instances) at the same temperatures,
                  each at its branch current along the core's law (branch_currents()), and at
                  0.9 and 1.1 times it; Q1's base current read through a 0 V source.
  model_noise.sp  .noise of v(VREF) from 0.1 Hz to 10 MHz, the analog IP with the selector
                  path replaced by a resistor of 4 Ron (see noise_top()), default sparse solver;
                  then .noise of v(VREF_BUF), the buffer on (EN_BUF high) into 100 pF.

It then fits (kalvo.model): IS, XTI and NF of Q1 and Q2; Q1's BF and XTB; Ru(T) and Rn(T); VREF(T)
at every trim code through kalvo.trim's ratios, with the curvature correction (Q1's base current
through RB, RN in R2a); T(s) = T0/((1 + s/p1)(1 + s/p2)) from 1 Hz to 10 MHz; h(s) from
1 Hz to 3 MHz, of the first order (the architecture's form, kept for the record) and of the
second order (the model's: notes/model-supply-gain-order.md); PSNA = h/(1 + T). Figures, `name = number`:

  psna_err_db       largest |model PSNA - transistor PSNA| from 1 Hz to 1 MHz (row model_match)
  psna_err_h1_db    the same with the first-order h(s) (no row; why the model is second order)
  psna_100k_db, psna_dc_db   the model's PSNA at 100 kHz and at 1 Hz
  psna_100k_tr_db   the transistors' PSNA at 100 kHz
  t0_db p1_hz p2_hz t_fit_err_db t_fit_err_deg   T fit, its largest errors from 1 Hz to 1 MHz
  h0_db hz1_hz hz2_hz hp1_hz hp2_hz h_fit_err_db h_fit_err_deg   h fit (second order), likewise
  z_hz p_hz h1_fit_err_db               the first-order h fit
  is_q1_aa xti_q1 nf_q1 is_q2_aa xti_q2 nf_q2 vbe_fit_err_uv   pnp fits (IS in aA), largest
                    VBE error on the branch current; vbe_err_10pct_uv the same 10 % off it
  bf_q1 xtb_q1      Q1's current gain BETA(T) = BF (T/Tnom)^XTB on its branch current
  rn_ohm rn_tc1     RN at the corner's temperature, and its linear TC at 27 C (1/K)
  i1_ua i2_ua ru_ohm   branch currents and Ru at the corner's operating point
  vref_model_mv vref_tr_mv vref_model_err_mv  VREF at code 0 and the corner's temperature,
                    model (ideal op-amp) and transistors (closed loop), and their difference;
                    dvbe_model_mv the model's dVBE there
  model_tc_ppm      box TC of the model's VREF at code 0, -20 to 85 C
  model_reach_p7_mv model_reach_m8_mv model_max_step_mv   the model's trim at 27 C (the trim
                    temperature, as the trim bench): VREF at +7 and -8 less VREF at code 0,
                    the largest step
  ron_ohm rsel_ohm  one on switch's resistance, and the 4 Ron resistor of the noise deck
  noise_0p1_10_uv noise_10_1meg_uv noise_1k_nv   output noise (rms in a band; density at 1 kHz)
  buf_noise_uv buf_noise_1k_nv   VREF_BUF's noise, 10 Hz-1 MHz rms (row buf_noise) and at 1 kHz
  noise_sum_err_pct largest |sum of the devices' noise powers / total - 1| (fails above 1 %),
                    the devices with a nan density (negative power, F3) left out; their count is
                    noise_negative_devices (none may be a resistor, a core or an amplifier device)
  res_noise_pct     share of the res_high_po resistors in the output noise power, 10 Hz-1 MHz
  core_res_noise_pct   the core's resistors alone; sel_noise_pct the 4 Ron resistor

Tables in $SIGNOFF_DIR for the datasheet: model_psna.csv, model_loop.csv, model_noise.csv (VREF
and VREF_BUF),
model_vref.csv. Every operating point is checked (VREF within 100 mV of 1.2 V, start-up injector
off); a failed simulation, a wrong operating point, a NaN, a failed fit or a noise density that is
not finite and positive exits non-zero with no figure.
"""

from __future__ import annotations

import csv
import os
import pathlib
import re
import subprocess
import sys
import time
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kalvo import model, trim  # noqa: E402
from kalvo.decks import spice_copies  # noqa: E402

TRAJECTORY = (1.0, 0.9, 1.1)           # pnp block currents: the branch current, and 10 % off it
TEMPS_C = tuple(range(-20, 86, 15))    # -20 .. 85 C in 15 C steps (8 points)
Q2_UNITS = 8                           # Q2: the eight units around Q1
RON_ON_PATH = 4                        # the noise deck's selector resistor, in Ron (see noise_top)
SWITCH = ("sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 "
          "nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1")      # kalvo_trimsel's pass switch
T_FIT_MAX_HZ = 10e6                    # T(s) fitted from 1 Hz to 10 MHz, past its second pole
H_FIT_MAX_HZ = 3e6                     # h(s) from 1 Hz to 3 MHz: 3x past the 1 MHz of the comparison;
                                       # above, h has a notch near 10 MHz that no second-order h
                                       # follows (notes/model-supply-gain-order.md)
VREF_WINDOW = 0.1                      # V about 1.2 V
STARTUP_OFF = 0.5                      # V: the injector's sense node below this is off


class BenchError(SystemExit):
    def __init__(self, message):
        super().__init__(f"model bench: {message}")


def preamble(title: str) -> list[str]:
    return [f"* Kalvo model bench: {title}", f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}"]


def run(folder: pathlib.Path, name: str, lines: list[str]) -> str:
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    start = time.monotonic()
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    print(f"model bench: {name}.sp ran {time.monotonic() - start:.1f} s", file=sys.stderr)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode or re.search(r"(?mi)^\s*Error|singular matrix|Timestep too small|aborted", log):
        raise BenchError(f"ngspice failed in {name}.sp; see {folder / (name + '.log')}")
    return log


def values(log: str, tag: str, count: int, deck: str) -> list[float]:
    found = re.findall(rf"(?m)^{tag}((?:\s+\S+){{{count}}})\s*$", log)
    if len(found) != 1:
        raise BenchError(f"{deck}: no single '{tag}' line with {count} values")
    try:
        numbers = [float(v) for v in found[0].split()]
    except ValueError:
        raise BenchError(f"{deck}: '{tag}' line is not numbers") from None
    if not all(np.isfinite(numbers)):
        raise BenchError(f"{deck}: '{tag}' line has a value that is not finite")
    return numbers


def check_op(deck: str, case: str, vref: float, sx: float) -> None:
    if abs(vref - 1.2) > VREF_WINDOW or sx > STARTUP_OFF:
        raise BenchError(f"{deck}: operating point of {case} is not the working one "
                         f"(VREF {vref:.4f} V, start-up node {sx:.3f} V)")


# --- decks ---------------------------------------------------------------------------------------

def loop_deck(spice: pathlib.Path, vdd: float, vccd: float) -> list[str]:
    return preamble("T(s), h(s) and closed-loop PSNA, AC") + [
        ".include spice/kalvo.spice",
        "* T: loop broken at OUT/GATE; level-shifter inputs at the controller's reset values.",
        "X1 vdda 0 vccd vref1 tpin1 0 0 0 0 0 0 0 a1 a1 sns1 sns1 out1 gate1 0 vccd vbuf1 kalvo_ana", "Cb1 vbuf1 0 100p",
        "L1 out1 gate1 1G", "C1 gate1 inj1 1", "Vinj1 inj1 0 dc 0 ac 1",
        "Cl1 vref1 0 2p", "Rp1 tpin1 0 10meg", "Cp1 tpin1 0 10p",
        "* h: loop closed at OUT/GATE, OTA inputs held at their operating values, VDDA ac 1.",
        "X3 vddh 0 vccd vref3 tpin3 0 0 0 0 0 0 0 a3 inp3 sns3 inn3 out3 out3 0 vccd vbuf3 kalvo_ana", "Cb3 vbuf3 0 100p",
        "Lh1 a3 inp3 1G", "Ch1 inp3 0 1", "Lh2 sns3 inn3 1G", "Ch2 inn3 0 1",
        "Cl3 vref3 0 2p", "Rp3 tpin3 0 10meg", "Cp3 tpin3 0 10p",
        "* Transistor PSNA: the product top, controller in reset, fuse code 0, VDDA ac 1.",
        "X4 vddc 0 vccd vref4 tpin4 0 0 0 0 0 0 0 vbuf4 vccd kalvo", "Cb4 vbuf4 0 100p",
        "Cl4 vref4 0 2p", "Rp4 tpin4 0 10meg", "Cp4 tpin4 0 10p",
        f"Vdd vdda 0 dc {vdd}", f"Vddh vddh 0 dc {vdd} ac 1", f"Vddc vddc 0 dc {vdd} ac 1",
        f"Vccd vccd 0 {vccd}",
        "* A guess for the operating point, as in the loop bench: VREF_BUF at 1.2 V in each case, since",
        "* the 1 GH and 1 F breaks leave no transient fallback (design note \"Operating points and AC",
        "* with the buffered output\").",
        ".nodeset v(vbuf1)=1.2 v(vbuf3)=1.2 v(vbuf4)=1.2",
        ".control",
        "* One analysis: d_cosim runs the controller's Icarus simulation once in an ngspice run.",
        "option keepopinfo",
        "ac dec 20 1 100meg",
        "let vr1 = op1.v(vref1)", "let sx1 = op1.v(x1.xsu.sx)",
        "let vr3 = op1.v(vref3)", "let sx3 = op1.v(x3.xsu.sx)",
        "let vr4 = op1.v(vref4)", "let sx4 = op1.v(x4.xopen.xana.xsu.sx)",
        "let sns4 = op1.v(x4.sns)", "let a4 = op1.v(x4.a)",
        'echo "OPS $&vr1 $&sx1 $&vr3 $&sx3 $&vr4 $&sx4 $&sns4 $&a4"',
        "setplot ac1",
        "let t = -v(out1)/v(gate1)",
        "let tre = real(t)", "let tim = imag(t)",
        "let hre = real(v(vref3))", "let him = imag(v(vref3))",
        "let pre = real(v(vref4))", "let pim = imag(v(vref4))",
        "wrdata model_loop_table.txt tre tim hre him pre pim",
        ".endc", ".end"]


def rn_size(netlist: pathlib.Path) -> tuple[float, float]:
    """W and L (um) of kalvo_core's n+ diffusion resistor RN in the leaf netlist (schematic or
    extraction); several segments in series count as one of their summed length."""
    text = netlist.read_text().replace("\n+", " ")
    body = re.search(r"(?ims)^\.subckt\s+kalvo_core\b(.*?)^\.ends", text)
    if not body:
        raise BenchError(f"{netlist} has no kalvo_core subcircuit")
    sizes = []
    for line in body.group(1).splitlines():
        if re.search(r"\bsky130_fd_pr__res_generic_nd\b", line, re.I):
            w = re.search(r"(?i)\bw\s*=\s*([0-9.eE+-]+)", line)
            l = re.search(r"(?i)\bl\s*=\s*([0-9.eE+-]+)", line)
            if not (w and l):
                raise BenchError(f"kalvo_core's n+ diffusion resistor has no W or L: {line.strip()}")
            sizes.append((float(w.group(1)), float(l.group(1))))
    if not sizes or len({w for w, _ in sizes}) != 1:
        raise BenchError(f"kalvo_core in {netlist}: no n+ diffusion resistor, or segments of different W")
    return sizes[0][0], sum(l for _, l in sizes)


def unit_deck(vdd: float, vtap: float, rn_w: float, rn_l: float) -> list[str]:
    """Ron of one selector switch at the corner's temperature, and Ru and RN from -20 to 85 C."""
    return preamble("selector switch and resistor unit, DC") + [
        "* Selector switch at the tap's operating voltage, gate at VDDA (the decoder's supply at DC).",
        f"Xsw dsw vgsw ssw 0 {SWITCH}",
        f"Vg vgsw 0 {vdd}", f"Vs ssw 0 {vtap:.6f}", f"Vd dsw 0 {vtap + 1e-3:.6f}",
        "* One res_high_po unit Ru (W 1.41 um, L 17 um) carrying 1 uA: v(ru) / 1 uA = Ru.",
        "Xru 0 ru 0 sky130_fd_pr__res_high_po_1p41 l=17", "Iru 0 ru 1u",
        "* kalvo_core's RN, the n+ diffusion at the top of R2a, carrying 1 uA: v(rn) / 1 uA = Rn.",
        f"Xrn 0 rn 0 sky130_fd_pr__res_generic_nd w={rn_w:g} l={rn_l:g}", "Irn 0 rn 1u",
        ".control", "op", "let ron = 1e-3/abs(i(vd))", 'echo "RON $&ron"',
        f"dc temp {TEMPS_C[0]} {TEMPS_C[-1]} {TEMPS_C[1] - TEMPS_C[0]}",
        "wrdata model_unit_table.txt v(ru) v(rn)", ".endc", ".end"]


def branch_currents(dv: float, units: float, temps_c, ru_ohm, temp: float) -> np.ndarray:
    """A pnp's current along the core's own law: dVBE is PTAT across a res_high_po resistance,
    so I(T) = I(Tc) (T/Tc) Ru(Tc)/Ru(T), with I(Tc) = dv / (units Ru(Tc)) from the operating
    point: I1 = (VREF - A)/(R1 Ru), I2 = (VREF - SNS)/(Rabove Ru). Rows: TRAJECTORY factors."""
    kelvin = np.asarray(temps_c) + model.KELVIN_AT_0C
    centre = dv * (kelvin / (temp + model.KELVIN_AT_0C)) / (units * np.asarray(ru_ohm))
    return np.array([factor * centre for factor in TRAJECTORY])


def pnp_deck(i1: np.ndarray, i2: np.ndarray) -> list[str]:
    """Q1 (one unit) and Q2 (eight units, separate instances) at each temperature and current of
    i1 and i2 (rows: TRAJECTORY, columns: TEMPS_C); base and collector at VSS, Q1's base through a
    0 V source that reads its base current."""
    lines = preamble("pnp VBE against temperature, DC")
    for k, factor in enumerate(TRAJECTORY):
        lines += [f"* Q1 and Q2 at {factor} times their branch currents.",
                  f"Xq1_{k} 0 b1_{k} e1_{k} sky130_fd_pr__pnp_05v5_W0p68L0p68", f"Vb1_{k} b1_{k} 0 0", f"Iq1_{k} 0 e1_{k} 1u"]
        lines += [f"Xq2_{k}_{j} 0 0 e2_{k} sky130_fd_pr__pnp_05v5_W0p68L0p68" for j in range(Q2_UNITS)]
        lines += [f"Iq2_{k} 0 e2_{k} 1u"]
    lines.append(".control")
    for n, temp_c in enumerate(TEMPS_C):
        lines.append(f"option temp={temp_c}")
        for k in range(len(TRAJECTORY)):
            lines += [f"alter Iq1_{k} dc = {i1[k, n]:.9g}", f"alter Iq2_{k} dc = {i2[k, n]:.9g}"]
        lines += ["op", 'echo "PNP ' + f"{n} " + " ".join(f"$&v(e{q}_{k})" for q in (1, 2) for k in range(len(TRAJECTORY))) + '"',
                  "let ib = i(vb1_0)", f'echo "IB {n} $&ib"']
    lines += [".endc", ".end"]
    return lines


def noise_top(spice: pathlib.Path, tap: int) -> pathlib.Path:
    """kalvo_ana_noise: kalvo_ana with its trim selector replaced by one resistor Rsel from the
    selected tap to SNS. The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, so .noise
    reads low or nan through the selector's on switch [F3]. The one-hot selector has one on switch
    in the path; the resistor is 4 Ron, the specification's bound from the earlier four-switch
    tree, kept as an upper bound on that path's noise. The decoder, which draws only leakage and
    drives the off switches' gates at VSS, goes with it."""
    text = (spice / "kalvo.spice").read_text()
    block = re.search(r"(?ms)^\.subckt kalvo_ana .*?^\.ends kalvo_ana$", text)
    if not block:
        raise BenchError("spice/kalvo.spice has no kalvo_ana")
    body, count = re.subn(r"(?m)^Xtrim .*$",
                          f"* The selector path as 4 Ron (negative thermal noise of a fully-on nfet_g5v0d10v5 [F3]).\n"
                          f"Rsel T{tap} SNS {{rsel}}", block.group(0))
    if count != 1:
        raise BenchError("kalvo_ana has no single Xtrim line to replace")
    path = spice / "kalvo_noise.spice"
    path.write_text("* Written by benches/model.py from spice/kalvo.spice: kalvo_ana with the trim selector\n"
                    "* replaced by a resistor of 4 Ron for .noise (design review, F3).\n"
                    + body.replace("kalvo_ana", "kalvo_ana_noise") + "\n")
    return path


def noise_deck(top: pathlib.Path, vdd: float, vccd: float, rsel: float, vtap: float) -> list[str]:
    return preamble("output noise, .noise, default sparse solver (KLU breaks .noise)") + [
        "* The trim selector's path is replaced by Rsel = 4 Ron (kalvo_ana_noise): the kit gives a",
        "* fully-on nfet_g5v0d10v5 negative thermal noise, so .noise through the on switch reads low",
        "* or nan (design review, F3). The one-hot selector has one on switch; 4 Ron, the",
        "* specification's figure from the four-switch tree, is kept as an upper bound.",
        f".include spice/{top.name}", f".param rsel={rsel:.6g}",
        "* The analog IP, level-shifter inputs at the controller's reset values (code 0, no route).",
        "Xdut vdda 0 vccd vref tpin 0 0 0 0 0 0 0 a a sns sns out out 0 vccd vref_buf kalvo_ana_noise", "Cb vref_buf 0 100p",
        f"Vdd vdda 0 dc {vdd} ac 1", f"Vccd vccd 0 {vccd}",
        "Cl vref 0 2p", "Rp tpin 0 10meg", "Cp tpin 0 10p",
        f".nodeset v(vref)=1.2 v(a)={vtap:.4f} v(sns)={vtap:.4f}",
        "* The configuration's options may choose KLU, which has no .noise: the sparse solver here.",
        ".control", "option sparse", "option keepopinfo",
        "noise v(vref) vdd dec 20 0.1 10meg 1",
        "let vr = op1.v(vref)", "let sx = op1.v(xdut.xsu.sx)",
        'echo "OPN $&vr $&sx"',
        "setplot noise1", "set filetype=ascii", "write model_noise.raw",
        "* VREF_BUF, the buffered output: its total density only.",
        "noise v(vref_buf) vdd dec 20 0.1 10meg",
        "setplot noise3", "write model_noise_buf.raw", ".endc", ".end"]


# --- ngspice ascii raw ---------------------------------------------------------------------------

def read_raw(path: pathlib.Path) -> dict[str, np.ndarray]:
    """The vectors of one plot in an ngspice ascii raw file (real values)."""
    if not path.is_file():
        raise BenchError(f"{path.name} missing")
    lines = path.read_text().splitlines()
    try:
        nvars = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        npoints = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(nvars)]
        data_at = lines.index("Values:") + 1
        numbers = " ".join(lines[data_at:]).split()
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"{path.name}: not an ngspice ascii raw file") from None
    if len(numbers) != npoints * (nvars + 1):
        raise BenchError(f"{path.name}: {len(numbers)} values, expected {npoints * (nvars + 1)}")
    table = np.array([float(v.split(",")[0]) for v in numbers]).reshape(npoints, nvars + 1)[:, 1:]
    return {name: table[:, k] for k, name in enumerate(names)}


def device_totals(vectors: dict[str, np.ndarray]) -> dict[str, np.ndarray]:
    """Per-device output noise densities: the onoise vectors that are not a part of another
    (ngspice names a device's parts NAME_part or NAME.part)."""
    names = [n for n in vectors if n.startswith("onoise") and n != "onoise_spectrum"]
    bases = set(names)
    return {n: vectors[n] for n in names
            if not any(n.startswith(b) and len(n) > len(b) and n[len(b)] in "._" for b in bases if b != n)}


# --- main ----------------------------------------------------------------------------------------

def write_csv(path: pathlib.Path, header: list[str], rows) -> None:
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        for row in rows:
            writer.writerow([f"{v:.6g}" if isinstance(v, float) else v for v in row])


def main() -> None:
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd, vccd = float(os.environ["SIGNOFF_VDD"]), float(os.environ.get("SIGNOFF_VCCD", "1.8"))
    temp = float(os.environ["SIGNOFF_TEMP"])
    spice = spice_copies(folder)
    core = trim.Core.load(ROOT / "kalvo" / "core.toml")
    core_table = tomllib.loads((ROOT / "kalvo" / "core.toml").read_text())["core"]
    figures: dict[str, float] = {}

    # 1. T, h and the transistors' PSNA.
    log = run(folder, "model_loop", loop_deck(spice, vdd, vccd))
    vr1, sx1, vr3, sx3, vr4, sx4, vtap, va4 = values(log, "OPS", 8, "model_loop.sp")
    for case, vr, sx in (("T", vr1, sx1), ("h", vr3, sx3), ("closed loop", vr4, sx4)):
        check_op("model_loop.sp", case, vr, sx)
    try:
        f, (t, h, closed) = model.read_ac_table(folder / "model_loop_table.txt", 3)
    except model.ModelError as error:
        raise BenchError(str(error))

    # 2. Ron and Ru, then Q1 and Q2 along their branch currents.
    n = len(TRAJECTORY)
    rn_w, rn_l = rn_size(pathlib.Path(os.environ["SIGNOFF_NETLIST"]))
    log = run(folder, "model_unit", unit_deck(vdd, vtap, rn_w, rn_l))
    (ron,) = values(log, "RON", 1, "model_unit.sp")
    dv1, dv2 = vr4 - va4, vr4 - vtap
    above = trim.r_above(core, trim.tap(core, 0))
    try:
        temps, table = model.read_wrdata(folder / "model_unit_table.txt", 2, min_rows=len(TEMPS_C))
        if temps.size != len(TEMPS_C) or not np.allclose(temps, TEMPS_C):
            raise model.ModelError("model_unit_table.txt: temperatures differ from the sweep")
        ru = table[:, 0] / 1e-6
        unit = model.fit_unit(temps, ru)
        rn = model.fit_unit(temps, table[:, 1] / 1e-6)
    except model.ModelError as error:
        raise BenchError(str(error))
    i1, i2 = branch_currents(dv1, core.r1, temps, ru, temp), branch_currents(dv2, above, temps, ru, temp)
    log = run(folder, "model_pnp", pnp_deck(i1, i2))
    vbe = np.array([values(log, f"PNP {k}", 2 * n, "model_pnp.sp") for k in range(len(TEMPS_C))])
    ib1 = np.array([values(log, f"IB {k}", 1, "model_pnp.sp")[0] for k in range(len(TEMPS_C))])
    try:
        beta = model.fit_beta(temps, i1[0], ib1)
        correction = model.Correction(beta, core_table["rb_units"], core_table["r2a_nd_ru"], rn)
        q1 = model.fit_pnp(i1[0], temps, vbe[:, 0])
        q2 = model.fit_pnp(i2[0], temps, vbe[:, n])
        off = max(float(np.max(np.abs(q.pnp.vbe(i[k], temps) - vbe[:, col + k])))
                  for q, i, col in ((q1, i1, 0), (q2, i2, n)) for k in range(1, n))
        # 3. VREF(T) at every code, the op-amp ideal.
        vrefs = model.vref_table(core, q1.pnp, q2.pnp, unit, TEMPS_C, correction=correction)
        here = model.core_point(core, q1.pnp, q2.pnp, unit, 0, temp, correction)
        # The trim as production makes it: at 27 C at every corner, as the trim bench reads it.
        by_code = {c: model.core_point(core, q1.pnp, q2.pnp, unit, c, trim.TRIM_TEMP_C, correction).vref for c in trim.CODES}
        reach_p7, reach_m8 = trim.reach_mv(by_code)
        # 4. Fits of T and h; PSNA.
        loop_gain, t_report = model.fit_loop_gain(f, t, fmax=T_FIT_MAX_HZ)
        supply1, h1_report = model.fit_supply_gain(f, h, order=1, fmax=H_FIT_MAX_HZ)
        supply2, h2_report = model.fit_supply_gain(f, h, order=2, fmax=H_FIT_MAX_HZ)
        err1 = model.compare_psna(f, closed, loop_gain, supply1)
        err2 = model.compare_psna(f, closed, loop_gain, supply2)
        model_psna = model.psna(loop_gain(f), supply2(f))
        psna_at = lambda hz: float(model.db(model.psna(loop_gain(hz), supply2(hz))))
        tr_100k = float(np.interp(np.log(1e5), np.log(f), model.db(closed)))
    except model.ModelError as error:
        raise BenchError(str(error))
    if not ron > 0:
        raise BenchError(f"switch Ron {ron} is not positive")

    # 5. Noise, with the selector path as 4 Ron.
    rsel = RON_ON_PATH * ron
    log = run(folder, "model_noise", noise_deck(noise_top(spice, trim.tap(core, 0)), vdd, vccd, rsel, vtap))
    vrn, sxn = values(log, "OPN", 2, "model_noise.sp")
    check_op("model_noise.sp", "the noise deck", vrn, sxn)
    vectors = read_raw(folder / "model_noise.raw")
    (folder / "model_noise.raw").unlink()          # 16 MB of per-device densities; model_noise.csv keeps the sums
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise BenchError("model_noise.raw lacks frequency or onoise_spectrum")
    fn, total = vectors["frequency"], vectors["onoise_spectrum"]
    parts = device_totals(vectors)
    resistors = [n for n in parts if n.startswith("onoise_r.") and n != "onoise_r.xdut.rsel"]
    core_res = [n for n in resistors if n.startswith("onoise_r.xdut.xcore.")]
    if not core_res or "onoise_r.xdut.rsel" not in parts:
        raise BenchError("the noise deck reports no core resistor or no selector resistor")
    power = lambda names: np.sqrt(np.sum([parts[n] ** 2 for n in names], axis=0))
    # A fully-on nfet_g5v0d10v5 has negative noise power, which ngspice reports as a nan density
    # (F3): off the VREF path such switches remain (level-shifter pull-downs, the mux's drivers).
    # The other devices' powers must add up to the total within 1 %, which bounds what those
    # take away from it (and catches a part counted twice).
    negative = sorted(n for n, x in parts.items() if not np.all(np.isfinite(x)))
    if negative:
        print(f"model bench: nan (negative) noise in {len(negative)} devices off the path: "
              + ", ".join(n.split(".", 1)[1] for n in negative), file=sys.stderr)
    if any(n.startswith("onoise_r.") or ".xcore." in n or ".xamp." in n for n in negative):
        raise BenchError("a resistor, a core or an amplifier device has nan (negative) noise")
    finite = [n for n in parts if n not in negative]
    balance = float(np.max(np.abs(power(finite) ** 2 / total ** 2 - 1)))
    if not balance < 0.01:
        raise BenchError(f"the devices' noise powers differ from the total by up to {balance:.1%}")
    try:
        noise_low = model.noise_rms(fn, total, 0.1, 10)
        noise_mid = model.noise_rms(fn, total, 10, 1e6)
        noise_1k = model.noise_at(fn, total, 1e3)
        res_share = model.noise_share(fn, power(resistors), total, 10, 1e6)
        core_share = model.noise_share(fn, power(core_res), total, 10, 1e6)
        sel_share = model.noise_share(fn, parts["onoise_r.xdut.rsel"], total, 10, 1e6)
    except model.ModelError as error:
        raise BenchError(str(error))
    if not res_share > 0:
        raise BenchError("the res_high_po resistors make no noise in .noise (F3)")
    buffered = read_raw(folder / "model_noise_buf.raw")
    if "frequency" not in buffered or "onoise_spectrum" not in buffered:
        raise BenchError("model_noise_buf.raw lacks frequency or onoise_spectrum")
    if not np.array_equal(buffered["frequency"], fn):
        raise BenchError("the VREF and VREF_BUF noise analyses have different frequencies")
    total_buf = buffered["onoise_spectrum"]
    try:
        buf_noise = model.noise_rms(fn, total_buf, 10, 1e6)
        buf_noise_1k = model.noise_at(fn, total_buf, 1e3)
    except model.ModelError as error:
        raise BenchError(f"VREF_BUF: {error}")

    # 6. Tables for the datasheet.
    write_csv(folder / "model_psna.csv", ["f_hz", "psna_transistor_db", "psna_model_db", "psna_model_h1_db"],
              zip(f, model.db(closed), model.db(model_psna), model.db(model.psna(loop_gain(f), supply1(f)))))
    write_csv(folder / "model_loop.csv",
              ["f_hz", "t_db", "t_deg", "t_fit_db", "t_fit_deg", "h_db", "h_deg", "h_fit_db", "h_fit_deg"],
              zip(f, model.db(t), np.degrees(np.angle(t)), model.db(loop_gain(f)), np.degrees(np.angle(loop_gain(f))),
                  model.db(h), np.degrees(np.angle(h)), model.db(supply2(f)), np.degrees(np.angle(supply2(f)))))
    write_csv(folder / "model_noise.csv", ["f_hz", "vref_nv_rthz", "res_high_po_nv_rthz", "core_res_nv_rthz", "vref_buf_nv_rthz"],
              zip(fn, total * 1e9, power(resistors) * 1e9, power(core_res) * 1e9, total_buf * 1e9))
    write_csv(folder / "model_vref.csv", ["temp_c"] + [f"code_{c:+d}_mv" for c in trim.CODES],
              ([float(tc)] + [vrefs[c][k].vref * 1e3 for c in trim.CODES] for k, tc in enumerate(TEMPS_C)))

    # 7. Figures.
    zeros, poles = supply2.zeros_hz, supply2.poles_hz
    figures.update({
        "psna_err_db": err2, "psna_err_h1_db": err1,
        "psna_100k_db": psna_at(1e5), "psna_dc_db": psna_at(1.0), "psna_100k_tr_db": tr_100k,
        "t0_db": 20 * np.log10(loop_gain.t0), "p1_hz": loop_gain.p1_hz, "p2_hz": loop_gain.p2_hz,
        "t_fit_err_db": t_report.max_db, "t_fit_err_deg": t_report.max_deg,
        "h0_db": float(model.db(supply2.h0)), "hz1_hz": zeros[0], "hz2_hz": zeros[1],
        "hp1_hz": poles[0], "hp2_hz": poles[1], "h_fit_err_db": h2_report.max_db, "h_fit_err_deg": h2_report.max_deg,
        "z_hz": supply1.zeros_hz[0], "p_hz": supply1.poles_hz[0], "h1_fit_err_db": h1_report.max_db,
        "is_q1_aa": q1.pnp.is_a * 1e18, "xti_q1": q1.pnp.xti, "nf_q1": q1.pnp.nf,
        "is_q2_aa": q2.pnp.is_a * 1e18, "xti_q2": q2.pnp.xti, "nf_q2": q2.pnp.nf,
        "vbe_fit_err_uv": max(q1.max_err_v, q2.max_err_v) * 1e6, "vbe_err_10pct_uv": off * 1e6,
        "bf_q1": beta.bf, "xtb_q1": beta.xtb, "rn_ohm": float(rn(temp)), "rn_tc1": rn.a,
        "i1_ua": dv1 / (core.r1 * float(unit(temp))) * 1e6, "i2_ua": dv2 / (above * float(unit(temp))) * 1e6,
        "ru_ohm": float(unit(temp)), "vref_model_mv": here.vref * 1e3, "vref_tr_mv": vr4 * 1e3,
        "vref_model_err_mv": (here.vref - vr4) * 1e3, "dvbe_model_mv": here.dvbe * 1e3,
        "model_tc_ppm": model.box_tc_ppm([p.vref for p in vrefs[0]], TEMPS_C),
        "model_reach_p7_mv": reach_p7, "model_reach_m8_mv": reach_m8,
        "model_max_step_mv": max(trim.steps_mv(by_code).values()),
        "ron_ohm": ron, "rsel_ohm": rsel,
        "noise_0p1_10_uv": noise_low * 1e6, "noise_10_1meg_uv": noise_mid * 1e6, "noise_1k_nv": noise_1k * 1e9,
        "buf_noise_uv": buf_noise * 1e6, "buf_noise_1k_nv": buf_noise_1k * 1e9,
        "noise_sum_err_pct": balance * 100, "noise_negative_devices": len(negative), "res_noise_pct": res_share * 100, "core_res_noise_pct": core_share * 100, "sel_noise_pct": sel_share * 100,
    })
    bad = [name for name, value in figures.items() if not np.isfinite(value)]
    if bad:
        raise BenchError(f"figures not finite: {', '.join(bad)}")
    if not (noise_low > 0 and noise_mid > 0):
        raise BenchError("output noise is not positive")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
