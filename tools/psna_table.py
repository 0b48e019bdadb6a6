#!/usr/bin/env python3
"""make psna: loop gain T(s), open-loop supply gain h(s) and PSNA against frequency, as a table.

It runs the benches loop (T broken at OUT/GATE; h with the OTA inputs held) and psna (closed-loop
VREF/VDDA) through the sign-off tool's simulator at one corner, reads the frequency tables that
the decks write with wrdata, and prints T, h, h/(1+T) and the closed-loop PSNA at each decade and
half-decade from 1 Hz to 100 MHz. The last column is the check of the budget PSNA = h/(1+T)
(Giustolisi and Palumbo, Section IV, equation (24)).
"""

import argparse
import cmath
import math
import pathlib
import subprocess
import sys

PROCESS_TO_CORNER = {"tt": "tt", "ss": "ss_cold", "ff": "ff_hot"}
OUT = pathlib.Path("build/psna_table")


def table(path):
    rows = []
    for line in path.read_text().split("\n"):
        words = line.split()
        if len(words) >= 4:
            numbers = list(map(float, words))
            # wrdata writes each vector as frequency, value pairs.
            frequency, values = numbers[0], numbers[1::2]
            rows.append((frequency, values))
    return rows


def at(rows, frequency):
    return min(rows, key=lambda row: abs(math.log10(row[0] / frequency)))[1]


def main():
    parser = argparse.ArgumentParser(description="T(s), h(s) and PSNA against frequency")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp")
    parser.add_argument("--vdd")
    args = parser.parse_args()
    corner = PROCESS_TO_CORNER.get(args.corner, args.corner)
    command = ["signoff", "sim", "signoff/kalvo.toml", "loop", "psna", "--corner", corner, "--out", str(OUT)]
    for name in ("temp", "vdd"):
        if getattr(args, name) is not None:
            command += ["--at", f"{name}={getattr(args, name)}"]
    print("$ " + " ".join(command), flush=True)
    done = subprocess.run(command)
    loops, psnas = sorted(OUT.rglob("loop_table.txt")), sorted(OUT.rglob("psna_table.txt"))
    if done.returncode or not loops or not psnas:
        print("make psna: the loop or psna bench wrote no table; see " + str(OUT))
        return 1
    loop, psna = table(loops[0]), table(psnas[0])
    print(f"\ncorner {corner}; T from {loops[0]}, PSNA from {psnas[0]}")
    print(f"{'f / Hz':>10} {'|T| / dB':>9} {'arg T':>7} {'|h| / dB':>9} {'h/(1+T) / dB':>13} {'PSNA / dB':>10}")
    for exponent in range(0, 17):
        frequency = 10 ** (exponent / 2)
        t_re, t_im, h_re, h_im = at(loop, frequency)[:4]
        p_re, p_im = at(psna, frequency)[:2]
        t, h, p = complex(t_re, t_im), complex(h_re, h_im), complex(p_re, p_im)
        budget = h / (1 + t)
        print(f"{frequency:10.3g} {20 * math.log10(abs(t)):9.2f} {math.degrees(cmath.phase(t)):7.1f} "
              f"{20 * math.log10(abs(h)):9.2f} {20 * math.log10(abs(budget)):13.2f} {20 * math.log10(abs(p)):10.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
