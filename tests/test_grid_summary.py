"""tools/grid_summary.py: every printed figure, the rows that missed, and a run with no figures
as FAILED."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "grid_summary"


def summary():
    out = subprocess.run([sys.executable, str(ROOT / "tools" / "grid_summary.py"), str(CASE / "corners.toml"),
                          str(CASE / "run"), "loop"], capture_output=True, text=True, check=True)
    return out.stdout.splitlines()


def test_every_figure_and_the_missed_row():
    first = summary()[0]
    assert first.startswith("loop c1: op_ok=1, t0_db=80.963, vref0=1.1999, headroom_mv=42.123")
    assert first.endswith("; ROWS: bias_headroom 42.12346 mV (at least 50)")


def test_run_without_figures_fails():
    assert summary()[1] == "loop c2: FAILED (exit 1): ngspice: exit code 1; see run.log"


def test_no_corners_is_an_error(tmp_path):
    empty = tmp_path / "none.toml"
    empty.write_text("# no corners\n")
    out = subprocess.run([sys.executable, str(ROOT / "tools" / "grid_summary.py"), str(empty), str(CASE / "run"), "loop"],
                         capture_output=True, text=True)
    assert out.returncode == 2
