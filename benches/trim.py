#!/usr/bin/env python3
"""Kalvo benches trim and tc (commands): the production trim at DC, with the product arithmetic.

trim: the analog IP at its corner's process and supply and at 27 C (the production trim
temperature, at every corner), selects forced at the level-shifter inputs (no serial key at
DC), the test pin loaded by 10 MOhm. At code 0 it reads VREF, VBE1 (node A) and VBE2 (node E2)
on the pin, computes the code with kalvo.trim (the step of each code from the design's ratios and
the measured P), then reads VREF on the pin at that code and its neighbours and keeps the code
whose reading is nearest 1.200 V [F4]. It also reads VREF (test mode off) at every code.
Figures: vref_mv (VREF at the chosen code, test mode off), code, code_predicted, vref0_mv,
reach_p7_mv and reach_m8_mv (VREF at +7 and -8 less VREF at code 0), max_step_mv, and the pin
errors of the VBE routes at codes 0 and -8 (the lowest branch current): |pin - node| with the node
read with no route at the same code, vbe1_pin_err0_mv, vbe2_pin_err0_mv, vbe1_pin_err_m8_mv,
vbe2_pin_err_m8_mv, and their largest, vbe_pin_err_mv (design review, L4).

tc (--tc): the same trim at 27 C, then VREF at the chosen code from -20 to 85 C in 5 C steps at
the corner's process and supply. Figures: tc_ppm (box method), tc_buf_ppm (the same of VREF_BUF,
the buffered output), bow_mv (VREF(T) less its best straight line, peak to peak: the curvature
that the correction in kalvo_core leaves), slope_uvk (that line's slope), code, vref27_mv.

Both write a table in $SIGNOFF_DIR for the datasheet's plots: trim_table.csv (VREF at every code)
and tc_table.csv (VREF against temperature).

It runs ngspice on $SIGNOFF_HEADER (models, temperature, seed) and $SIGNOFF_NETLIST (the leaves)
in $SIGNOFF_DIR, with the hand-written levels of spice/; all of one corner and mismatch sample.
Every operating point is checked (VREF within 100 mV of 1.2 V, start-up off); a wrong one, a
failed simulation or a bad reading exits non-zero with no figure.
"""

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kalvo import trim  # noqa: E402
from kalvo.decks import spice_copies  # noqa: E402

CODES = trim.CODES
TEMPS = [-20 + 5 * k for k in range(22)]


def bits(code):
    value = trim.to_bits(code)
    return [(value >> k) & 1 for k in range(4)]


def levels(route, code, vccd):
    """DC values of the route and code level-shifter inputs: SEL0 VREF, SEL1 VBE1, SEL2 VBE2,
    SEL3 VREF_BUF, CODE0..3."""
    sel = {"none": (0, 0, 0, 0), "vref": (1, 0, 0, 0), "vbe1": (0, 1, 0, 0), "vbe2": (0, 0, 1, 0), "vbuf": (0, 0, 0, 1)}[route]
    return {**{f"vs{k}": v * vccd for k, v in enumerate(sel)}, **{f"vc{k}": b * vccd for k, b in enumerate(bits(code))}}


def deck(folder, steps, vdd, vccd):
    """A deck that runs one operating point a step, each step a dict of source levels, temperature
    and what to read; the sources change by alter, so the mismatch sample never changes."""
    spice_copies(folder)
    lines = [f"* Kalvo trim bench, {len(steps)} operating points",
             f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
             ".include spice/kalvo.spice",
             "Xdut vdda 0 vccd vref tpin s0 s1 s2 c0 c1 c2 c3 a a sns sns out out s3 en vref_buf kalvo_ana",
             f"Vdd vdda 0 {vdd}", f"Vccd vccd 0 {vccd}",
             *(f"V{name} {name[1:]} 0 0" for name in ("vs0", "vs1", "vs2", "vs3", "vc0", "vc1", "vc2", "vc3")),
             # The buffer on (EN_BUF high), VREF_BUF at its nominal load.
             f"Ven en 0 {vccd}", "Cbuf vref_buf 0 100p",
             "Rpin tpin 0 10meg", "Cload vref 0 2p",
             # A guess for the first operating point: gmin stepping can otherwise land on a false
             # solution with VREF above the supply (seen at ss_cold on one mismatch sample).
             ".nodeset v(vref)=1.2 v(a)=0.75", ".control"]
    for number, step in enumerate(steps):
        if "temp" in step:
            lines.append(f"option temp={step['temp']}")
        lines += [f"alter V{name} dc={value:.6g}" for name, value in step["levels"].items()]
        lines += ["op", f"let sx{number} = v(xdut.xsu.sx)", f"let vr{number} = v(vref)", f"let vp{number} = v(tpin)",
                  f"let va{number} = v(a)", f"let ve{number} = v(xdut.e2)", f"let vb{number} = v(vref_buf)",
                  f'echo "STEP {number} $&vr{number} $&vp{number} $&sx{number} $&va{number} $&ve{number} $&vb{number}"']
    lines += [".endc", ".end"]
    path = folder / "trim_deck.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def simulate(folder, steps, vdd, vccd, tag):
    path = deck(folder, steps, vdd, vccd)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{tag}.log").write_text(done.stdout + done.stderr)
    found = {int(n): tuple(map(float, rest)) for n, *rest in re.findall(r"^STEP (\d+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$", done.stdout, re.M)}
    # A failed analysis: an error, a time step too small, an aborted analysis. A "Warning: singular
    # matrix" inside gmin stepping that ngspice then gets past is not one: that point still has to
    # pass the working-point check below (seen at ff_hot with KLU, design note "Operating points
    # and AC with the buffered output").
    if done.returncode or len(found) != len(steps) or re.search(r"(?m)^\s*Error|Timestep too small|aborted|doAnalyses", done.stdout + done.stderr):
        raise SystemExit(f"trim bench: ngspice failed in {tag} ({len(found)} of {len(steps)} points); see {folder / (tag + '.log')}")
    for number, (vr, _, sx, _, _, vb) in found.items():
        # Within 100 mV of 1.2 V at code 0; another code may move VREF by up to 45 mV more. The
        # buffer is on: VREF_BUF follows VREF.
        window = 0.1 if steps[number].get("code", 0) == 0 else 0.15
        if abs(vr - 1.2) > window or sx > 0.5 or abs(vb - vr) > 0.05:
            raise SystemExit(f"trim bench: operating point {number} of {tag} is not the working one (VREF {vr:.4f} V, "
                             f"start-up node {sx:.3f} V, VREF_BUF {vb:.4f} V)")
    return [found[n] for n in range(len(steps))]


def best_line(xs, ys):
    """Least-squares straight line through (xs, ys): its slope and the residuals ys - line."""
    n = len(xs)
    xm, ym = sum(xs) / n, sum(ys) / n
    slope = sum((x - xm) * (y - ym) for x, y in zip(xs, ys)) / sum((x - xm) ** 2 for x in xs)
    return slope, [y - ym - slope * (x - xm) for x, y in zip(xs, ys)]


def trim_die(folder, vdd, vccd, temp=None, pin_errors=True):
    """Readings at code 0, the predicted code, the neighbour read; VREF at every code; with
    pin_errors, the VBE routes' pin errors at codes 0 and -8 (else an empty dict)."""
    core = trim.Core.load(ROOT / "kalvo" / "core.toml")
    first = {"temp": temp} if temp is not None else {}
    steps = [{**first, "levels": levels("vref", 0, vccd)}, {"levels": levels("vbe1", 0, vccd)}, {"levels": levels("vbe2", 0, vccd)}]
    steps += [{"code": code, "levels": levels(route, code, vccd)} for code in CODES for route in ("none", "vref")]
    if pin_errors:
        # The VBE routes again at code -8, the lowest branch current (design review, L4).
        steps += [{"code": -8, "levels": levels(route, -8, vccd)} for route in ("vbe1", "vbe2")]
    out = simulate(folder, steps, vdd, vccd, "trim")
    readings = trim.Readings(vref=out[0][1], vbe1=out[1][1], vbe2=out[2][1])
    predicted = trim.choose_code(core, readings)
    product = {code: out[3 + 2 * k][0] for k, code in enumerate(CODES)}
    on_pin = {code: out[4 + 2 * k][1] for k, code in enumerate(CODES)}
    chosen = trim.choose_from_neighbours({c: on_pin[c] for c in trim.neighbour_codes(predicted.code)})
    if not pin_errors:
        return readings, predicted, chosen, product, {}
    # Pin errors: the pin's reading on a VBE route against the node with no route, same code.
    unrouted = {code: out[3 + 2 * k] for k, code in enumerate(CODES)}
    vbe_m8 = out[3 + 2 * len(CODES):]
    errors = {"vbe1_pin_err0_mv": out[1][1] - unrouted[0][3], "vbe2_pin_err0_mv": out[2][1] - unrouted[0][4],
              "vbe1_pin_err_m8_mv": vbe_m8[0][1] - unrouted[-8][3], "vbe2_pin_err_m8_mv": vbe_m8[1][1] - unrouted[-8][4]}
    return readings, predicted, chosen, product, {k: abs(v) * 1e3 for k, v in errors.items()}


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--tc", action="store_true", help="trim at 27 C, then sweep -20..85 C")
    args = parser.parse_args()
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd, vccd = float(os.environ["SIGNOFF_VDD"]), float(os.environ.get("SIGNOFF_VCCD", "1.8"))
    try:
        readings, predicted, chosen, product, errors = trim_die(folder, vdd, vccd, temp=trim.TRIM_TEMP_C,
                                                                 pin_errors=not args.tc)
    except trim.TrimError as error:
        raise SystemExit(f"trim bench: {error}")
    print(f"vbe1_pin_mv = {readings.vbe1 * 1e3:.4f}")
    print(f"vbe2_pin_mv = {readings.vbe2 * 1e3:.4f}")
    print(f"vref0_pin_mv = {readings.vref * 1e3:.4f}")
    print(f"code_predicted = {predicted.code}")
    print(f"code = {chosen}")
    if not args.tc:
        for name, value in errors.items():
            print(f"{name} = {value:.4f}")
        print(f"vbe_pin_err_mv = {max(errors.values()):.4f}")
        steps = [product[c + 1] - product[c] for c in CODES[:-1]]
        print(f"vref0_mv = {product[0] * 1e3:.4f}")
        print(f"vref_mv = {product[chosen] * 1e3:.4f}")
        print(f"reach_p7_mv = {(product[7] - product[0]) * 1e3:.4f}")
        print(f"reach_m8_mv = {(product[-8] - product[0]) * 1e3:.4f}")
        print(f"max_step_mv = {max(steps) * 1e3:.4f}")
        print(f"min_step_mv = {min(steps) * 1e3:.4f}")
        # VREF at every code (test mode off), for the datasheet's trim transfer plot.
        (folder / "trim_table.csv").write_text("code,vref_v\n" + "".join(f"{c},{product[c]:.7f}\n" for c in CODES))
        return
    sweep = [{"temp": t, "code": chosen, "levels": levels("none", chosen, vccd)} for t in TEMPS]
    out = simulate(folder, sweep, vdd, vccd, "tc")
    vrefs = [point[0] for point in out]
    bufs = [point[5] for point in out]
    # VREF and VREF_BUF against temperature at the chosen code, for the datasheet's plot.
    (folder / "tc_table.csv").write_text("temp_c,vref_v,vref_buf_v\n" + "".join(
        f"{t},{v:.7f},{b:.7f}\n" for t, v, b in zip(TEMPS, vrefs, bufs)))
    print(f"vref27_mv = {(vrefs[9] + 0.4 * (vrefs[10] - vrefs[9])) * 1e3:.4f}")
    print(f"tc_ppm = {(max(vrefs) - min(vrefs)) / (1.2 * 105) * 1e6:.4f}")
    print(f"tc_buf_ppm = {(max(bufs) - min(bufs)) / (1.2 * 105) * 1e6:.4f}")
    slope, residuals = best_line(TEMPS, vrefs)
    print(f"slope_uvk = {slope * 1e6:.4f}")
    print(f"bow_mv = {(max(residuals) - min(residuals)) * 1e3:.4f}")


if __name__ == "__main__":
    main()
