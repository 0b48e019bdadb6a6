"""Bench `logic`: the controller's self-checking bench and its reset test, in Icarus.

Compiles rtl/kalvo_tmctl.sv (of the tree this script is in, so a fault patch on the RTL takes
effect) with the bench sources by iverilog -g2012 into $SIGNOFF_DIR (or --out), runs both with
vvp and prints the two figures of the rows logic_bench and logic_reset:

    failures = N           the bench's disagreements with the reference model (and its monitors)
    unknown_outputs = N    output bits x or z after reset, summed over the reset test's looks

It prints no figure and exits 1 if a compile or a run fails, if iverilog warns that a port is
connected at another width than the controller's (Icarus only warns, and a narrower bench wire
hides the upper output bits: note tmctl-bench-port-width), if a summary line is missing or
unparsed, or if fewer checks ran than the bench makes (both benches are deterministic: a fixed
seed). Logs: logic_bench.log and logic_reset.log beside the compiled .vvp files.
With --check it also exits 1 after the figures when one is not 0 (make logic).
"""

from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "kalvo_tmctl.sv"
TB = ROOT / "tb"

# What each bench makes on every run; fewer means that cases did not run.
BENCH_CASES = 74
BENCH_CHECKS = 17079
RESET_LOOKS = 16
RESET_BITS = 128

BENCHES = {
    "logic_bench": [TB / "kalvo_tmctl_model.sv", TB / "kalvo_tmctl_tb.sv"],
    "logic_reset": [TB / "kalvo_tmctl_reset_tb.sv"],
}
PORT_WIDTH = re.compile(r"warning: Port \d+ \(\w+\) of module \w+ expects .*", re.M)
SUMMARY = {
    "logic_bench": re.compile(r"^logic_bench summary: cases (\d+) checks (\d+) failures (\d+)$", re.M),
    "logic_reset": re.compile(r"^logic_reset summary: looks (\d+) bits (\d+) unknown (\d+)$", re.M),
}


class BenchError(Exception):
    pass


def run(name: str, out: Path) -> tuple[int, ...]:
    """Compile and run one bench; return the numbers of its summary line."""
    vvp = out / f"{name}.vvp"
    log = out / f"{name}.log"
    sources = [str(RTL)] + [str(s) for s in BENCHES[name]]
    made = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(vvp)] + sources,
                          capture_output=True, text=True)
    if made.returncode != 0 or not vvp.is_file():
        raise BenchError(f"{name}: iverilog failed:\n{made.stdout}{made.stderr}")
    widths = PORT_WIDTH.findall(made.stdout + made.stderr)
    if widths:
        raise BenchError(f"{name}: a port of the controller is connected at another width:\n"
                         + "\n".join(widths))
    try:
        done = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True,
                              timeout=600, cwd=out)
    except subprocess.TimeoutExpired as e:
        raise BenchError(f"{name}: vvp did not finish in 600 s") from e
    log.write_text(made.stderr + done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{name}: vvp exited {done.returncode} (log {log})")
    found = SUMMARY[name].findall(done.stdout)
    if len(found) != 1:
        raise BenchError(f"{name}: {len(found)} summary lines, not one (log {log})")
    return tuple(int(x) for x in found[0])


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", help="folder for the .vvp files and logs (default $SIGNOFF_DIR)")
    ap.add_argument("--check", action="store_true", help="exit 1 when a figure is not 0")
    args = ap.parse_args(argv)
    folder = args.out or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("logic: no $SIGNOFF_DIR and no --out", file=sys.stderr)
        return 1
    out = Path(folder).resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        cases, checks, failures = run("logic_bench", out)
        if cases < BENCH_CASES or checks < BENCH_CHECKS:
            raise BenchError(f"logic_bench: {cases} cases and {checks} checks ran, "
                             f"fewer than {BENCH_CASES} and {BENCH_CHECKS}")
        looks, bits, unknown = run("logic_reset", out)
        if looks < RESET_LOOKS or bits < RESET_BITS:
            raise BenchError(f"logic_reset: {looks} looks at {bits} bits, "
                             f"fewer than {RESET_LOOKS} at {RESET_BITS}")
    except (BenchError, OSError) as e:
        print(f"logic: {e}", file=sys.stderr)
        return 1
    print(f"logic bench: {cases} cases, {checks} checks; reset test: {looks} looks at {bits} "
          f"output bits; logs in {out}", file=sys.stderr)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 1 if args.check and (failures or unknown) else 0


if __name__ == "__main__":
    sys.exit(main())
