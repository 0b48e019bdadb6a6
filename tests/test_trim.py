"""Tests of the product trim arithmetic (kalvo.trim) on the cases in tests/cases/trim/.

The dies are built from the core's circuit equations, solved here independently of kalvo.trim,
with the live resistor counts of kalvo/core.toml; the readings cases carry their own counts.
"""

from __future__ import annotations

import math
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from kalvo import trim

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "trim"
CORE_TOML = ROOT / "kalvo" / "core.toml"


def load(name: str) -> dict:
    with open(CASES / name, "rb") as handle:
        return tomllib.load(handle)


def params(cases: list[dict], key: str = "name") -> list:
    """pytest params named after the case; a case with `xfail` is a listed expected miss."""
    marks = lambda case: [pytest.mark.xfail(reason=case["xfail"])] if "xfail" in case else []
    return [pytest.param(case, id=case[key], marks=marks(case)) for case in cases]


READINGS = load("readings.toml")
FROZEN_CORE = trim.Core.from_mapping(READINGS["core"])
LIVE_CORE = trim.Core.load(CORE_TOML)
LIVE_COUNTS = tomllib.loads(CORE_TOML.read_text())["core"]


# --- A die from the circuit equations ------------------------------------------------------------

def die_resistors(die: dict, t: int) -> tuple[float, float, float]:
    """(R1, Rabove(t), Rbelow(t)) in ohms: live counts x ru_ohm x the die's scale factors."""
    c, ru = LIVE_COUNTS, die.get("ru_ohm", 4190.0)
    strings = c.get("seg_shunt_strings", [c.get("seg_shunt_units")])
    shunt = 1 / sum(1 / n for n in strings)                 # strings of n Ru in parallel
    seg = shunt * c["ladder_units"] / (shunt + c["ladder_units"])
    above = c["r2a_units"] * die.get("r2a_scale", 1.0) + seg * t / c["ladder_units"]
    below = seg * (1 - t / c["ladder_units"]) + c["r2b_units"] + c["r3_units"] * die.get("r3_scale", 1.0)
    return c["r1_units"] * die.get("r1_scale", 1.0) * ru, above * ru, below * ru


def solve_die(die: dict, t: int) -> dict:
    """VREF, VBE1, VBE2 of the die with its op-amp sensing tap t (bisection on I2)."""
    c = LIVE_COUNTS
    nvt = c["nf"] * trim.K_OVER_Q * (die.get("temp_c", 27.0) + 273.15)
    i_s, vos = die.get("i_s", 7e-19), die.get("vos", 0.0)
    i_s2 = c["area_ratio"] * i_s * die.get("q2_is_scale", 1.0)
    r1, ra, rb = die_resistors(die, t)
    i1_of = lambda i2: (vos + i2 * ra) / r1            # I1 = (VREF - VBE1)/R1
    # I2 Rbelow = VBE1 + vos - VBE2, increasing in I2 faster than its right side
    residual = lambda i2: i2 * rb - vos - nvt * math.log(i1_of(i2) / i_s) + nvt * math.log(i2 / i_s2)
    # with vos < 0 a second, degenerate root sits where I1 -> 0; bracket only the working one
    low, high = max(1e-9, -4 * vos / ra), 1e-3
    for _ in range(200):
        mid = math.sqrt(low * high)
        low, high = (mid, high) if residual(mid) < 0 else (low, mid)
    i2 = math.sqrt(low * high)
    vbe1 = nvt * math.log(i1_of(i2) / i_s)
    return {"vref": vbe1 + vos + i2 * ra, "vbe1": vbe1, "vbe2": nvt * math.log(i2 / i_s2)}


def die_vref(die: dict, code: int) -> float:
    return solve_die(die, code + LIVE_COUNTS["centre_tap"])["vref"]


def build_die(case: dict) -> dict:
    """The case's die, with `solve` set so that VREF(code) equals the target exactly."""
    die = dict(case)
    target = case.get("target", trim.DEFAULT_TARGET)
    if "solve" in case:
        key = case["solve"]
        low, high = {"vos": (-0.02, 0.02), "i_s": (1e-21, 1e-16)}[key]
        for _ in range(200):
            mid = (low + high) / 2 if key == "vos" else math.sqrt(low * high)
            die[key] = mid
            rises = key == "vos"                       # VREF rises with vos, falls with IS
            too_high = die_vref(die, case["code"]) > target
            low, high = (low, mid) if too_high == rises else (mid, high)
        die[key] = (low + high) / 2 if key == "vos" else math.sqrt(low * high)
    return die


DIES = load("dies.toml")["die"]


@pytest.mark.parametrize("case", params(DIES))
def test_die_code_recovered(case):
    """From the die's readings at code 0 the arithmetic chooses the die's known code."""
    die = build_die(case)
    target = case.get("target", trim.DEFAULT_TARGET)
    readings = trim.Readings(**solve_die(die, LIVE_COUNTS["centre_tap"]))
    result = trim.choose_code(LIVE_CORE, readings, target)
    assert result.code == case["code"]
    assert result.bits == trim.to_bits(case["code"])
    assert result.beyond_reach == case.get("beyond_reach", False)
    if result.beyond_reach:
        assert "beyond the reach" in result.note


@pytest.mark.parametrize("case", params(DIES))
def test_die_prediction_error(case):
    """The predicted VREF(code) follows the die's VREF(code) at every code within max_err_mv."""
    die = build_die(case)
    readings = trim.Readings(**solve_die(die, LIVE_COUNTS["centre_tap"]))
    table = trim.predict_table(LIVE_CORE, readings)
    worst = max(abs(table[code] - die_vref(die, code)) for code in trim.CODES)
    assert 1e3 * worst <= case["max_err_mv"]


@pytest.mark.parametrize("case", params(DIES))
def test_die_neighbours_read(case):
    """Predicted code, then its neighbours read on the die: the final code is the die's best."""
    die = build_die(case)
    target = case.get("target", trim.DEFAULT_TARGET)
    readings = trim.Readings(**solve_die(die, LIVE_COUNTS["centre_tap"]))
    predicted = trim.choose_code(LIVE_CORE, readings, target).code
    read = {code: die_vref(die, code) for code in trim.neighbour_codes(predicted)}
    best = min(trim.CODES, key=lambda code: abs(die_vref(die, code) - target))
    assert trim.choose_from_neighbours(read, target) == best


def test_steps_are_not_even():
    """G is a hyperbola in the tap: the step grows from -8 to +7 (an even split is wrong, F4)."""
    table = trim.predict_table(LIVE_CORE, trim.Readings(1.200, 0.770, 0.710))
    steps = list(trim.steps_mv(table).values())
    assert all(later > earlier for earlier, later in zip(steps, steps[1:]))
    assert steps[-1] / steps[0] > 1.1


# --- Readings cases ------------------------------------------------------------------------------

@pytest.mark.parametrize("case", params(READINGS["case"]))
def test_readings_case(case):
    """Readings at code 0 give the expected code, or the expected error naming the reading."""
    target = case.get("target", trim.DEFAULT_TARGET)
    if "error" in case:
        with pytest.raises(getattr(trim, case["error"])) as caught:
            trim.choose_code(FROZEN_CORE, trim.Readings(case["vref"], case["vbe1"], case["vbe2"]),
                             target)
        assert isinstance(caught.value, ValueError)
        for word in case["names"]:
            assert word in str(caught.value)
        return
    result = trim.choose_code(FROZEN_CORE, trim.Readings(case["vref"], case["vbe1"], case["vbe2"]),
                              target)
    assert result.code == case["code"]
    assert result.beyond_reach == case.get("beyond_reach", False)


# --- Neighbours read to choose -------------------------------------------------------------------

@pytest.mark.parametrize("case", params(load("neighbours.toml")["case"]))
def test_neighbours_case(case):
    measured = dict(zip(case["codes"], case["vref"]))
    target = case.get("target", trim.DEFAULT_TARGET)
    if "error" in case:
        with pytest.raises(getattr(trim, case["error"])) as caught:
            trim.choose_from_neighbours(measured, target)
        for word in case["names"]:
            assert word in str(caught.value)
        return
    assert trim.choose_from_neighbours(measured, target) == case["code"]


def test_neighbour_codes_stay_in_range():
    assert trim.neighbour_codes(0) == [-1, 0, 1]
    assert trim.neighbour_codes(trim.CODE_MAX) == [6, 7]
    assert trim.neighbour_codes(trim.CODE_MIN) == [-8, -7]


# --- Bits and codes ------------------------------------------------------------------------------

CODES_CASES = load("codes.toml")


@pytest.mark.parametrize("pair", CODES_CASES["bits"], ids=lambda pair: f"code{pair['code']:+d}")
def test_bits_table(pair):
    assert trim.to_bits(pair["code"]) == pair["bits"]
    assert trim.from_bits(pair["bits"]) == pair["code"]


def test_bits_round_trip():
    assert sorted(trim.to_bits(code) for code in trim.CODES) == list(range(16))
    for code in trim.CODES:
        assert trim.from_bits(trim.to_bits(code)) == code


@pytest.mark.parametrize("code", CODES_CASES["bad_codes"])
def test_code_out_of_range(code):
    readings = trim.Readings(1.200, 0.770, 0.710)
    for call in (lambda: trim.to_bits(code), lambda: trim.neighbour_codes(code),
                 lambda: trim.predict_vref(LIVE_CORE, readings, code)):
        with pytest.raises(trim.TrimCodeError, match=f"code = {code}"):
            call()


@pytest.mark.parametrize("bits", CODES_CASES["bad_bits"])
def test_bits_out_of_range(bits):
    with pytest.raises(trim.TrimCodeError, match=f"bits = {bits}"):
        trim.from_bits(bits)


# --- Design counts -------------------------------------------------------------------------------

@pytest.mark.parametrize("change", [{"centre_tap": 9}, {"centre_tap": 7}, {"ladder_units": 14},
                                    {"r3_units": 0}, {"seg_shunt_units": 0},
                                    {"seg_shunt_strings": [1, 5]}],
                         ids=lambda change: ",".join(f"{k}={v}" for k, v in change.items()))
def test_counts_that_cannot_form_the_ladder(change):
    with pytest.raises(trim.TrimDesignError, match=next(iter(change))):
        trim.Core.from_mapping({**READINGS["core"], **change})


def test_shunt_strings_in_parallel():
    """seg_shunt_strings = [1, 5] is 5/6 Ru; a list of one is the same as seg_shunt_units."""
    counts = {k: v for k, v in READINGS["core"].items() if k != "seg_shunt_units"}
    two = trim.Core.from_mapping({**counts, "seg_shunt_strings": [1, 5]})
    one = trim.Core.from_mapping({**counts, "seg_shunt_strings": [1]})
    assert trim.r_shunt(two) == pytest.approx(5 / 6)
    assert trim.r_seg(one) == pytest.approx(trim.r_seg(FROZEN_CORE))


def test_missing_count():
    counts = dict(READINGS["core"])
    del counts["r3_units"]
    with pytest.raises(trim.TrimDesignError, match="r3_units"):
        trim.Core.from_mapping(counts)


# --- Reach budget with the live counts (F4, F14) -------------------------------------------------

REACH = load("reach.toml")
BUDGET = REACH["budget"]
CHECKS = {"reach_p7_mv": ("reach_p7_min_mv", lambda value, bound: value >= bound),
          "reach_m8_mv": ("reach_m8_max_mv", lambda value, bound: value <= bound),
          "max_step_mv": ("max_step_mv", lambda value, bound: value <= bound)}


def reach_figures(case: dict) -> dict:
    """reach_p7_mv, reach_m8_mv, max_step_mv predicted for the case's readings."""
    if case["vbe2"] == "design":
        readings = trim.design_readings(LIVE_CORE, case["vref"], case["vbe1"])
    else:
        readings = trim.Readings(case["vref"], case["vbe1"], case["vbe2"])
    table = trim.predict_table(LIVE_CORE, readings)
    p7, m8 = trim.reach_mv(table)
    return {"reach_p7_mv": p7, "reach_m8_mv": m8, "max_step_mv": max(trim.steps_mv(table).values())}


def reach_params() -> list:
    out = []
    for case in REACH["reach"]:
        for figure in CHECKS:
            reason = case.get("xfail", {}).get(figure)
            marks = [pytest.mark.xfail(reason=reason)] if reason else []
            out.append(pytest.param(case, figure, id=f"{case['name']}-{figure}", marks=marks))
    return out


@pytest.mark.parametrize("case,figure", reach_params())
def test_reach_budget(case, figure):
    bound_key, ok = CHECKS[figure]
    value, bound = reach_figures(case)[figure], BUDGET[bound_key]
    assert ok(value, bound), f"{figure} = {value:.2f} mV against {bound} mV"


# --- Command line --------------------------------------------------------------------------------

def run_cli(*args: str) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "kalvo.trim", *args], cwd=ROOT,
                          capture_output=True, text=True, check=False)


def test_cli_code():
    done = run_cli("--vref", "1.2105", "--vbe1", "0.77", "--vbe2", "0.71",
                   "--core", str(CASES / "readings.toml"))
    assert done.returncode == 0, done.stderr
    assert "code = -2" in done.stdout.splitlines()
    assert "vref_predicted_mv = " in done.stdout


def test_cli_bad_reading():
    done = run_cli("--vref", "1.2", "--vbe1", "1.07", "--vbe2", "0.71")
    assert done.returncode != 0
    assert "VBE1 = 1.0700 V" in done.stderr
    assert "code =" not in done.stdout


def test_cli_reach():
    done = run_cli("--reach")
    assert done.returncode == 0, done.stderr
    lines = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert set(lines) == {"reach_p7_mv", "reach_m8_mv", "max_step_mv"}
    design = {"vref": trim.NOMINAL_VREF, "vbe1": trim.NOMINAL_VBE1, "vbe2": "design"}
    assert float(lines["reach_m8_mv"]) == pytest.approx(reach_figures(design)["reach_m8_mv"], abs=0.01)
