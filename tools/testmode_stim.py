#!/usr/bin/env python3
"""Writes benches/testmode_stim.inc, the tester's serial sequence of the testmode bench, and
benches/vbe1_first_stim.inc, the recorded case of a tester that routes VBE1 first [F10].

The file is generated: run `python3 tools/testmode_stim.py` (tests/test_testmode_stim.py checks
that the committed copies are current). TCK runs at 333 kHz: the break-before-make gap is one
TCK, longer than the VREF switch's slowed opening. Every frame is nine TCK edges.

Pass 1: key, route VREF, VBE1, each held until settled and read on the pin; then an exit sent on
        the VBE1 route, which the controller answers by routing VREF (the die stays in test mode
        and VREF recovers from the pin's load; design review, L6); VBE2, held and read; route
        VREF again and exit (exit leaves from the VREF route or none).
Pass 2: key, route VREF, exit straight from the VREF route [F11].
Pass 3: key, load the trim override +1 and hold with no route (VREF at the override's code
        without the pin's load), route VREF, then exit: VREF must keep the override's step across
        the exit [F12].
Pass 4: key, route VREF_BUF, held and read on the pin, then exit straight from that route
        (allowed, as from VREF); the override of pass 3 still holds.
Pass 5: EN_BUF falls (the bench's source, at t_en_off) and VREF settles; key, route VREF_BUF with
        the buffer off (the pin must stay undriven: route 4 closes only while EN is high), held;
        then VBE1, held and read; then an exit sent on the VBE1 route (design review, Y6).
Named times (.csparam, seconds): t_entry (before the first key), t_read_vref, t_read_vbe1,
t_read_vbe2 (end of each settled route), t_vbe_exit (the 9th edge of the exit sent on VBE1),
t_exit1, t_exit2, t_exit3, t_exit4 (the exit frames' 9th edge), t_before3 (pass 3, the override
loaded, no route yet), t_read_vbuf (end of the settled VREF_BUF route), t_en_off (EN_BUF falls),
t_entry5 (before pass 5's key), t_route4_off (pass 5's route 4 frame, 9th edge), t_read_vbe15,
t_vbe_exit5, t_stop (the end).
"""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kalvo import serial  # noqa: E402
from kalvo.serial import CMD_EXIT, CMD_ROUTE_VBE1, CMD_ROUTE_VBE2, CMD_ROUTE_VBUF, CMD_ROUTE_VREF, KEY, Wait  # noqa: E402

PERIOD = 3e-6   # one TCK of break-before-make must outlast the VREF switch's slowed opening, longest at ss_hot_2v7
START = 40e-6
SETTLE_VREF, SETTLE_VBE = 100e-6, 150e-6
AFTER_EXIT = 60e-6
ROUTE4_OFF_HOLD = 40e-6   # route 4 with the buffer off: long enough to see a driven pin, short beside the pin's 100 us

SEQUENCE = [
    ("key1", KEY), ("vref1", CMD_ROUTE_VREF), ("hold_vref", Wait(SETTLE_VREF)),
    ("vbe1", CMD_ROUTE_VBE1), ("hold_vbe1", Wait(SETTLE_VBE)),
    ("exit_on_vbe1", CMD_EXIT), ("after_exit_on_vbe1", Wait(AFTER_EXIT)),
    ("vbe2", CMD_ROUTE_VBE2), ("hold_vbe2", Wait(SETTLE_VBE)),
    ("vref1b", CMD_ROUTE_VREF), ("hold_vref1b", Wait(SETTLE_VREF)),
    ("exit1", CMD_EXIT), ("after1", Wait(AFTER_EXIT)),
    ("key2", KEY), ("vref2", CMD_ROUTE_VREF), ("hold_vref2", Wait(SETTLE_VREF)),
    ("exit2", CMD_EXIT), ("after2", Wait(AFTER_EXIT)),
    ("key3", KEY), ("override3", serial.override(1)), ("hold_override3", Wait(AFTER_EXIT)),
    ("vref3", CMD_ROUTE_VREF), ("hold_vref3", Wait(SETTLE_VREF)),
    ("exit3", CMD_EXIT), ("after3", Wait(AFTER_EXIT)),
    ("key4", KEY), ("vbuf4", CMD_ROUTE_VBUF), ("hold_vbuf4", Wait(SETTLE_VREF)),
    ("exit4", CMD_EXIT), ("after4", Wait(AFTER_EXIT)),
    ("en_off5", Wait(AFTER_EXIT)), ("key5", KEY), ("vbuf5", CMD_ROUTE_VBUF), ("hold_vbuf5", Wait(ROUTE4_OFF_HOLD)),
    ("vbe15", CMD_ROUTE_VBE1), ("hold_vbe15", Wait(SETTLE_VBE)),
    ("exit_on_vbe15", CMD_EXIT), ("after5", Wait(AFTER_EXIT)),
]
NAMED = {"t_read_vref": "hold_vref", "t_read_vbe1": "hold_vbe1", "t_read_vbe2": "hold_vbe2", "t_vbe_exit": "exit_on_vbe1",
         "t_exit1": "exit1", "t_exit2": "exit2", "t_exit3": "exit3", "t_before3": "hold_override3",
         "t_read_vbuf": "hold_vbuf4", "t_exit4": "exit4", "t_en_off": "after4", "t_entry5": "en_off5",
         "t_route4_off": "vbuf5", "t_read_vbe15": "hold_vbe15", "t_vbe_exit5": "exit_on_vbe15"}


# The recorded case [F10]: VBE1 routed first, with the pin's 10 pF at 0 V; then VREF, and exit.
VBE1_FIRST = [
    ("key1", KEY), ("vbe1", CMD_ROUTE_VBE1), ("hold_vbe1", Wait(200e-6)),
    ("vref1", CMD_ROUTE_VREF), ("hold_vref", Wait(SETTLE_VREF)), ("exit1", CMD_EXIT), ("after1", Wait(AFTER_EXIT)),
]
VBE1_FIRST_NAMED = {"t_vbe1": "vbe1", "t_read_vbe1": "hold_vbe1", "t_exit1": "exit1"}


def text(sequence=SEQUENCE, named_slots=NAMED):
    stim = serial.build([frame for _, frame in sequence], PERIOD, START)
    marks = dict(zip((name for name, _ in sequence), stim.marks))
    body = serial.include_text(stim, "vccd", ("Vtck", "tck", "0"), ("Vtdi", "tdi", "0"), ("Vrst", "rst_n", "0"),
                               origin="tools/testmode_stim.py")
    lines = [body.rstrip("\n"), f"* Named times of the sequence (s); generated with the sources above."]
    named = {"t_entry": START - 5e-6, **{name: marks[slot] for name, slot in named_slots.items()}, "t_stop": stim.stop}
    for name, value in named.items():
        lines += [f".param {name} = {value:.12g}", f".csparam {name} = {value:.12g}"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    (ROOT / "benches" / "testmode_stim.inc").write_text(text())
    (ROOT / "benches" / "vbe1_first_stim.inc").write_text(text(VBE1_FIRST, VBE1_FIRST_NAMED))
    print("wrote benches/testmode_stim.inc and benches/vbe1_first_stim.inc")
