"""Serial stimulus for the Kalvo test-mode controller (kalvo_tmctl).

Protocol (rtl/kalvo_tmctl.sv): a frame is nine TCK rising edges; TDI is sampled on edges 1..8,
MSB first, and edge 9 completes the frame without sampling TDI. The first frame after reset must
be KEY; the commands below then act on each frame's 9th edge. The route commands (none, VREF,
VBE1, VBE2, VREF_BUF) open every switch on the frame's 8th edge and close the new route's on the
9th; exit leaves from the VREF route, the VREF_BUF route or none, and on a VBE route it routes
VREF instead.

Waveform of one frame slot (period T, starting at t0):
  TCK is low for the first half of each of the nine periods and high for the second half, so
  edge k (1..9) rises at t0 + (k - 1/2) T and the 9th edge at t0 + 8.5 T.
  TDI changes at the start of a period (t0 + (k - 1) T, half a period before edge k) and holds
  for the whole period; it is driven low during the 9th period.
A RESET slot is nine periods with TCK low, RST_N low from t0 + T to t0 + 8 T.
With an RST_N source, RST_N is also low from 0 until half a period before the first slot.

    python3 -m kalvo.serial --frames b2,11,reset,b2 --period 1e-6 --start 2e-6 --level vccd \
        --tck VTCK:TCK:0 --tdi VTDI:TDI:0 --rst-n VRST_N:RST_N:0 --marks tf -o stim.inc
"""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

# Codes of the protocol: the one place for them on the Python side.
KEY = 0xB2
CMD_ROUTE_NONE = 0x10
CMD_ROUTE_VREF = 0x11
CMD_ROUTE_VBE1 = 0x12
CMD_ROUTE_VBE2 = 0x13
CMD_ROUTE_VBUF = 0x14  # VREF_BUF, the buffered output (SEL[3])
CMD_OVERRIDE = 0x20  # low nibble: the trim code
CMD_DROP_OVERRIDE = 0x30
CMD_EXIT = 0x3A

EDGES_PER_FRAME = 9
DATA_BITS = 8

RESET = None  # in a frame list: a reset slot (RST_N pulsed low, no clocks)


@dataclass(frozen=True)
class Wait:
    """In a frame list: TCK held low (and TDI low) for this many seconds, e.g. while the tester
    lets a routed node settle and reads it."""

    seconds: float


def override(code: int) -> int:
    """Frame loading the trim override with a 4-bit code (two's complement -8..7 or 0..15)."""
    if not -8 <= code <= 15:
        raise ValueError(f"trim code {code} does not fit 4 bits")
    return CMD_OVERRIDE | (code & 0xF)


def frame_bits(frame: int) -> list[int]:
    """The eight TDI bits of a frame in the order they are sent (MSB first)."""
    if not 0 <= frame <= 0xFF:
        raise ValueError(f"frame {frame!r} is not a byte")
    return [(frame >> (DATA_BITS - 1 - i)) & 1 for i in range(DATA_BITS)]


@dataclass
class Stimulus:
    """PWL points (time s, logic value 0/1) for each line, and the slots' times."""

    tck: list[tuple[float, int]]
    tdi: list[tuple[float, int]]
    rst_n: list[tuple[float, int]]
    marks: list[float]  # per slot: the 9th TCK edge, or for a RESET slot RST_N's release
    stop: float  # end of the last slot


def _step(points: list[tuple[float, int]], t: float, value: int, edge: float) -> None:
    """Append a transition to value starting at t (no point if the level does not change)."""
    if points[-1][1] != value:
        points.append((t, points[-1][1]))
        points.append((t + edge, value))


def build(frames: Sequence[int | None], period: float, start: float,
          edge: float = 1e-9, rst_n: bool = True) -> Stimulus:
    """Logic waveforms for frames (bytes, RESET or Wait) sent from time start at a TCK period.

    edge is every rise and fall time; start is at least one period. With rst_n, RST_N starts
    low and is released half a period before start."""
    if period <= 0 or not 0 < edge <= period / 10:
        raise ValueError("need period > 0 and 0 < edge <= period / 10")
    if start < period:
        raise ValueError("start must leave at least one quiet period (and the reset)")
    if not rst_n and any(f is RESET for f in frames):
        raise ValueError("a RESET slot needs the RST_N source")
    tck = [(0.0, 0)]
    tdi = [(0.0, 0)]
    rst = [(0.0, 0 if rst_n else 1)]
    if rst_n:
        _step(rst, start - period / 2, 1, edge)
    marks = []
    t0 = start
    for frame in frames:
        if isinstance(frame, Wait):
            if frame.seconds <= 0:
                raise ValueError("a wait must be longer than 0 s")
            t0 += frame.seconds
            marks.append(t0)
            continue
        slot_end = t0 + EDGES_PER_FRAME * period
        if frame is RESET:
            _step(rst, t0 + period, 0, edge)
            _step(rst, t0 + 8 * period, 1, edge)
            marks.append(t0 + 8 * period)
            t0 = slot_end
            continue
        bits = frame_bits(frame) + [0]  # the 9th period: TDI low, not sampled
        for k, bit in enumerate(bits):
            tp = t0 + k * period
            _step(tdi, tp, bit, edge)
            _step(tck, tp + period / 2, 1, edge)
            _step(tck, tp + period, 0, edge)
        marks.append(t0 + (EDGES_PER_FRAME - 0.5) * period)
        t0 = slot_end
    stop = t0
    return Stimulus(tck, tdi, rst if rst_n else [], marks, stop)


def rising_edges(points: list[tuple[float, int]]) -> list[float]:
    """Times at which a PWL logic line crosses from 0 to 1 (start of each rise)."""
    return [t0 for (t0, v0), (_, v1) in zip(points, points[1:]) if v0 == 0 and v1 == 1]


def value_at(points: list[tuple[float, int]], t: float) -> int:
    """Logic value of a PWL line at time t (the value of the last point at or before t)."""
    value = points[0][1]
    for tp, v in points:
        if tp > t:
            break
        value = v
    return value


def _number(x: float) -> str:
    return f"{x:.12g}"


def pwl_source(name: str, node_p: str, node_n: str, points: list[tuple[float, int]],
               level: float | str) -> str:
    """An ngspice PWL voltage source; level is the logic-1 voltage or a parameter's name."""
    high = _number(level) if isinstance(level, (int, float)) else "{" + level + "}"
    words = [f"{_number(t)} {high if v else '0'}" for t, v in points]
    lines = [f"{name} {node_p} {node_n} PWL("]
    for i in range(0, len(words), 6):
        lines.append("+ " + " ".join(words[i:i + 6]))
    lines.append("+ )")
    return "\n".join(lines)


def include_text(stim: Stimulus, level: float | str, tck: tuple[str, str, str],
                 tdi: tuple[str, str, str], rst_n: tuple[str, str, str] | None = None,
                 marks: str | None = None, origin: str = "kalvo.serial") -> str:
    """Text of an ngspice include: the PWL sources, each given as (name, node+, node-).

    With marks = PREFIX, the slots' times are also written as .param and .csparam PREFIXk
    (k from 0), with PREFIX_stop the end of the last slot."""
    out = [f"* Generated by kalvo.serial ({origin}); do not edit.",
           f"* {len(stim.marks)} slots, 9 TCK edges a frame; logic 1 = {level}."]
    out.append(pwl_source(*tck, stim.tck, level))
    out.append(pwl_source(*tdi, stim.tdi, level))
    if rst_n is not None:
        if not stim.rst_n:
            raise ValueError("the stimulus was built without RST_N")
        out.append(pwl_source(*rst_n, stim.rst_n, level))
    if marks:
        values = [(f"{marks}{k}", t) for k, t in enumerate(stim.marks)]
        values.append((f"{marks}_stop", stim.stop))
        for name, t in values:
            out.append(f".param {name} = {_number(t)}")
            out.append(f".csparam {name} = {_number(t)}")
    return "\n".join(out) + "\n"


def write_include(path: str | Path, stim: Stimulus, level: float | str,
                  tck: tuple[str, str, str], tdi: tuple[str, str, str],
                  rst_n: tuple[str, str, str] | None = None, marks: str | None = None,
                  origin: str = "kalvo.serial") -> None:
    """Write include_text(...) to path."""
    Path(path).write_text(include_text(stim, level, tck, tdi, rst_n, marks, origin))


def parse_frames(text: str) -> list[int | None]:
    """Comma-separated hex bytes, the word reset, or wait:SECONDS: 'b2,11,wait:1e-4,reset,b2'."""
    frames: list[int | None | Wait] = []
    for word in text.split(","):
        word = word.strip().lower()
        if word.startswith("wait:"):
            frames.append(Wait(float(word[5:])))
        else:
            frames.append(RESET if word == "reset" else int(word, 16))
    return frames


def _source(text: str) -> tuple[str, str, str]:
    parts = text.split(":")
    if len(parts) != 3 or not all(parts):
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME:NODE+:NODE-")
    return parts[0], parts[1], parts[2]


def _level(text: str) -> float | str:
    try:
        return float(text)
    except ValueError:
        return text


def main(argv: Sequence[str] | None = None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    ap = argparse.ArgumentParser(prog="python3 -m kalvo.serial",
                                 description="Write a PWL include for kalvo_tmctl frames.")
    ap.add_argument("--frames", required=True, type=parse_frames,
                    help="comma-separated hex bytes or 'reset'")
    ap.add_argument("--period", required=True, type=float, help="TCK period, s")
    ap.add_argument("--start", required=True, type=float, help="start of the first slot, s")
    ap.add_argument("--level", required=True, type=_level,
                    help="logic-1 voltage, or the name of a .param (e.g. vccd)")
    ap.add_argument("--edge", type=float, default=1e-9, help="rise and fall time, s")
    ap.add_argument("--tck", required=True, type=_source, help="NAME:NODE+:NODE-")
    ap.add_argument("--tdi", required=True, type=_source, help="NAME:NODE+:NODE-")
    ap.add_argument("--rst-n", type=_source, help="NAME:NODE+:NODE- (adds reset)")
    ap.add_argument("--marks", help="prefix of .param/.csparam slot times")
    ap.add_argument("-o", "--output", required=True, help="include file to write")
    args = ap.parse_args(argv)
    stim = build(args.frames, args.period, args.start, args.edge, rst_n=args.rst_n is not None)
    origin = "python3 -m kalvo.serial " + " ".join(argv)
    write_include(args.output, stim, args.level, args.tck, args.tdi, args.rst_n, args.marks,
                  origin)
    return 0


if __name__ == "__main__":
    sys.exit(main())
