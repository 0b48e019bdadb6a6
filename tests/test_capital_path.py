"""The controller's co-simulation runs from a checkout whose path has capitals (design review, S6).

ngspice lowercases the d_cosim model's library path. The sign-off tool links the compiled
controller into each deck's run folder; the command benches (trim, tc, tester, model) write their
own decks through kalvo.decks.spice_copies, which does the same. This test copies the parts that a
co-simulation needs into a folder named with capitals, builds the controller there, lets that
copy's kalvo.decks write the SPICE levels into a run folder (also named with capitals), and runs
the harness check tb/tmctl_cosim.sp in it: every protocol check must pass (tmctl_errors = 0),
which cannot happen if the RTL did not load."""

import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_cosim_from_a_path_with_capitals(tmp_path):
    for tool in ("ngspice", "iverilog", "make"):
        if not shutil.which(tool):
            pytest.fail(f"{tool} is missing")
    copy = tmp_path / "Kalvo_Checkout"
    for part in ("kalvo", "spice", "rtl", "tb"):
        shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
    (copy / "Makefile").write_text("include rtl/rtl.mk\n")
    made = subprocess.run(["make", "tmctl-cosim"], cwd=copy, capture_output=True, text=True)
    assert made.returncode == 0, made.stdout + made.stderr
    run = copy / "build" / "Run_Cosim"
    run.mkdir(parents=True)
    written = subprocess.run([sys.executable, "-c", "import pathlib, sys; from kalvo.decks import spice_copies; "
                              "spice_copies(pathlib.Path(sys.argv[1]))", str(run)],
                             cwd=copy, capture_output=True, text=True)
    assert written.returncode == 0, written.stderr
    assert not re.search(r"[A-Z]", re.search(r'sim_args=\["([^"]*)"\]', (run / "spice" / "kalvo_tmctl.spice").read_text()).group(1))
    deck = (copy / "tb" / "tmctl_cosim.sp").read_text()
    deck = deck.replace("$ROOT/spice/kalvo_tmctl.spice", "spice/kalvo_tmctl.spice")
    deck = deck.replace("$ROOT/build/tb/tmctl_cosim_stim.inc", str(copy / "build" / "tb" / "tmctl_cosim_stim.inc"))
    assert "$ROOT" not in deck
    (run / "tmctl_cosim.sp").write_text(deck)
    (run / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    done = subprocess.run(["ngspice", "-b", "tmctl_cosim.sp"], cwd=run, capture_output=True, text=True, timeout=600)
    found = re.findall(r"(?m)^tmctl_errors\s*=\s*(\S+)", done.stdout)
    assert found, done.stdout[-3000:] + done.stderr[-2000:]
    assert float(found[-1]) == 0, done.stdout[-3000:]
