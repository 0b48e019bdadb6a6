"""The controller's co-simulation harness (spice/kalvo_tmctl.spice) runs the RTL in ngspice through
d_cosim and follows the protocol: tb/tmctl_cosim.sp prints tmctl_errors, the count of checks that
disagree with the protocol table in its header. This is the harness check, not the logic bench.

It runs twice: in the checkout, and from a copy of the parts it needs in a folder whose path has
capitals (design review, S6). ngspice lowercases the d_cosim model's library path; the decks name
the compiled controller through a link in their run folder (kalvo.decks.spice_copies, as the
command benches do), so the path may hold capitals. Every check passing (tmctl_errors = 0) cannot
happen if the RTL did not load."""

import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def run_harness(root: pathlib.Path, run: pathlib.Path) -> None:
    """Build the controller and the stimulus in root, let root's kalvo.decks write the SPICE
    levels into run, and run root's tb/tmctl_cosim.sp there."""
    for tool in ("ngspice", "iverilog", "make"):
        if not shutil.which(tool):
            pytest.fail(f"{tool} is missing")
    made = subprocess.run(["make", "tmctl-cosim"], cwd=root, capture_output=True, text=True)
    assert made.returncode == 0, made.stdout + made.stderr
    run.mkdir(parents=True, exist_ok=True)
    written = subprocess.run([sys.executable, "-c", "import pathlib, sys; from kalvo.decks import spice_copies; "
                              "spice_copies(pathlib.Path(sys.argv[1]))", str(run)], cwd=root, capture_output=True, text=True)
    assert written.returncode == 0, written.stderr
    library = re.search(r'sim_args=\["([^"]*)"\]', (run / "spice" / "kalvo_tmctl.spice").read_text()).group(1)
    assert library == library.lower(), library
    deck = (root / "tb" / "tmctl_cosim.sp").read_text()
    deck = deck.replace("$ROOT/spice/kalvo_tmctl.spice", "spice/kalvo_tmctl.spice")
    deck = deck.replace("$ROOT/build/tb/tmctl_cosim_stim.inc", str(root / "build" / "tb" / "tmctl_cosim_stim.inc"))
    assert "$ROOT" not in deck
    (run / "tmctl_cosim.sp").write_text(deck)
    (run / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    done = subprocess.run(["ngspice", "-b", "tmctl_cosim.sp"], cwd=run, capture_output=True, text=True, timeout=600)
    found = re.findall(r"(?m)^tmctl_errors\s*=\s*(\S+)", done.stdout)
    assert found, done.stdout[-3000:] + done.stderr[-2000:]
    assert float(found[-1]) == 0, done.stdout[-3000:]


def test_cosim_harness_follows_the_protocol(tmp_path):
    run_harness(ROOT, tmp_path / "run")


def test_cosim_from_a_path_with_capitals(tmp_path):
    copy = tmp_path / "Kalvo_Checkout"
    for part in ("kalvo", "spice", "rtl", "tb"):
        shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
    (copy / "Makefile").write_text("include rtl/rtl.mk\n")
    run_harness(copy, copy / "build" / "Run_Cosim")
