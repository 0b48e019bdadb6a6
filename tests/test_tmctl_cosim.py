"""The controller's co-simulation harness (spice/kalvo_tmctl.spice) runs the RTL in ngspice through
d_cosim and follows the protocol: tb/tmctl_cosim.sp prints tmctl_errors, the count of checks that
disagree with the protocol table in its header. This is the harness check, not the logic bench."""

import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_cosim_harness_follows_the_protocol(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is missing")
    made = subprocess.run(["make", "tmctl-cosim"], cwd=ROOT, capture_output=True, text=True)
    assert made.returncode == 0, made.stdout + made.stderr
    # $ROOT is the sign-off tool's name for the project root; a run outside it takes copies.
    harness = (ROOT / "spice" / "kalvo_tmctl.spice").read_text().replace("$ROOT", str(ROOT))
    (tmp_path / "kalvo_tmctl.spice").write_text(harness)
    deck = (ROOT / "tb" / "tmctl_cosim.sp").read_text().replace("$ROOT/spice/kalvo_tmctl.spice", str(tmp_path / "kalvo_tmctl.spice"))
    deck = deck.replace("$ROOT", str(ROOT))
    (tmp_path / "tmctl_cosim.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    done = subprocess.run(["ngspice", "-b", "tmctl_cosim.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    found = re.findall(r"(?m)^tmctl_errors\s*=\s*(\S+)", done.stdout)
    assert found, done.stdout[-3000:] + done.stderr[-2000:]
    assert float(found[-1]) == 0, done.stdout[-3000:]

