"""Tests of the loop bench's bias headroom script (benches/headroom.py) on the run folder in small
in tests/cases/headroom/: which devices each block's rule selects, the figure and the device that
sets it, and that a garbled or missing op value, block or rule net prints no figure.
"""

from __future__ import annotations

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "headroom"
sys.path.insert(0, str(ROOT / "benches"))

import headroom  # noqa: E402


@pytest.fixture
def run_dir(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> Path:
    """A copy of the fixture as the bench's run folder, and the working directory."""
    for f in CASES.iterdir():
        shutil.copy(f, tmp_path / f.name)
    monkeypatch.chdir(tmp_path)
    return tmp_path


def names(devices) -> dict[str, set[str]]:
    out: dict[str, set[str]] = {}
    for d in devices:
        out.setdefault(d.block, set()).add(d.name)
    return out


def test_selection_by_rule():
    chosen, left_out = headroom.select(headroom.find_devices(CASES / "run.sp", "x1"))
    assert names(chosen) == {
        "kalvo_bias": {"XMN2", "XMN8", "XMP3", "XMN4"},
        "kalvo_amp": {"X0", "X1", "X3", "X4", "X5", "X6"},
        "kalvo_buf": {"XMTN", "XMSK", "XMPV", "XMPA", "XMPCA", "XMNCA"},
    }
    assert all(d.path.startswith("x1.xana.") for d in chosen)
    assert "kalvo_bias XMN6 (start-up)" in left_out
    assert "kalvo_bias XMN7 (below saturation by design)" in left_out
    assert {"kalvo_bias XMN1 (diode)", "kalvo_bias XMP4 (diode)"} <= set(left_out)
    # The continuation line of XMN2 is read, and the kit wrapper's inner instance named.
    xmn2 = next(d for d in chosen if d.name == "XMN2")
    assert xmn2.params["ad"] == "2.32"
    assert xmn2.inner == "m.x1.xana.xbias.xmn2.msky130_fd_pr__nfet_g5v0d10v5"


def test_probe_script(run_dir: Path):
    assert headroom.main(["probe", "x1", "probe.cir", "op.txt"]) == 0
    lines = (run_dir / "probe.cir").read_text().splitlines()
    assert lines[0] == "*ng_script"
    prints = [ln for ln in lines if ln.startswith("print ")]
    assert len(prints) == 16
    assert all(ln.endswith(">> op.txt") for ln in prints)
    assert "@m.x1.xana.xamp.x3.msky130_fd_pr__pfet_g5v0d10v5[vdsat]" in "\n".join(prints)


def test_report(run_dir: Path, capsys: pytest.CaptureFixture):
    assert headroom.main(["report", "x1", "values.txt"]) == 0
    out = capsys.readouterr().out.splitlines()
    # Least: X3, listed with source and drain swapped (vds < 0): 0.30 - 0.23 V.
    assert out[0] == "headroom_mv = 70.0"
    assert out[1].startswith("headroom device: kalvo_amp X3 PMOS, d left g VBPC s p1, W 10 L 4")
    # XMTN's 10 mV against 200 mV of VDSAT is not judged: it carries 1 pA.
    assert "headroom left out, no current: kalvo_buf XMTN" in out
    # Only the figure's line has the form that signoff reads as a figure.
    assert sum("=" in ln for ln in out) == 1


@pytest.mark.parametrize("values, message", [
    ("values_garbled.txt", "value not finite"),
    ("values_missing.txt", "no vdsat for kalvo_amp X5"),
    ("no_such_file.txt", "no op values"),
])
def test_bad_values_print_no_figure(run_dir: Path, capsys, values: str, message: str):
    assert headroom.main(["report", "x1", values]) == 1
    out = capsys.readouterr().out
    assert "headroom_mv" not in out
    assert out.startswith("headroom error:") and message in out


def test_unreadable_number(run_dir: Path):
    text = (run_dir / "values.txt").read_text().replace("= 9.0000000000e-01", "= 9.0e-0x", 1)
    (run_dir / "values.txt").write_text(text)
    with pytest.raises(headroom.HeadroomError, match="unreadable value"):
        headroom.report(run_dir / "run.sp", "x1", run_dir / "values.txt")


def test_block_without_current_fails(run_dir: Path):
    text = (run_dir / "values.txt").read_text().splitlines()
    text = [ln.split(" = ")[0] + " = 1.0e-12" if ".xbuf." in ln and "[id]" in ln else ln
            for ln in text]
    (run_dir / "values.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(headroom.HeadroomError, match="no device of kalvo_buf carries current"):
        headroom.report(run_dir / "run.sp", "x1", run_dir / "values.txt")


def test_extraction_pieces(run_dir: Path):
    # An RC extraction's pieces of a net (VBNC__2) count as the net.
    cells = (run_dir / "cells.spice").read_text().replace("X0 left VBNC f1", "X0 left VBNC__2 f1")
    (run_dir / "cells.spice").write_text(cells)
    chosen, _ = headroom.select(headroom.find_devices(run_dir / "run.sp", "x1"))
    assert "X0" in names(chosen)["kalvo_amp"]


def test_renamed_bias_net_fails(run_dir: Path):
    # The buffer's cascode line renamed: the rule's net vcn marks no device any more.
    cells = (run_dir / "cells.spice").read_text().replace(" VCN ", " VCAS ")
    (run_dir / "cells.spice").write_text(cells)
    with pytest.raises(headroom.HeadroomError, match="kalvo_buf: no device has its gate on vcn"):
        headroom.select(headroom.find_devices(run_dir / "run.sp", "x1"))


def test_missing_block_or_instance_fails(run_dir: Path, capsys):
    sp = (run_dir / "run.sp").read_text().replace("Xbias VBP", "* Xbias VBP")
    (run_dir / "run.sp").write_text(sp)
    assert headroom.main(["report", "x1", "values.txt"]) == 1
    assert "no device of kalvo_bias" in capsys.readouterr().out
    assert headroom.main(["report", "x9", "values.txt"]) == 1
    assert "no instance x9" in capsys.readouterr().out
    # The probe still leaves a script for the deck to source, one that probes nothing.
    assert headroom.main(["probe", "x1", "probe.cir", "op.txt"]) == 1
    assert (run_dir / "probe.cir").read_text() == "*ng_script\n"
