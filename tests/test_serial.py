"""Tests of kalvo.serial, the serial stimulus writer for kalvo_tmctl."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kalvo import serial  # noqa: E402

T = 1e-6
START = 2e-6
EDGE = 1e-9


def sample(stim):
    """Frames as the controller sees them: TDI on TCK edges 1..8, edge 9 completes a frame."""
    frames, bits = [], []
    for t in serial.rising_edges(stim.tck):
        if len(bits) == serial.DATA_BITS:
            frames.append(int("".join(map(str, bits)), 2))
            bits = []
        else:
            bits.append(serial.value_at(stim.tdi, t))
    assert bits == [], "a frame was left without its 9th edge"
    return frames


def test_frame_bits_msb_first():
    assert serial.frame_bits(serial.KEY) == [1, 0, 1, 1, 0, 0, 1, 0]
    assert serial.frame_bits(0x01) == [0] * 7 + [1]
    with pytest.raises(ValueError):
        serial.frame_bits(0x100)


def test_codes_and_override():
    assert serial.KEY == 0xB2
    assert [serial.CMD_ROUTE_NONE, serial.CMD_ROUTE_VREF, serial.CMD_ROUTE_VBE1,
            serial.CMD_ROUTE_VBE2, serial.CMD_ROUTE_VBUF] == [0x10, 0x11, 0x12, 0x13, 0x14]
    # VREF_BUF's route is none of the other commands' codes
    others = {serial.KEY, serial.CMD_ROUTE_NONE, serial.CMD_ROUTE_VREF, serial.CMD_ROUTE_VBE1,
              serial.CMD_ROUTE_VBE2, serial.CMD_DROP_OVERRIDE, serial.CMD_EXIT}
    others |= {serial.override(c) for c in range(16)}
    assert serial.CMD_ROUTE_VBUF not in others
    assert serial.override(5) == 0x25
    assert serial.override(-8) == 0x28
    assert serial.override(-1) == 0x2F
    with pytest.raises(ValueError):
        serial.override(16)


def test_codes_match_rtl():
    text = (ROOT / "rtl" / "kalvo_tmctl.sv").read_text()
    params = {m[0]: int(m[1], 16) for m in
              re.findall(r"localparam logic \[\d:0\] (\w+)\s*=\s*\d+'h([0-9A-Fa-f]+);", text)}
    assert params["KEY"] == serial.KEY
    assert params["CMD_ROUTE_NONE"] == serial.CMD_ROUTE_NONE
    assert params["CMD_ROUTE_BUF"] == serial.CMD_ROUTE_VBUF
    assert params["CMD_OVERRIDE"] << 4 == serial.CMD_OVERRIDE
    assert params["CMD_DROP"] == serial.CMD_DROP_OVERRIDE
    assert params["CMD_EXIT"] == serial.CMD_EXIT


def test_nine_edges_per_frame_at_their_times():
    frames = [serial.KEY, serial.CMD_ROUTE_VREF, 0x00, 0xFF]
    stim = serial.build(frames, T, START, EDGE)
    edges = serial.rising_edges(stim.tck)
    assert len(edges) == serial.EDGES_PER_FRAME * len(frames)
    expected = [START + (k + 0.5) * T for k in range(len(edges))]
    assert edges == pytest.approx(expected, abs=1e-15)
    # each frame's 9th edge is the time returned for it
    assert stim.marks == pytest.approx(edges[8::9], abs=1e-15)
    assert stim.stop == pytest.approx(START + 9 * len(frames) * T)


def test_msb_first_on_the_wire():
    frames = [serial.KEY, 0x3A, 0x25, 0x80, 0x01]
    stim = serial.build(frames, T, START, EDGE)
    assert sample(stim) == frames


def test_route_vbuf_on_the_wire():
    # route VREF_BUF, exit from it (leaves), key again, route VREF_BUF
    frames = [serial.KEY, serial.CMD_ROUTE_VBUF, serial.CMD_EXIT, serial.KEY,
              serial.CMD_ROUTE_VBUF]
    stim = serial.build(frames, T, START, EDGE)
    assert sample(stim) == frames
    assert serial.frame_bits(serial.CMD_ROUTE_VBUF) == [0, 0, 0, 1, 0, 1, 0, 0]
    assert serial.parse_frames("b2,14,3a") == [serial.KEY, serial.CMD_ROUTE_VBUF, serial.CMD_EXIT]


def test_tdi_stable_around_each_edge_and_low_on_the_ninth():
    stim = serial.build([0xFF, 0xFF], T, START, EDGE)
    edges = serial.rising_edges(stim.tck)
    tdi_changes = [t for (t, a), (_, b) in zip(stim.tdi, stim.tdi[1:]) if a != b]
    for t in edges:
        assert min(abs(t - c) for c in tdi_changes) >= T / 2 - EDGE
    ninth = edges[8::9]
    assert [serial.value_at(stim.tdi, t) for t in ninth] == [0, 0]


def test_reset_slot_and_power_up_reset():
    frames = [serial.KEY, serial.RESET, serial.KEY]
    stim = serial.build(frames, T, START, EDGE)
    assert sample(stim) == [serial.KEY, serial.KEY]
    edges = serial.rising_edges(stim.tck)
    assert len(edges) == 18
    slot1 = (START + 9 * T, START + 18 * T)
    assert not [t for t in edges if slot1[0] <= t < slot1[1]]
    # RST_N: low from 0, released before the first edge; low inside the reset slot
    assert serial.value_at(stim.rst_n, 0.0) == 0
    assert serial.value_at(stim.rst_n, START - T / 4) == 1
    assert serial.rising_edges(stim.rst_n)[0] < edges[0]
    assert serial.value_at(stim.rst_n, slot1[0] + 4 * T) == 0
    assert stim.marks[1] == pytest.approx(slot1[0] + 8 * T)
    assert serial.value_at(stim.rst_n, stim.marks[1] + 2 * EDGE) == 1
    assert all(serial.value_at(stim.rst_n, t) == 1 for t in edges)


def test_pwl_times_strictly_increase():
    stim = serial.build([0xAA, serial.RESET, 0x55, 0x00], T, START, EDGE)
    for points in (stim.tck, stim.tdi, stim.rst_n):
        times = [t for t, _ in points]
        assert all(b > a for a, b in zip(times, times[1:]))


def test_bad_arguments():
    with pytest.raises(ValueError):
        serial.build([0x11], T, START, edge=T / 2)
    with pytest.raises(ValueError):
        serial.build([0x11], T, start=T / 2)
    with pytest.raises(ValueError):
        serial.build([serial.RESET], T, START, rst_n=False)


def parse_pwl(text, name):
    """(node+, node-, [(t, value word)]) of a PWL source in an include."""
    m = re.search(rf"^{name} (\S+) (\S+) PWL\((.*?)\)", text, re.M | re.S)
    words = m.group(3).replace("+", " ").split()
    return m.group(1), m.group(2), list(zip(map(float, words[0::2]), words[1::2]))


def test_include(tmp_path):
    frames = [serial.KEY, serial.RESET, serial.CMD_ROUTE_VREF]
    stim = serial.build(frames, T, START, EDGE)
    path = tmp_path / "stim.inc"
    serial.write_include(path, stim, "vccd", ("VTCK", "TCK", "0"), ("VTDI", "TDI", "0"),
                         ("VRST_N", "RST_N", "0"), marks="tf")
    text = path.read_text()
    assert text.splitlines()[0].startswith("* Generated by kalvo.serial")
    for name, points in (("VTCK", stim.tck), ("VTDI", stim.tdi), ("VRST_N", stim.rst_n)):
        node_p, node_n, pwl = parse_pwl(text, name)
        assert node_n == "0" and node_p == name[1:]
        assert [t for t, _ in pwl] == pytest.approx([t for t, _ in points], abs=1e-15)
        assert [w for _, w in pwl] == ["{vccd}" if v else "0" for _, v in points]
    for k, t in enumerate(stim.marks):
        assert re.search(rf"^\.param tf{k} = (\S+)$", text, re.M)
        assert float(re.search(rf"^\.csparam tf{k} = (\S+)$", text, re.M).group(1)) == \
            pytest.approx(t)
    assert float(re.search(r"^\.param tf_stop = (\S+)$", text, re.M).group(1)) == \
        pytest.approx(stim.stop)


def test_include_numeric_level_two_sources():
    stim = serial.build([0x11], T, START, EDGE, rst_n=False)
    text = serial.include_text(stim, 1.8, ("VA", "a", "vss"), ("VB", "b", "vss"))
    assert "RST" not in text and ".param" not in text
    _, _, pwl = parse_pwl(text, "VA")
    assert {w for _, w in pwl} == {"0", "1.8"}


def test_cli(tmp_path):
    out = tmp_path / "cli.inc"
    rc = serial.main(["--frames", "b2,reset,11", "--period", "1e-6", "--start", "2e-6",
                      "--level", "vccd", "--tck", "VTCK:TCK:0", "--tdi", "VTDI:TDI:0",
                      "--rst-n", "VRST_N:RST_N:0", "--marks", "tf", "-o", str(out)])
    assert rc == 0
    text = out.read_text()
    first = text.splitlines()[0]
    assert first.startswith("* Generated by kalvo.serial (python3 -m kalvo.serial --frames b2")
    stim = serial.build([0xB2, serial.RESET, 0x11], 1e-6, 2e-6)
    expected = serial.include_text(stim, "vccd", ("VTCK", "TCK", "0"), ("VTDI", "TDI", "0"),
                                   ("VRST_N", "RST_N", "0"), "tf")
    assert text.splitlines()[1:] == expected.splitlines()[1:]


def test_wait_slot_holds_tck_low_and_shifts_later_frames():
    from kalvo import serial
    period = 1e-6
    plain = serial.build([serial.KEY, serial.CMD_ROUTE_VREF], period, 2e-6)
    waited = serial.build([serial.KEY, serial.Wait(50e-6), serial.CMD_ROUTE_VREF], period, 2e-6)
    assert len(serial.rising_edges(waited.tck)) == 18
    assert waited.marks[1] == plain.marks[0] + 0.5 * period + 50e-6
    assert abs(waited.marks[2] - (plain.marks[1] + 50e-6)) < 1e-15
    edges = serial.rising_edges(waited.tck)
    assert not any(plain.marks[0] < t < plain.marks[0] + 50e-6 for t in edges)
