#!/usr/bin/env python3
"""make bench: the whole reference at one corner, through the sign-off tool's simulator.

    make bench CORNER=ss TEMP=-20 VDD=2.7

CORNER is a process (tt, ss, ff) or a corner name of signoff/kalvo.limits.toml (tt, ss_cold,
ff_hot); TEMP and VDD override the corner's temperature and supply. It runs the benches
untrimmed (VREF), psna (PSNA at DC and 100 kHz) and ramp (settling, supply current) and prints
what they print; --benches tester runs the tester's trim (make trim) and prints its verdict. Only `signoff run` signs off; this is a designer's look at one point.
"""

import argparse
import pathlib
import subprocess
import sys

PROCESS_TO_CORNER = {"tt": "tt", "ss": "ss_cold", "ff": "ff_hot"}


def main():
    parser = argparse.ArgumentParser(description="the whole reference at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp")
    parser.add_argument("--vdd")
    parser.add_argument("--benches", default="untrimmed,psna,ramp", help="benches to run, with commas between them")
    args = parser.parse_args()
    corner = PROCESS_TO_CORNER.get(args.corner, args.corner)
    out = pathlib.Path("build/bench")
    command = ["signoff", "sim", "signoff/kalvo.toml", *args.benches.split(","), "--corner", corner, "--samples", "0", "--out", str(out)]
    for name in ("temp", "vdd"):
        if getattr(args, name) is not None:
            command += ["--at", f"{name}={getattr(args, name)}"]
    print("$ " + " ".join(command), flush=True)
    code = subprocess.run(command).returncode
    for log in sorted(out.rglob("command.log")):
        for line in log.read_text().split("\n"):
            if line.startswith("# "):
                print(line[2:])
    return code


if __name__ == "__main__":
    sys.exit(main())
