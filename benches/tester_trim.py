#!/usr/bin/env python3
"""Kalvo bench tester (command; `make trim`): the production tester's trim, in transients.

Pass 1: the serial key, route VREF, then VBE1, then VBE2 (VREF first, so the pin starts above A
[F10]), each held until settled and read on the pin (10 MOhm || 10 pF); route VREF again. The
code comes from the product arithmetic (kalvo.trim) on the three readings.
Pass 2 (a new run of the same die): the key, route VREF, load the code as the trim override, read
VREF on the pin; then route VREF_BUF and read it on the pin as a check, 300 us (five of the
filter's longest time constants, 60 us) after the last change of code, since VF follows VREF
through RF CF [X4]; exit (the override stays [F12]) and read VREF itself 50 us later.
Prints vbe1_mv, vbe2_mv, vref0_mv (pass 1 pin readings), code, vref_pin_mv, vref_buf_pin_mv,
buf_check_mv (VREF_BUF less VREF, both on the pin), vref_mv, trim_pass = 1 when VREF lies within
4 mV of 1.200 V, else 0, and buf_pass = 1 when VREF_BUF on the pin lies within 1 mV of VREF on the
pin (the buffer's budget), else 0.

It runs ngspice on $SIGNOFF_HEADER and $SIGNOFF_NETLIST in $SIGNOFF_DIR with the whole IP
(kalvo, the controller in Icarus through d_cosim); a failed run or a bad reading exits non-zero.
"""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kalvo import serial, trim  # noqa: E402
from kalvo.decks import spice_copies  # noqa: E402
from kalvo.serial import CMD_EXIT, CMD_ROUTE_VBE1, CMD_ROUTE_VBE2, CMD_ROUTE_VBUF, CMD_ROUTE_VREF, KEY, Wait  # noqa: E402

PERIOD, START = 3e-6, 40e-6
SETTLE_VREF, SETTLE_VBE, AFTER = 100e-6, 150e-6, 50e-6
FILTER_WAIT = 5 * 60e-6  # five of RF CF's longest time constants (slowest corner) [X4]


def run(folder, tag, frames, reads, vdd, vccd):
    """One transient of the whole IP under the frames; reads = {name: (node, slot index)}."""
    stim = serial.build(frames, PERIOD, START)
    spice_copies(folder)
    serial.write_include(folder / f"{tag}_stim.inc", stim, vccd, ("Vtck", "tck", "0"), ("Vtdi", "tdi", "0"),
                         ("Vrst", "rst_n", "0"), origin=f"benches/tester_trim.py, {tag}")
    lines = [f"* Kalvo tester trim, {tag}", f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}", ".include spice/kalvo.spice",
             f".include {folder / (tag + '_stim.inc')}",
             "Xdut vdda 0 vccd vref tpin 0 0 0 0 rst_n tck tdi vref_buf vccd kalvo", "Cbuf vref_buf 0 100p",
             f"Vdd vdda 0 {vdd}", f"Vccd vccd 0 {vccd}", "Cload vref 0 2p", "Rpin tpin 0 10meg", "Cpin tpin 0 10p",
             ".control", "save v(vref) v(tpin)", f"tran 50n {stim.stop + 10e-6:.9g}"]
    for name, (node, slot, delay) in reads.items():
        lines += [f"meas tran {name} find v({node}) at={stim.marks[slot] + delay:.9g}", f'echo "READ {name} $&{name}"']
    lines += [".endc", ".end"]
    (folder / f"{tag}.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", f"{tag}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{tag}.log").write_text(done.stdout + done.stderr)
    found = dict(re.findall(r"^READ (\w+) (\S+)$", done.stdout, re.M))
    if done.returncode or set(found) != set(reads) or re.search(r"(?m)^Error|Timestep too small|mismatched XSPICE", done.stdout + done.stderr):
        raise SystemExit(f"tester trim: ngspice failed in {tag}; see {folder / (tag + '.log')}")
    return {name: float(value) for name, value in found.items()}


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd, vccd = float(os.environ["SIGNOFF_VDD"]), float(os.environ.get("SIGNOFF_VCCD", "1.8"))
    frames = [KEY, CMD_ROUTE_VREF, Wait(SETTLE_VREF), CMD_ROUTE_VBE1, Wait(SETTLE_VBE),
              CMD_ROUTE_VBE2, Wait(SETTLE_VBE), CMD_ROUTE_VREF, Wait(SETTLE_VREF)]
    first = run(folder, "pass1", frames, {"pin_vref": ("tpin", 2, 0), "pin_vbe1": ("tpin", 4, 0), "pin_vbe2": ("tpin", 6, 0)}, vdd, vccd)
    try:
        result = trim.choose_code(trim.Core.load(ROOT / "kalvo" / "core.toml"),
                                  trim.Readings(vref=first["pin_vref"], vbe1=first["pin_vbe1"], vbe2=first["pin_vbe2"]))
    except trim.TrimError as error:
        raise SystemExit(f"tester trim: {error}")
    frames = [KEY, CMD_ROUTE_VREF, Wait(SETTLE_VREF), serial.override(result.code), Wait(FILTER_WAIT),
              CMD_ROUTE_VBUF, Wait(SETTLE_VREF), CMD_EXIT, Wait(AFTER)]
    second = run(folder, "pass2", frames, {"pin_trimmed": ("tpin", 4, 0), "pin_buf": ("tpin", 6, 0),
                                           "vref_trimmed": ("vref", 8, 0)}, vdd, vccd)
    print(f"vref0_mv = {first['pin_vref'] * 1e3:.4f}")
    print(f"vbe1_mv = {first['pin_vbe1'] * 1e3:.4f}")
    print(f"vbe2_mv = {first['pin_vbe2'] * 1e3:.4f}")
    print(f"code = {result.code}")
    print(f"fuse_bits = {result.bits}")
    print(f"vref_pin_mv = {second['pin_trimmed'] * 1e3:.4f}")
    print(f"vref_buf_pin_mv = {second['pin_buf'] * 1e3:.4f}")
    buf_check = second["pin_buf"] - second["pin_trimmed"]
    print(f"buf_check_mv = {buf_check * 1e3:.4f}")
    print(f"vref_mv = {second['vref_trimmed'] * 1e3:.4f}")
    passed = abs(second["vref_trimmed"] - 1.2) <= 0.004
    print(f"trim_pass = {int(passed)}")
    print(f"buf_pass = {int(abs(buf_check) <= 0.001)}")
    print(f"# trim {'PASS' if passed else 'FAIL'}: VREF {second['vref_trimmed'] * 1e3:.2f} mV at code {result.code:+d} "
          f"(fuse bits {result.bits:04b}), limit 1200 +- 4 mV")
    print(f"# buffer check {'PASS' if abs(buf_check) <= 0.001 else 'FAIL'}: VREF_BUF on the pin {buf_check * 1e3:+.3f} mV "
          f"from VREF on the pin, limit 1 mV")


if __name__ == "__main__":
    main()
