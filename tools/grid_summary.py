#!/usr/bin/env python3
"""The summary of a grid or crossings run (make grid): one line a bench and corner, in the order
of the corners file and the benches given: every figure the bench printed (from its run.log, not
the sign-off tool's shortened first line), then ROWS: each row that missed or could not be judged
there (a row's own corners do not bound it in a grid run), or FAILED with the run's exit status and
the sign-off tool's reason. A run with no figures is FAILED, never a blank line.

    python3 tools/grid_summary.py CORNERS_TOML RUN_DIR BENCH [BENCH ...]

RUN_DIR holds, for each bench B and corner C, B_C.log (the tool's output), B_C.rc (its exit
status) and B_C/ (its --out folder, with spec/B/C/run.log).
"""

import re
import sys
import tomllib
from pathlib import Path

FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s+=\s+(\S+)$")
ROW_MISSED = re.compile(r"^row ([a-z0-9_]+), (?:missed|unmet|failed)[^:]*: ([^(]*\([^)]*\))")
ROW_UNMEASURED = re.compile(r"^row ([a-z0-9_]+), not measured: (.{0,90})")


def figures(run_log: Path) -> list[tuple[str, str]]:
    """The name = value lines that the deck printed (its .meas results and its print lines), in
    order, the last value of a name kept."""
    found: dict[str, str] = {}
    if run_log.is_file():
        for line in run_log.read_text(errors="replace").splitlines():
            m = FIGURE.match(line.strip())
            if m:
                found[m.group(1)] = m.group(2)
    return list(found.items())


def short(value: str) -> str:
    try:
        return f"{float(value):.5g}"
    except ValueError:
        return value


def line(run_dir: Path, bench: str, corner: str) -> str:
    stem = run_dir / f"{bench}_{corner}"
    log = Path(f"{stem}.log")
    rc_file = Path(f"{stem}.rc")
    rc = rc_file.read_text().strip() if rc_file.is_file() else "none"
    text = log.read_text(errors="replace").splitlines() if log.is_file() else []
    figs = figures(stem / "spec" / bench / corner / "run.log")
    head = f"{bench} {corner}:"
    if not figs:
        first = text[0] if text else "no log"
        return f"{head} FAILED (exit {rc}): {first.removeprefix(head).strip()}"
    out = head + " " + ", ".join(f"{k}={short(v)}" for k, v in figs)
    rows = []
    for t in text:
        m = ROW_MISSED.match(t) or ROW_UNMEASURED.match(t)
        if m:
            what = m.group(2).strip()
            rows.append(f"{m.group(1)} {what}" if m.re is ROW_MISSED else f"{m.group(1)} not measured: {what}")
    if rows:
        out += "; ROWS: " + ";".join(rows)
    elif rc != "0":
        out += f"; FAILED (exit {rc})"
    return out


def main(argv: list[str]) -> int:
    if len(argv) < 4:
        print(__doc__, file=sys.stderr)
        return 2
    corners = [c["name"] for c in tomllib.loads(Path(argv[1]).read_text()).get("corner", [])]
    if not corners:
        print(f"no [[corner]] in {argv[1]}", file=sys.stderr)
        return 2
    run_dir = Path(argv[2])
    for corner in corners:
        for bench in argv[3:]:
            print(line(run_dir, bench, corner))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
