"""Tests of the Kalvo model (kalvo.model): PSNA from T(s) and h(s), the fits, the tables, the
comparison that the model_match row judges, the pnp and core equations, and the noise integrals.
Fast and without ngspice: the inputs are synthetic, or tables in tests/cases/model/ (see its
README.md).
"""

from __future__ import annotations

import math
from pathlib import Path

import numpy as np
import pytest

from kalvo import model, trim

CASES = Path(__file__).resolve().parent / "cases" / "model"
F = np.logspace(0, 8, 161)                # the model bench's grid: 1 Hz to 100 MHz, 20 a decade
T_KNOWN = model.LoopGain(t0=11000.0, p1_hz=55.0, p2_hz=9.0e5)
H1_KNOWN = model.SupplyGain(h0=0.035, zeros_hz=(200.0,), poles_hz=(50.0,))
H2_KNOWN = model.SupplyGain(h0=0.035, zeros_hz=(220.0, 1.7e5), poles_hz=(51.0, 2.7e5))


def write_table(path: Path, f, *responses) -> Path:
    """A table as the model bench's ngspice wrdata writes it: (f, value) pairs, re and im."""
    columns = []
    for response in responses:
        columns += [np.real(response), np.imag(response)]
    with open(path, "w") as handle:
        for k, freq in enumerate(f):
            handle.write("".join(f" {freq:.10e} {column[k]: .10e}" for column in columns) + " \n")
    return path


# --- PSNA from known rational T and h ----------------------------------------------------------

def test_psna_of_known_rational_functions():
    """h/(1+T) at DC is h0/(1+T0); at 1 kHz and 1 MHz it is the hand-written rational value."""
    t0, p1, p2 = 1000.0, 100.0, 1e6
    h0, z, p = 0.1, 1e3, 10.0
    loop = model.LoopGain(t0, p1, p2)
    supply = model.SupplyGain(h0, (z,), (p,))
    assert model.psna(loop(1e-9), supply(1e-9)) == pytest.approx(h0 / (1 + t0), rel=1e-9)
    for f in (1e3, 1e6):
        jf = 1j * f
        t = t0 / ((1 + jf / p1) * (1 + jf / p2))
        h = h0 * (1 + jf / z) / (1 + jf / p)
        assert model.psna(loop(f), supply(f)) == pytest.approx(h / (1 + t), rel=1e-12)
    # At 1 MHz: T = 1000 / ((1 + 1e4 j)(1 + j)), h = 0.1 (1 + 1e3 j)/(1 + 1e5 j).
    t = 1000 / ((1 + 1e4j) * (1 + 1j))
    h = 0.1 * (1 + 1e3j) / (1 + 1e5j)
    assert float(model.db(model.psna(loop(1e6), supply(1e6)))) == pytest.approx(20 * math.log10(abs(h / (1 + t))))


def test_supply_gain_right_half_plane_zero():
    """A negative zero frequency is a right-half-plane zero: same magnitude, phase of opposite sign."""
    lhp = model.SupplyGain(1.0, (1e3,), ())(1e3)
    rhp = model.SupplyGain(1.0, (-1e3,), ())(1e3)
    assert abs(lhp) == pytest.approx(abs(rhp))
    assert np.angle(lhp) == pytest.approx(-np.angle(rhp))


# --- fits recover known parameters from synthetic tables ---------------------------------------

def test_fit_recovers_loop_gain(tmp_path):
    path = write_table(tmp_path / "loop.txt", F, T_KNOWN(F), H1_KNOWN(F), H1_KNOWN(F) / (1 + T_KNOWN(F)))
    f, (t, _, _) = model.read_ac_table(path, 3)
    fitted, report = model.fit_loop_gain(f, t, fmax=1e7)
    assert fitted.t0 == pytest.approx(T_KNOWN.t0, rel=1e-4)
    assert fitted.p1_hz == pytest.approx(T_KNOWN.p1_hz, rel=1e-4)
    assert fitted.p2_hz == pytest.approx(T_KNOWN.p2_hz, rel=1e-4)
    assert report.max_db < 0.01 and report.max_deg < 0.1


@pytest.mark.parametrize("known", [H1_KNOWN, H2_KNOWN], ids=["first_order", "second_order"])
def test_fit_recovers_supply_gain(tmp_path, known):
    path = write_table(tmp_path / "loop.txt", F, T_KNOWN(F), known(F), known(F) / (1 + T_KNOWN(F)))
    f, (_, h, _) = model.read_ac_table(path, 3)
    fitted, report = model.fit_supply_gain(f, h, order=known.order, fmax=1e7)
    assert fitted.h0 == pytest.approx(known.h0, rel=1e-4)
    assert sorted(fitted.zeros_hz) == pytest.approx(sorted(known.zeros_hz), rel=1e-3)
    assert sorted(fitted.poles_hz) == pytest.approx(sorted(known.poles_hz), rel=1e-3)
    assert report.max_db < 0.01


def test_fit_keeps_the_sign_of_h():
    """An inverting supply gain (h0 < 0) is fitted as such."""
    known = model.SupplyGain(-0.02, (300.0,), (30.0,))
    fitted, _ = model.fit_supply_gain(F, known(F), order=1)
    assert fitted.h0 == pytest.approx(-0.02, rel=1e-4)


def test_loop_gain_with_positive_feedback_is_refused():
    with pytest.raises(model.ModelError, match="negative feedback"):
        model.fit_loop_gain(F, -T_KNOWN(F))


# --- the transistor table of the model bench at tt ---------------------------------------------

def test_tt_table_second_order_meets_3_db_and_first_order_does_not():
    """On the model bench's own table at tt (tests/cases/model/README.md), the fitted T and the
    second-order h match the closed loop within 3 dB from 1 Hz to 1 MHz; the architecture's
    first-order h does not (the reason for the second order, notes/model-supply-gain-order.md)."""
    f, (t, h, closed) = model.read_ac_table(CASES / "tt_loop_table.txt", 3)
    loop, _ = model.fit_loop_gain(f, t, fmax=1e7)
    second, _ = model.fit_supply_gain(f, h, order=2, fmax=3e6)
    first, _ = model.fit_supply_gain(f, h, order=1, fmax=3e6)
    assert model.compare_psna(f, closed, loop, second) < 3
    assert model.compare_psna(f, closed, loop, first) > 3


# --- garbled or missing tables -----------------------------------------------------------------

def test_missing_table_raises(tmp_path):
    with pytest.raises(model.ModelError, match="missing"):
        model.read_ac_table(tmp_path / "no_such_table.txt", 3)


def test_garbled_table_raises():
    """tests/cases/model/garbled_loop_table.txt: a short row, a NaN, a line of text."""
    with pytest.raises(model.ModelError):
        model.read_ac_table(CASES / "garbled_loop_table.txt", 3)


@pytest.mark.parametrize("text, match", [
    ("", "rows"),
    (" 1 2 1 3\n" * 10, "columns"),
    ("".join(f" {k + 1} nan {k + 1} 1\n" for k in range(10)), "finite"),
    ("".join(f" {k + 1} 1 {k + 2} 1\n" for k in range(10)), "scale"),
    ("".join(f" {10 - k} 1 {10 - k} 1\n" for k in range(10)), "increasing"),
], ids=["empty", "columns", "nan", "scales_differ", "decreasing"])
def test_bad_tables_raise(tmp_path, text, match):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(model.ModelError, match=match):
        model.read_ac_table(path, 1)


def test_table_too_short_for_the_comparison_raises():
    short = F[F <= 1e5]
    closed = H1_KNOWN(short) / (1 + T_KNOWN(short))
    with pytest.raises(model.ModelError, match="cover"):
        model.compare_psna(short, closed, T_KNOWN, H1_KNOWN)


# --- the comparison catches a wrong model ------------------------------------------------------

def test_comparison_passes_the_true_model():
    closed = model.psna(T_KNOWN(F), H2_KNOWN(F))
    assert model.compare_psna(F, closed, T_KNOWN, H2_KNOWN) < 1e-9


def test_comparison_catches_a_factor_of_two_in_h():
    closed = model.psna(T_KNOWN(F), H2_KNOWN(F))
    doubled = model.SupplyGain(2 * H2_KNOWN.h0, H2_KNOWN.zeros_hz, H2_KNOWN.poles_hz)
    assert model.compare_psna(F, closed, T_KNOWN, doubled) > 3


def test_comparison_catches_a_sign_error_in_t():
    """h/(1 - T) against h/(1 + T): near the loop's unity gain (inside 1 Hz - 1 MHz) they part."""
    closed = model.psna(T_KNOWN(F), H2_KNOWN(F))
    flipped = model.LoopGain(-T_KNOWN.t0, T_KNOWN.p1_hz, T_KNOWN.p2_hz)
    assert model.compare_psna(F, closed, flipped, H2_KNOWN) > 3


def test_fitted_model_catches_a_factor_of_two_in_the_h_table():
    """The chain the bench runs: fit T and h from a table whose h is twice the one that set the
    closed loop; the comparison exceeds 3 dB."""
    closed = model.psna(T_KNOWN(F), H2_KNOWN(F))
    loop, _ = model.fit_loop_gain(F, T_KNOWN(F))
    supply, _ = model.fit_supply_gain(F, 2 * H2_KNOWN(F), order=2)
    assert model.compare_psna(F, closed, loop, supply) > 3


# --- pnp and core ------------------------------------------------------------------------------

TEMPS = np.arange(-20, 86, 15.0)
Q1_KNOWN = model.Pnp(is_a=1.1e-18, xti=0.85, nf=1.029)
Q2_KNOWN = model.Pnp(is_a=7.6e-18, xti=1.5, nf=1.018)


def test_pnp_equations():
    """VBE = NF(T) VT ln(I/IS(T)) with IS(T) = IS exp[(T/Tn - 1) EG/VT + XTI ln(T/Tn)]: at Tnom
    and NF(Tnom) = NF, VBE = NF VT ln(I/IS)."""
    vt = model.K_OVER_Q * (model.PNP_TNOM_C + model.KELVIN_AT_0C)
    assert float(Q1_KNOWN.vbe(3e-6, model.PNP_TNOM_C)) == pytest.approx(1.029 * vt * math.log(3e-6 / 1.1e-18), rel=1e-12)
    # VBE falls with temperature at a fixed current, about -1.5 to -2.5 mV/K.
    slope = float(Q1_KNOWN.vbe(3e-6, 40) - Q1_KNOWN.vbe(3e-6, 20)) / 20
    assert -2.5e-3 < slope < -1.5e-3


def test_pnp_fit_recovers_known_parameters():
    current = 3e-6 * (TEMPS + model.KELVIN_AT_0C) / 300.15
    fit = model.fit_pnp(current, TEMPS, Q1_KNOWN.vbe(current, TEMPS))
    assert fit.pnp.is_a == pytest.approx(Q1_KNOWN.is_a, rel=1e-3)
    assert fit.pnp.xti == pytest.approx(Q1_KNOWN.xti, abs=1e-3)
    assert fit.pnp.nf == pytest.approx(Q1_KNOWN.nf, rel=1e-5)
    assert fit.max_err_v < 1e-7


def test_pnp_fit_refuses_bad_data():
    with pytest.raises(model.ModelError):
        model.fit_pnp([3e-6] * 8, TEMPS, [0.7] * 7 + [float("nan")])
    with pytest.raises(model.ModelError):
        model.fit_pnp([3e-6] * 3, TEMPS[:3], [0.7, 0.69, 0.68])


def test_core_point_solves_the_core_equations():
    """I1 R1 = I2 Rabove, I2 Rbelow Ru = VBE1 - VBE2, VREF = VBE1 + G dVBE, with kalvo.trim's
    ratios from kalvo/core.toml; a higher code gives a higher VREF."""
    core = trim.Core.load()
    unit = model.Unit(4193.0, 1e-3, 1e-6)
    point = model.core_point(core, Q1_KNOWN, Q2_KNOWN, unit, 0, 27.0)
    t = trim.tap(core, 0)
    assert point.i1 * core.r1 == pytest.approx(point.i2 * trim.r_above(core, t), rel=1e-9)
    assert point.i2 * trim.r_below(core, t) * unit(27.0) == pytest.approx(point.dvbe, rel=1e-9)
    assert point.vbe1 == pytest.approx(float(Q1_KNOWN.vbe(point.i1, 27.0)))
    assert point.vref == pytest.approx(point.vbe1 + trim.gain(core, t) * point.dvbe, rel=1e-12)
    table = model.vref_table(core, Q1_KNOWN, Q2_KNOWN, unit, [27.0])
    vrefs = [table[code][0].vref for code in trim.CODES]
    assert all(b > a for a, b in zip(vrefs, vrefs[1:]))


BETA_KNOWN = model.Beta(bf=13.0, xtb=2.2)
RN_KNOWN = model.Unit(3.4 * 4193.0, 1.42e-3, 6.6e-7)


def test_beta_fit_recovers_known_parameters():
    emitter = 3e-6 * (TEMPS + model.KELVIN_AT_0C) / 300.15
    base = emitter / (1 + BETA_KNOWN(TEMPS))
    fit = model.fit_beta(TEMPS, emitter, base)
    assert (fit.bf, fit.xtb) == pytest.approx((13.0, 2.2), rel=1e-9)
    with pytest.raises(model.ModelError):
        model.fit_beta(TEMPS, emitter, -base)


def test_core_point_with_the_correction():
    """A = VBE1 + IB1 RB Ru with IB1 = I1/(1 + BETA(T)), Rabove = (R2a - RN) Ru + Rn(T) + ...: at
    27 C the base current lifts VREF by about (1 + G) IB1 RB; the correction holds the core's
    equations, and with RB = 0 and Rn = RN Ru it is the plain core."""
    core = trim.Core.load()
    unit = model.Unit(4193.0, 0.5e-3, 1e-6)
    t = trim.tap(core, 0)
    plain = model.core_point(core, Q1_KNOWN, Q2_KNOWN, unit, 0, 27.0)
    same = model.Correction(BETA_KNOWN, 0.0, 3.4, model.Unit(3.4 * unit.ru27, unit.a, unit.b))
    assert model.core_point(core, Q1_KNOWN, Q2_KNOWN, unit, 0, 27.0, same).vref == pytest.approx(plain.vref, abs=1e-9)
    corrected = model.Correction(BETA_KNOWN, 1.5, 3.4, RN_KNOWN)
    point = model.core_point(core, Q1_KNOWN, Q2_KNOWN, unit, 0, 27.0, corrected)
    ru = float(unit(27.0))
    above = (trim.r_above(core, t) - 3.4) * ru + float(RN_KNOWN(27.0))
    lift = point.i1 / (1 + float(BETA_KNOWN(27.0))) * 1.5 * ru
    assert point.vbe1 == pytest.approx(float(Q1_KNOWN.vbe(point.i1, 27.0)) + lift, rel=1e-12)
    assert point.i1 * core.r1 * ru == pytest.approx(point.i2 * above, rel=1e-9)
    assert point.i2 * trim.r_below(core, t) * ru == pytest.approx(point.dvbe, rel=1e-9)
    assert point.vref - plain.vref == pytest.approx((1 + trim.gain(core, t)) * lift, rel=0.1)


def test_unit_fit():
    unit = model.Unit(4193.0, 1.2e-3, 2e-6)
    fitted = model.fit_unit(TEMPS, unit(TEMPS))
    assert (fitted.ru27, fitted.a, fitted.b) == pytest.approx((4193.0, 1.2e-3, 2e-6), rel=1e-6)


# --- noise -------------------------------------------------------------------------------------

def test_noise_of_a_white_density():
    f = np.logspace(-1, 7, 161)
    s = np.full_like(f, 100e-9)
    assert model.noise_rms(f, s, 10, 1e6) == pytest.approx(100e-9 * math.sqrt(1e6 - 10), rel=1e-4)
    assert model.noise_at(f, s, 1e3) == pytest.approx(100e-9)


def test_noise_of_a_flicker_density():
    """S^2 = K/f: the rms in f1..f2 is sqrt(K ln(f2/f1))."""
    f = np.logspace(-1, 7, 161)
    k = 1e-12
    s = np.sqrt(k / f)
    assert model.noise_rms(f, s, 0.1, 10) == pytest.approx(math.sqrt(k * math.log(100)), rel=1e-4)


def test_noise_refuses_negative_or_nan_or_short_tables():
    f = np.logspace(0, 7, 71)
    with pytest.raises(model.ModelError, match="<= 0"):
        model.noise_rms(f, np.where(f > 1e3, -1e-9, 1e-8), 10, 1e6)
    with pytest.raises(model.ModelError, match="finite"):
        model.noise_rms(f, np.where(f > 1e3, np.nan, 1e-8), 10, 1e6)
    with pytest.raises(model.ModelError, match="covers"):
        model.noise_rms(f, np.full_like(f, 1e-8), 0.1, 10)
