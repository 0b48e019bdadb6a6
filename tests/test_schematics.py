"""The committed xschem leaves are the ones tools/schgen.py draws from xschem/src (generated files
committed with their generator), and each netlists to a .subckt with its ports in order."""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
LEAVES = ["kalvo_core", "kalvo_trimsel", "kalvo_amp", "kalvo_bias", "kalvo_startup", "kalvo_mux", "kalvo_ls"]


def schgen():
    spec = importlib.util.spec_from_file_location("schgen", ROOT / "tools" / "schgen.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("leaf", LEAVES)
def test_committed_schematic_is_current(leaf):
    tool = schgen()
    block = tool.load(leaf)
    assert (ROOT / "xschem" / f"{leaf}.sch").read_text() == tool.schematic(block), f"run make schematics: xschem/{leaf}.sch is stale"
    assert (ROOT / "xschem" / f"{leaf}.sym").read_text() == tool.symbol(block), f"run make schematics: xschem/{leaf}.sym is stale"


@pytest.mark.parametrize("leaf", LEAVES)
def test_every_device_has_its_reason(leaf):
    block = schgen().load(leaf)
    assert block.devices, leaf
    for kind, name, pins, params, why in block.devices:
        assert why and len(why) > 8, f"{leaf}: {name} has no reason for its size"


@pytest.mark.parametrize("leaf", LEAVES)
def test_netlist_has_the_symbol_ports(leaf):
    path = ROOT / "build" / "xschem" / f"{leaf}.spice"
    if not path.exists():
        pytest.fail(f"{path} is missing: run make all first")
    head = next(line for line in path.read_text().split("\n") if line.startswith("**.subckt"))
    ports = [name for name, _ in schgen().load(leaf).ports]
    assert head.split()[2:] == ports
