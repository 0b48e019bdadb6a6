"""Kalvo product trim arithmetic: the 4-bit fuse code from three readings at code 0.

The core (architecture, kalvo_core, Trim paragraph):

    branch 1: VREF -R1- A - Q1                   (one pnp)
    branch 2: VREF - R2a - segment - R2b - R3 - E2 - Q2   (area_ratio pnps)

The trim segment is a shunt Rsh (seg_shunt_strings: strings of n Ru in parallel, or one string
of seg_shunt_units Ru) shunted by a ladder of ladder_units Ru with taps 0..ladder_units at its
nodes (tap 0 at the top, next to R2a). The op-amp holds the selected tap at A and draws no
current, so only the sensing point moves. Seen from tap t:

    Rsh       = 1 / sum(1 / n_i)                                  [Ru]
    Rseg      = Rsh * ladder / (Rsh + ladder)
    Rabove(t) = R2a + t Rseg / ladder
    Rbelow(t) = Rseg (1 - t / ladder) + R2b + R3
    G(t)      = Rabove(t) / Rbelow(t)

    I2 = dVBE / Rbelow,   P = VREF - VBE1 = I2 Rabove = G dVBE,   I1 = P / R1
    dVBE = nf VT ln(area_ratio I1 / I2) = nf VT ln(area_ratio Rabove / R1)
    VREF = VBE1 + G dVBE

The die is measured once at code 0 (VREF, VBE1, VBE2 on the test pin). Its own P0 and dVBE0
anchor the prediction; the design ratios (kalvo/core.toml) give how each moves with the tap.
What the die's P0 departs from G(c) dVBE0 is taken as an offset Vx of the sensing tap above A
(the op-amp offset, the largest part of the untrimmed spread):

    Vx      = (P0 - G(c) dVBE0) / (1 + G(c))
    P(t)    = G(t) (dVBE(t) + Vx) + Vx                     (P0 at the centre tap c)
    I1/I2   = (P / R1) / ((dVBE + Vx) / Rbelow)            (Rabove / R1 when Vx = 0)
    dVBE(t) = dVBE0 + nf VT ln[(I1/I2)(t) / (I1/I2)(c)]
    VBE1(t) = VBE1_0 + nf VT ln(P(t) / P0)                 (I1 = P / R1: currents scale with P)
    VREF(t) = VBE1(t) + P(t)

With Vx = 0 these are the equations above, dVBE(t) = dVBE0 + nf VT ln(Rabove(t)/Rabove(c)). The code is 4-bit two's complement, tap = code + centre_tap: code 0 (an
unblown fuse) is the centre tap, +7 the highest VREF, -8 (bits 1000) the lowest. The predicted
code is then confirmed on the bench by reading its neighbours (choose_from_neighbours).
"""

from __future__ import annotations

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path
from typing import Mapping

CODE_MIN = -8                    # 4-bit two's complement: bits 1000
CODE_MAX = 7                     # bits 0111
CODES = tuple(range(CODE_MIN, CODE_MAX + 1))
BITS = 4

K_OVER_Q = 8.617333262e-5        # Boltzmann constant over electron charge, V/K
KELVIN_AT_0C = 273.15
TRIM_TEMP_C = 27.0               # trim temperature (architecture: trim at 27 C)
DEFAULT_TARGET = 1.200           # V
DEFAULT_CORE = Path(__file__).with_name("core.toml")

VBE1_LIMITS = (0.4, 1.0)         # V, plausible Q1 VBE on the test pin
VREF_LIMITS = (1.0, 1.4)         # V, plausible VREF on the test pin (also bounds the target)

# Nominal readings for --reach when none are given: VREF and VBE1 here, VBE2 from the design.
NOMINAL_VREF, NOMINAL_VBE1 = 1.200, 0.770


class TrimError(ValueError):
    """Any trim input the arithmetic refuses."""


class TrimReadingError(TrimError):
    """A reading (VREF, VBE1, VBE2) out of its plausible range; the message names it."""


class TrimCodeError(TrimError):
    """A code or bit pattern outside the 4-bit two's-complement range -8..+7."""


class TrimDesignError(TrimError):
    """Resistor counts that cannot form the ladder (missing key, bad count, taps off the ladder)."""


# --- Design ratios -------------------------------------------------------------------------------

@dataclass(frozen=True)
class Core:
    """Resistor counts (in Ru) and pnp data of kalvo_core, as in the [core] table of core.toml."""

    r1: float
    r2a: float
    seg_strings: tuple[float, ...]
    ladder: int
    r2b: float
    r3: float
    area_ratio: float
    nf: float
    centre_tap: int

    _KEYS = {"r1": "r1_units", "r2a": "r2a_units", "ladder": "ladder_units",
             "r2b": "r2b_units", "r3": "r3_units", "area_ratio": "area_ratio", "nf": "nf",
             "centre_tap": "centre_tap"}
    _SHUNT_KEYS = ("seg_shunt_strings", "seg_shunt_units")

    @classmethod
    def from_mapping(cls, table: Mapping) -> "Core":
        """Core from a [core] table (keys r1_units ... centre_tap); checks it can form the ladder.

        The shunt is seg_shunt_strings (a list of string lengths in Ru, in parallel) or
        seg_shunt_units (one string), not both.
        """
        shunt = [key for key in cls._SHUNT_KEYS if key in table]
        missing = [key for key in cls._KEYS.values() if key not in table]
        if not shunt:
            missing.append(" or ".join(cls._SHUNT_KEYS))
        if missing:
            raise TrimDesignError(f"core table lacks {', '.join(missing)}")
        if len(shunt) > 1:
            raise TrimDesignError(f"core table gives both {' and '.join(shunt)}")
        strings = table[shunt[0]]
        strings = tuple(strings) if isinstance(strings, (list, tuple)) else (strings,)
        if not (strings and all(isinstance(n, (int, float)) and n > 0 for n in strings)):
            raise TrimDesignError(f"{shunt[0]} = {table[shunt[0]]} must be counts > 0")
        core = cls(seg_strings=strings, **{name: table[key] for name, key in cls._KEYS.items()})
        core.check()
        return core

    @classmethod
    def load(cls, path: str | Path = DEFAULT_CORE) -> "Core":
        """Core from the [core] table of a TOML file (default: kalvo/core.toml)."""
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        if "core" not in data:
            raise TrimDesignError(f"{path} has no [core] table")
        return cls.from_mapping(data["core"])

    def check(self) -> None:
        """Counts positive (R2b may be 0), nf > 0, area_ratio > 1, every code's tap on the ladder."""
        for name in ("r1", "r2a", "r3", "nf"):
            if not getattr(self, name) > 0:
                raise TrimDesignError(f"{self._KEYS[name]} = {getattr(self, name)} must be > 0")
        if not (self.seg_strings and all(n > 0 for n in self.seg_strings)):
            raise TrimDesignError(
                f"seg_shunt strings = {list(self.seg_strings)} must be one or more counts > 0")
        if not self.r2b >= 0:
            raise TrimDesignError(f"r2b_units = {self.r2b} must be >= 0")
        if not self.area_ratio > 1:
            raise TrimDesignError(f"area_ratio = {self.area_ratio} must be > 1")
        if not (isinstance(self.ladder, int) and self.ladder > 0):
            raise TrimDesignError(f"ladder_units = {self.ladder} must be a positive integer")
        low, high = self.centre_tap + CODE_MIN, self.centre_tap + CODE_MAX
        if not (isinstance(self.centre_tap, int) and low >= 0 and high <= self.ladder):
            raise TrimDesignError(
                f"centre_tap = {self.centre_tap} puts codes {CODE_MIN}..{CODE_MAX} on taps "
                f"{low}..{high}, outside taps 0..{self.ladder} of ladder_units = {self.ladder}")


def check_code(code: int) -> int:
    """The code itself if it is an integer in -8..+7, else TrimCodeError."""
    if isinstance(code, bool) or not isinstance(code, int) or not CODE_MIN <= code <= CODE_MAX:
        raise TrimCodeError(f"code = {code!r} is outside {CODE_MIN}..{CODE_MAX}")
    return code


def tap(core: Core, code: int) -> int:
    """tap = code + centre_tap."""
    return check_code(code) + core.centre_tap


def r_shunt(core: Core) -> float:
    """Rsh = 1 / sum(1 / n_i), the strings of n_i Ru in parallel, in Ru."""
    return 1 / sum(1 / n for n in core.seg_strings)


def r_seg(core: Core) -> float:
    """Rseg = Rsh ladder / (Rsh + ladder), the shunted segment in Ru."""
    return r_shunt(core) * core.ladder / (r_shunt(core) + core.ladder)


def r_above(core: Core, t: float) -> float:
    """Rabove(t) = R2a + t Rseg / ladder, VREF to the sensing point, in Ru."""
    return core.r2a + t * r_seg(core) / core.ladder


def r_below(core: Core, t: float) -> float:
    """Rbelow(t) = Rseg (1 - t / ladder) + R2b + R3, sensing point to E2, in Ru."""
    return r_seg(core) * (1 - t / core.ladder) + core.r2b + core.r3


def gain(core: Core, t: float) -> float:
    """G(t) = Rabove(t) / Rbelow(t), a hyperbola in t."""
    return r_above(core, t) / r_below(core, t)


def thermal_voltage(temp_c: float = TRIM_TEMP_C) -> float:
    """VT = k T / q."""
    return K_OVER_Q * (temp_c + KELVIN_AT_0C)


# --- Readings ------------------------------------------------------------------------------------

def _check_range(name: str, value: float, limits: tuple[float, float]) -> None:
    low, high = limits
    if not (math.isfinite(value) and low <= value <= high):
        raise TrimReadingError(f"{name} = {value:.4f} V is outside {low}-{high} V")


@dataclass(frozen=True)
class Readings:
    """VREF, VBE1 (node A) and VBE2 (node E2) read on the test pin at code 0, in volts."""

    vref: float
    vbe1: float
    vbe2: float

    def __post_init__(self) -> None:
        """VBE1 in 0.4-1.0 V, VBE2 below VBE1, VREF in 1.0-1.4 V and above VBE1."""
        for name in ("vref", "vbe1", "vbe2"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise TrimReadingError(f"{name.upper()} = {value!r} is not a number")
        _check_range("VBE1", self.vbe1, VBE1_LIMITS)
        if not (math.isfinite(self.vbe2) and self.vbe2 < self.vbe1):
            raise TrimReadingError(
                f"VBE2 = {self.vbe2:.4f} V is not below VBE1 = {self.vbe1:.4f} V")
        _check_range("VREF", self.vref, VREF_LIMITS)
        if not self.vref > self.vbe1:
            raise TrimReadingError(
                f"VREF = {self.vref:.4f} V is not above VBE1 = {self.vbe1:.4f} V")

    @property
    def p(self) -> float:
        """P0 = VREF - VBE1, the PTAT term at code 0."""
        return self.vref - self.vbe1

    @property
    def dvbe(self) -> float:
        """dVBE0 = VBE1 - VBE2 at code 0."""
        return self.vbe1 - self.vbe2


def design_readings(core: Core, vref: float = NOMINAL_VREF,
                    vbe1: float = NOMINAL_VBE1) -> Readings:
    """Readings of a die with no offset: VBE2 = VBE1 - P / G(c), so that P = G(c) dVBE."""
    return Readings(vref=vref, vbe1=vbe1, vbe2=vbe1 - (vref - vbe1) / gain(core, core.centre_tap))


# --- Prediction ----------------------------------------------------------------------------------

SOLVE_PASSES = 8   # fixed-point passes for dVBE(t); each shrinks the error about 30x


def input_offset(core: Core, readings: Readings) -> float:
    """Vx = (P0 - G(c) dVBE0) / (1 + G(c)): the die's departure from P = G dVBE, as an offset.

    The op-amp offset dominates the untrimmed spread (F6), and it enters as the sensing tap
    sitting Vx above A: I2 Rbelow = dVBE + Vx and P = G (dVBE + Vx) + Vx.
    """
    g_c = gain(core, core.centre_tap)
    return (readings.p - g_c * readings.dvbe) / (1 + g_c)


def ptat(core: Core, t: int, dvbe: float, vx: float) -> float:
    """P(t) = G(t) (dVBE + Vx) + Vx  (= G dVBE for Vx = 0)."""
    return gain(core, t) * (dvbe + vx) + vx


def current_ratio(core: Core, t: int, p: float, dvbe: float, vx: float) -> float:
    """I1/I2 = (P / R1) / ((dVBE + Vx) / Rbelow(t))  (= Rabove / R1 for Vx = 0)."""
    return (p / core.r1) / ((dvbe + vx) / r_below(core, t))


def dvbe_at(core: Core, readings: Readings, code: int, temp_c: float = TRIM_TEMP_C) -> float:
    """dVBE(t) = dVBE0 + nf VT ln[(I1/I2)(t) / (I1/I2)(c)], solved by fixed-point passes."""
    nvt = core.nf * thermal_voltage(temp_c)
    vx, t, c = input_offset(core, readings), tap(core, code), core.centre_tap
    ratio_c = current_ratio(core, c, readings.p, readings.dvbe, vx)
    dvbe = readings.dvbe
    for _ in range(SOLVE_PASSES):
        ratio = current_ratio(core, t, ptat(core, t, dvbe, vx), dvbe, vx)
        dvbe = readings.dvbe + nvt * math.log(ratio / ratio_c)
    return dvbe


def ptat_at(core: Core, readings: Readings, code: int, temp_c: float = TRIM_TEMP_C) -> float:
    """P(t) = G(t) (dVBE(t) + Vx) + Vx, which is P0 at code 0."""
    t = tap(core, code)
    return ptat(core, t, dvbe_at(core, readings, code, temp_c), input_offset(core, readings))


def vbe1_at(core: Core, readings: Readings, code: int, temp_c: float = TRIM_TEMP_C) -> float:
    """VBE1(t) = VBE1_0 + nf VT ln(P(t) / P0), since I1 = P / R1 (the currents scale with P)."""
    ratio = ptat_at(core, readings, code, temp_c) / readings.p
    return readings.vbe1 + core.nf * thermal_voltage(temp_c) * math.log(ratio)


def predict_vref(core: Core, readings: Readings, code: int, temp_c: float = TRIM_TEMP_C) -> float:
    """VREF(code) = VBE1(t) + P(t), t = code + centre_tap."""
    return vbe1_at(core, readings, code, temp_c) + ptat_at(core, readings, code, temp_c)


def predict_table(core: Core, readings: Readings,
                  temp_c: float = TRIM_TEMP_C) -> dict[int, float]:
    """Predicted VREF (V) for every code -8..+7."""
    return {code: predict_vref(core, readings, code, temp_c) for code in CODES}


def steps_mv(table: Mapping[int, float]) -> dict[int, float]:
    """step(code) = VREF(code) - VREF(code - 1) in mV, for codes -7..+7."""
    return {code: 1e3 * (table[code] - table[code - 1]) for code in CODES[1:]}


def reach_mv(table: Mapping[int, float]) -> tuple[float, float]:
    """(VREF(+7) - VREF(0), VREF(-8) - VREF(0)) in mV; the second is negative."""
    return 1e3 * (table[CODE_MAX] - table[0]), 1e3 * (table[CODE_MIN] - table[0])


# --- Choice --------------------------------------------------------------------------------------

def _check_target(target: float) -> None:
    low, high = VREF_LIMITS
    if not (math.isfinite(target) and low <= target <= high):
        raise TrimError(f"target = {target} V is outside {low}-{high} V")


def _nearest(vref_by_code: Mapping[int, float], target: float) -> int:
    """The code whose VREF is nearest the target; a tie goes to the code nearer 0."""
    return min(vref_by_code, key=lambda code: (abs(vref_by_code[code] - target), abs(code)))


@dataclass(frozen=True)
class TrimResult:
    """The chosen code, its bits and predicted VREF; beyond_reach: clamped to an end code."""

    code: int
    bits: int
    vref_predicted: float
    target: float
    beyond_reach: bool
    predicted: dict[int, float] = field(repr=False)

    @property
    def error_mv(self) -> float:
        """Predicted VREF(code) - target, in mV."""
        return 1e3 * (self.vref_predicted - self.target)

    @property
    def note(self) -> str:
        """One line for a log: the clamp, if any."""
        if not self.beyond_reach:
            return ""
        end = "+7" if self.code == CODE_MAX else "-8"
        return (f"target {self.target:.4f} V is beyond the reach of code {end}: clamped, "
                f"predicted error {self.error_mv:+.1f} mV")


def choose_code(core: Core, readings: Readings, target: float = DEFAULT_TARGET,
                temp_c: float = TRIM_TEMP_C) -> TrimResult:
    """The code whose predicted VREF(code) is nearest the target.

    A target past VREF(+7) or VREF(-8) by more than half that end code's step clamps to the end
    code and sets beyond_reach: no code brings this die within half a step of the target.
    """
    _check_target(target)
    table = predict_table(core, readings, temp_c)
    code = _nearest(table, target)
    half_top = (table[CODE_MAX] - table[CODE_MAX - 1]) / 2
    half_bottom = (table[CODE_MIN + 1] - table[CODE_MIN]) / 2
    beyond = target > table[CODE_MAX] + half_top or target < table[CODE_MIN] - half_bottom
    return TrimResult(code=code, bits=to_bits(code), vref_predicted=table[code], target=target,
                      beyond_reach=beyond, predicted=table)


def neighbour_codes(code: int, span: int = 1) -> list[int]:
    """The codes the bench reads to choose: code - span .. code + span, kept in -8..+7."""
    check_code(code)
    return [c for c in range(code - span, code + span + 1) if CODE_MIN <= c <= CODE_MAX]


def choose_from_neighbours(measured: Mapping[int, float], target: float = DEFAULT_TARGET) -> int:
    """The read code whose measured VREF is nearest the target (codes in -8..+7, VREF 1.0-1.4 V)."""
    _check_target(target)
    if not measured:
        raise TrimError("no VREF readings to choose from")
    for code, vref in measured.items():
        check_code(code)
        _check_range(f"VREF at code {code:+d}", vref, VREF_LIMITS)
    return _nearest(measured, target)


# --- Fuse bits -----------------------------------------------------------------------------------

def to_bits(code: int) -> int:
    """4-bit two's complement: code mod 16 (0 -> 0000, +7 -> 0111, -1 -> 1111, -8 -> 1000)."""
    return check_code(code) % (1 << BITS)


def from_bits(bits: int) -> int:
    """Code from a 4-bit pattern: bits - 16 if bit 3 is set."""
    if isinstance(bits, bool) or not isinstance(bits, int) or not 0 <= bits < (1 << BITS):
        raise TrimCodeError(f"bits = {bits!r} is outside 0..{(1 << BITS) - 1}")
    return bits - (1 << BITS) if bits & (1 << (BITS - 1)) else bits


# --- Command line --------------------------------------------------------------------------------

def _parser() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(
        prog="python3 -m kalvo.trim",
        description="Kalvo fuse code from VREF, VBE1, VBE2 read at code 0.")
    parser.add_argument("--vref", type=float, help="VREF at code 0, V")
    parser.add_argument("--vbe1", type=float, help="VBE1 (node A) at code 0, V")
    parser.add_argument("--vbe2", type=float, help="VBE2 (node E2) at code 0, V")
    parser.add_argument("--target", type=float, default=DEFAULT_TARGET, help="target VREF, V")
    parser.add_argument("--temp", type=float, default=TRIM_TEMP_C, help="trim temperature, C")
    parser.add_argument("--core", default=str(DEFAULT_CORE), help="core.toml with the counts")
    parser.add_argument("--reach", action="store_true",
                        help="print the reach of +7 and -8 and the largest step; without "
                             "readings, a die with VREF 1.200 V, VBE1 0.770 V and no offset")
    return parser


def main(argv: list[str] | None = None) -> int:
    """Print `code = N` and the predicted VREF, or with --reach the reach and largest step."""
    args = _parser().parse_args(argv)
    given = [args.vref, args.vbe1, args.vbe2]
    try:
        core = Core.load(args.core)
        if args.reach and all(value is None for value in given):
            readings = design_readings(core)
        elif any(value is None for value in given):
            raise TrimReadingError("--vref, --vbe1 and --vbe2 are all needed")
        else:
            readings = Readings(vref=given[0], vbe1=given[1], vbe2=given[2])
        if args.reach:
            table = predict_table(core, readings, args.temp)
            p7, m8 = reach_mv(table)
            print(f"reach_p7_mv = {p7:.2f}")
            print(f"reach_m8_mv = {m8:.2f}")
            print(f"max_step_mv = {max(steps_mv(table).values()):.2f}")
            return 0
        result = choose_code(core, readings, args.target, args.temp)
    except (TrimError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"kalvo.trim: error: {error}", file=sys.stderr)
        return 1
    print(f"code = {result.code}")
    print(f"bits = {result.bits:04b}")
    print(f"vref_predicted_mv = {1e3 * result.vref_predicted:.2f}")
    print(f"beyond_reach = {'yes' if result.beyond_reach else 'no'}")
    if result.note:
        print(f"kalvo.trim: {result.note}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
