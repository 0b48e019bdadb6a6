"""The bench `logic` (tb/logic.py): on the product RTL it prints both figures at 0; with a planted
fault applied to a copy of the RTL it prints a non-zero figure; when the bench cannot run or runs
short it prints no figure and exits non-zero."""

import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURES = re.compile(r"^failures = (\d+)\nunknown_outputs = (\d+)\n$")


def need(*tools):
    for tool in tools:
        if not shutil.which(tool):
            pytest.fail(f"{tool} is missing")


def copy_tree(tmp_path):
    """A copy of what the bench compiles: rtl/, tb/ and tests/faults/."""
    tree = tmp_path / "tree"
    for part in ("rtl", "tb", "tests/faults"):
        shutil.copytree(ROOT / part, tree / part)
    return tree


def apply(tree, patch):
    done = subprocess.run(["patch", "-p1", "-i", str(tree / "tests" / "faults" / patch)],
                          cwd=tree, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def logic(tree, out):
    return subprocess.run([sys.executable, str(tree / "tb" / "logic.py"), "--out", str(out)],
                          cwd=tree, capture_output=True, text=True, timeout=120)


def test_product_rtl_gives_zero_figures(tmp_path):
    need("iverilog", "vvp")
    done = logic(ROOT, tmp_path / "run")
    assert done.returncode == 0, done.stdout + done.stderr
    assert FIGURES.match(done.stdout), done.stdout
    assert done.stdout == "failures = 0\nunknown_outputs = 0\n", done.stdout


def test_key_on_seven_bits_is_caught(tmp_path):
    need("iverilog", "vvp", "patch")
    tree = copy_tree(tmp_path)
    apply(tree, "key_seven_bits.patch")
    done = logic(tree, tmp_path / "run")
    assert done.returncode == 0, done.stdout + done.stderr
    found = FIGURES.match(done.stdout)
    assert found, done.stdout
    assert int(found.group(1)) > 0


def test_select_not_reset_is_caught(tmp_path):
    need("iverilog", "vvp", "patch")
    tree = copy_tree(tmp_path)
    apply(tree, "sel_not_reset.patch")
    done = logic(tree, tmp_path / "run")
    found = FIGURES.match(done.stdout)
    assert found, done.stdout + done.stderr
    assert int(found.group(2)) > 0


def test_broken_rtl_prints_no_figure(tmp_path):
    need("iverilog", "vvp")
    tree = copy_tree(tmp_path)
    rtl = tree / "rtl" / "kalvo_tmctl.sv"
    rtl.write_text(rtl.read_text().replace("endmodule", ""))
    done = logic(tree, tmp_path / "run")
    assert done.returncode != 0
    assert "=" not in done.stdout, done.stdout


def test_short_bench_prints_no_figure(tmp_path):
    need("iverilog", "vvp")
    tree = copy_tree(tmp_path)
    tb = tree / "tb" / "kalvo_tmctl_tb.sv"
    text = tb.read_text()
    assert "RANDOM_FRAMES = 400;" in text
    tb.write_text(text.replace("RANDOM_FRAMES = 400;", "RANDOM_FRAMES = 0;"))
    done = logic(tree, tmp_path / "run")
    assert done.returncode != 0
    assert "=" not in done.stdout, done.stdout


def test_narrow_select_wire_prints_no_figure(tmp_path):
    """A bench that connects SEL on fewer bits than the controller drives (Icarus only warns)
    would never see the upper routes: the bench refuses to give figures."""
    need("iverilog", "vvp")
    tree = copy_tree(tmp_path)
    tb = tree / "tb" / "kalvo_tmctl_tb.sv"
    text = tb.read_text()
    assert "    wire  [3:0] SEL;" in text
    tb.write_text(text.replace("    wire  [3:0] SEL;", "    wire  [2:0] SEL;"))
    done = logic(tree, tmp_path / "run")
    assert done.returncode != 0
    assert "=" not in done.stdout, done.stdout
    assert "another width" in done.stderr, done.stderr
