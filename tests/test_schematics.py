"""The xschem leaves. The drawn leaves (kalvo_amp, kalvo_bias, kalvo_startup, kalvo_buf, kalvo_mux, kalvo_ls) are
their own sources: each has wires and, beside every device, the reason for its size. The generated
leaves are the regular arrays (kalvo_core, kalvo_trimsel) that tools/schgen.py types out from
xschem/src (generated files committed with their generator). Every leaf netlists to a .subckt with
its symbol's ports in order."""

import importlib.util
import math
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
DRAWN = ["kalvo_amp", "kalvo_bias", "kalvo_startup", "kalvo_buf", "kalvo_mux", "kalvo_ls"]
REASON_RADIUS = 200     # xschem units from a device's origin to the anchor of its reason text


def schgen():
    spec = importlib.util.spec_from_file_location("schgen", ROOT / "tools" / "schgen.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


GENERATED = list(schgen().GENERATED)
LEAVES = GENERATED + DRAWN

# An xschem record's braced field, in which \{ and \} stand for braces.
BRACED = r"\{((?:[^{}\\]|\\.)*)\}"
NUMBER = r"(-?[0-9.e+-]+)"
PORTS_AND_LABELS = {"ipin.sym", "opin.sym", "iopin.sym", "lab_pin.sym", "lab_wire.sym", "vdd.sym", "gnd.sym"}


def records(text):
    """The wires, instances and texts of an xschem schematic (a text may span lines)."""
    wires = re.findall(rf"^N {NUMBER} {NUMBER} {NUMBER} {NUMBER} {BRACED}", text, re.M)
    instances = re.findall(rf"^C {BRACED} {NUMBER} {NUMBER} [0-3] [01] {BRACED}", text, re.M)
    texts = re.findall(rf"^T {BRACED} {NUMBER} {NUMBER} [0-3] [01] ", text, re.M)
    return wires, instances, texts


def symbol_pins(leaf):
    return re.findall(r"^B 5 \S+ \S+ \S+ \S+ \{name=(\S+) dir=", (ROOT / "xschem" / f"{leaf}.sym").read_text(), re.M)


@pytest.mark.parametrize("leaf", GENERATED)
def test_committed_schematic_is_current(leaf):
    tool = schgen()
    block = tool.load(leaf)
    assert (ROOT / "xschem" / f"{leaf}.sch").read_text() == tool.schematic(block), f"run make schematics: xschem/{leaf}.sch is stale"
    assert (ROOT / "xschem" / f"{leaf}.sym").read_text() == tool.symbol(block), f"run make schematics: xschem/{leaf}.sym is stale"


@pytest.mark.parametrize("leaf", GENERATED)
def test_every_device_has_its_reason(leaf):
    block = schgen().load(leaf)
    assert block.devices, leaf
    for kind, name, pins, params, why in block.devices:
        assert why and len(why) > 8, f"{leaf}: {name} has no reason for its size"


@pytest.mark.parametrize("leaf", DRAWN)
def test_drawn_leaf_has_no_generator(leaf):
    assert not (ROOT / "xschem" / "src" / f"{leaf}.py").exists(), f"{leaf} is drawn: it has no block source"
    for suffix in ("sch", "sym"):
        assert "generated" not in (ROOT / "xschem" / f"{leaf}.{suffix}").read_text().lower(), f"xschem/{leaf}.{suffix}"


@pytest.mark.parametrize("leaf", DRAWN)
def test_drawn_leaf_has_wires(leaf):
    wires, instances, texts = records((ROOT / "xschem" / f"{leaf}.sch").read_text())
    devices = [symbol for symbol, *_ in instances if symbol not in PORTS_AND_LABELS]
    assert len(wires) >= len(devices), f"{leaf}: {len(wires)} wires for {len(devices)} devices"


@pytest.mark.parametrize("leaf", DRAWN)
def test_drawn_leaf_has_a_reason_beside_every_device(leaf):
    wires, instances, texts = records((ROOT / "xschem" / f"{leaf}.sch").read_text())
    reasons = [(float(x), float(y)) for words, x, y in texts if len(words.strip()) > 8]
    devices = [(symbol, float(x), float(y), attrs) for symbol, x, y, attrs in instances if symbol not in PORTS_AND_LABELS]
    assert devices, leaf
    for symbol, x, y, attrs in devices:
        name = re.search(r"\bname=(\S+)", attrs).group(1)
        nearest = min(math.hypot(tx - x, ty - y) for tx, ty in reasons)
        assert nearest <= REASON_RADIUS, f"{leaf}: {name} has no reason text within {REASON_RADIUS} units ({nearest:.0f})"


@pytest.mark.parametrize("leaf", DRAWN)
def test_drawn_leaf_ports_are_the_symbol_pins(leaf):
    wires, instances, texts = records((ROOT / "xschem" / f"{leaf}.sch").read_text())
    ports = [re.search(r"\blab=(\S+)", attrs).group(1) for symbol, x, y, attrs in instances if symbol in ("ipin.sym", "opin.sym", "iopin.sym")]
    assert ports == symbol_pins(leaf)


@pytest.mark.parametrize("leaf", LEAVES)
def test_netlist_has_the_symbol_ports(leaf):
    path = ROOT / "build" / "xschem" / f"{leaf}.spice"
    if not path.exists():
        pytest.fail(f"{path} is missing: run make all first")
    head = next(line for line in path.read_text().split("\n") if line.startswith("**.subckt"))
    pins = symbol_pins(leaf)
    assert pins, leaf
    assert head.split()[2:] == pins
    if leaf in GENERATED:
        assert pins == [name for name, _ in schgen().load(leaf).ports]
