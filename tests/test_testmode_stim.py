"""The committed serial stimuli of the testmode and vbe1_first benches are the ones
tools/testmode_stim.py writes (generated files committed with their generator)."""

import importlib.util
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent


def generator():
    spec = importlib.util.spec_from_file_location("testmode_stim", ROOT / "tools" / "testmode_stim.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_testmode_stimulus_is_current():
    assert (ROOT / "benches" / "testmode_stim.inc").read_text() == generator().text(), "run python3 tools/testmode_stim.py"


def test_vbe1_first_stimulus_is_current():
    module = generator()
    assert (ROOT / "benches" / "vbe1_first_stim.inc").read_text() == module.text(module.VBE1_FIRST, module.VBE1_FIRST_NAMED), \
        "run python3 tools/testmode_stim.py"
