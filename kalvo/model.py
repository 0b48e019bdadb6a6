"""Kalvo model: VBE and the PTAT term against temperature, the trim, PSNA from fitted T(s) and
h(s), and output noise. Its parameters come from block simulations at one corner (the model
bench, benches/model.py); this module holds only the equations and the fits.

pnp (Q1 one unit, Q2 the eight around it), ngspice's Gummel-Poon as the kit's card
sky130_fd_pr__pnp_05v5_W0p68L0p68 uses it (eg = 1.2, xti = 1.1, nf = 1.028, tref = 30 C):

    VT        = k T / q
    IS(T)     = IS exp[(T/Tnom - 1) EG/VT + XTI ln(T/Tnom)]         Tnom = 303.15 K, EG = 1.2 V
    NF(T)     = NF (1 + TNF1 dT + TNF2 dT^2),  dT = T - Tnom        TNF1 = 1.972e-6, TNF2 = -8.8e-7
    IE        = IS(T) exp(VBE / (NF(T) VT))
    VBE(I, T) = NF(T) VT ln(I / IS(T))

I is the emitter current of the diode-connected pnp (base and collector at VSS), which is the
branch current of the core. EG, Tnom, TNF1 and TNF2 are the card's; IS, XTI and NF are fitted
(least squares) to the block simulation of each pnp at a few currents about its branch current
from -20 to 85 C. The fit absorbs what the card adds to this form (base current, high injection
through ikf and its tikf1, RE), which is why it is made near the branch current. Q2's IS is that
of its eight units together.

Core (kalvo.trim gives the resistor counts in Ru; Ru(T) of one res_high_po unit is fitted as
Ru27 (1 + a (T - 27) + b (T - 27)^2) to its block simulation). The op-amp holds tap t at A:

    I1 R1 = I2 Rabove(t) = P            so I1/I2 = Rabove/R1
    I2 Rbelow(t) Ru(T) = dVBE = A - VBE2(I2, T)                     solved for I2 (Brent)
    P = G(t) dVBE,   G = Rabove/Rbelow,   VREF = A + P

with the curvature correction of kalvo_core: Q1's base current through RB, and RN, the top of R2a
in n+ diffusion, whose Rn(T) is fitted like Ru(T) to its own block simulation:

    A = VBE1(I1, T) + IB1 RB Ru(T),   IB1 = I1 / (1 + BETA(T)),   BETA(T) = BF (T/Tnom)^XTB
    Rabove(t) = (R2a - RN) Ru(T) + Rn(T) + t Rseg Ru(T) / ladder            (ohms)

BF and XTB are fitted (least squares on ln BETA) to Q1's base current in its block simulation.

Loop (Giustolisi and Palumbo, Section IV, equation (24), the Kuijk reference):

    T(s) = T0 / ((1 + s/p1)(1 + s/p2))                     loop gain, broken at OUT/GATE
    h(s) = h0 (1 + s/z1)...(1 + s/zn) / ((1 + s/p1)...(1 + s/pn))
                                                           open-loop supply gain VREF/VDDA,
                                                           OTA inputs held; n = 1 is the
                                                           architecture's form
    PSNA(s) = h(s) / (1 + T(s))

Both are fitted by weighted least squares on log(model/data): its real part is the error in log
magnitude (nepers), its imaginary part the error in phase (radians), each point equally weighted
on the log-spaced grid. Poles are kept in the left half plane; a zero may fall in either.

Noise: the density S(f) at VREF (V/sqrt(Hz)) from .noise; the rms noise in a band is
sqrt(integral S^2 df), with S interpolated as a power law between points.

Every function raises ModelError on input it cannot use (a missing or garbled table, NaN, a
failed fit), so that the bench exits non-zero with no figure.
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

import numpy as np
from scipy.optimize import brentq, least_squares

from kalvo import trim

K_OVER_Q = trim.K_OVER_Q
KELVIN_AT_0C = trim.KELVIN_AT_0C
PNP_EG = 1.2                    # V, eg of sky130_fd_pr__pnp_05v5_W0p68L0p68
PNP_TNOM_C = 30.0               # C, the card's tref
PNP_TNF1 = 1.972e-6             # 1/K, the card's tnf1: NF(T) = NF (1 + tnf1 dT + tnf2 dT^2)
PNP_TNF2 = -8.8e-7              # 1/K^2, the card's tnf2
RU_TREF_C = 27.0                # C, reference temperature of the Ru(T) fit


class ModelError(ValueError):
    """Input the model cannot use: a missing or garbled table, NaN, a failed or bad fit."""


def kelvin(temp_c):
    return np.asarray(temp_c, dtype=float) + KELVIN_AT_0C


def thermal_voltage(temp_c):
    """VT = k T / q."""
    return K_OVER_Q * kelvin(temp_c)


def _finite(name: str, *arrays) -> None:
    for array in arrays:
        if not np.all(np.isfinite(np.asarray(array))):
            raise ModelError(f"{name}: not a finite number")


# --- pnp -----------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Pnp:
    """Gummel-Poon forward diode of one pnp (or several in parallel): IS (A), XTI, NF, and the
    card's EG (V), Tnom (C), TNF1 (1/K), TNF2 (1/K^2)."""

    is_a: float
    xti: float
    nf: float
    eg: float = PNP_EG
    tnom_c: float = PNP_TNOM_C
    tnf1: float = PNP_TNF1
    tnf2: float = PNP_TNF2

    def saturation_current(self, temp_c):
        """IS(T) = IS exp[(T/Tnom - 1) EG/VT + XTI ln(T/Tnom)]."""
        ratio = kelvin(temp_c) / kelvin(self.tnom_c)
        return self.is_a * np.exp((ratio - 1) * self.eg / thermal_voltage(temp_c) + self.xti * np.log(ratio))

    def emission(self, temp_c):
        """NF(T) = NF (1 + TNF1 dT + TNF2 dT^2)."""
        dt = kelvin(temp_c) - kelvin(self.tnom_c)
        return self.nf * (1 + self.tnf1 * dt + self.tnf2 * dt * dt)

    def vbe(self, current_a, temp_c):
        """VBE(I, T) = NF(T) VT ln(I / IS(T))."""
        current = np.asarray(current_a, dtype=float)
        if np.any(current <= 0):
            raise ModelError("pnp current must be > 0")
        return self.emission(temp_c) * thermal_voltage(temp_c) * np.log(current / self.saturation_current(temp_c))


@dataclass(frozen=True)
class PnpFit:
    pnp: Pnp
    max_err_v: float             # largest |VBE(model) - VBE(sim)|
    rms_err_v: float


def fit_pnp(current_a, temp_c, vbe_v, eg: float = PNP_EG, tnom_c: float = PNP_TNOM_C) -> PnpFit:
    """IS, XTI and NF by least squares on VBE over the simulated (I, T) points; EG and Tnom are
    the card's."""
    current, temp, vbe = (np.asarray(a, dtype=float).ravel() for a in (current_a, temp_c, vbe_v))
    if not (current.size == temp.size == vbe.size) or current.size < 4:
        raise ModelError("pnp fit needs at least four (I, T, VBE) points of equal count")
    _finite("pnp data", current, temp, vbe)
    if np.any(current <= 0) or np.any((vbe < 0.2) | (vbe > 1.2)):
        raise ModelError("pnp data: a current <= 0 or a VBE outside 0.2-1.2 V")
    if np.unique(temp).size < 4:
        raise ModelError("pnp fit needs four or more temperatures")

    def model(x):
        return Pnp(math.exp(x[0]), x[1], x[2], eg, tnom_c).vbe(current, temp)

    nf0, xti0 = 1.03, 1.0
    # IS from the first point with the starting NF and XTI.
    first = Pnp(1.0, xti0, nf0, eg, tnom_c)
    ln_is0 = math.log(current[0]) - vbe[0] / (nf0 * float(thermal_voltage(temp[0]))) \
        - math.log(float(first.saturation_current(temp[0])))
    result = least_squares(lambda x: model(x) - vbe, [ln_is0, xti0, nf0], x_scale=[1.0, 1.0, 0.01])
    if not result.success:
        raise ModelError(f"pnp fit failed: {result.message}")
    pnp = Pnp(math.exp(result.x[0]), float(result.x[1]), float(result.x[2]), eg, tnom_c)
    error = pnp.vbe(current, temp) - vbe
    _finite("pnp fit", error)
    return PnpFit(pnp, float(np.max(np.abs(error))), float(np.sqrt(np.mean(error ** 2))))


# --- resistor unit -------------------------------------------------------------------------------

@dataclass(frozen=True)
class Unit:
    """Ru(T) = Ru27 (1 + a (T - 27) + b (T - 27)^2), one res_high_po unit, in ohms."""

    ru27: float
    a: float
    b: float

    def __call__(self, temp_c):
        dt = np.asarray(temp_c, dtype=float) - RU_TREF_C
        return self.ru27 * (1 + self.a * dt + self.b * dt * dt)


def fit_unit(temp_c, r_ohm) -> Unit:
    temp, r = np.asarray(temp_c, dtype=float), np.asarray(r_ohm, dtype=float)
    if temp.size < 3 or temp.size != r.size:
        raise ModelError("Ru fit needs at least three (T, R) points of equal count")
    _finite("Ru data", temp, r)
    if np.any(r <= 0):
        raise ModelError("Ru data: a resistance <= 0")
    b2, b1, b0 = np.polyfit(temp - RU_TREF_C, r, 2)
    return Unit(float(b0), float(b1 / b0), float(b2 / b0))


# --- curvature correction ------------------------------------------------------------------------

@dataclass(frozen=True)
class Beta:
    """BETA(T) = BF (T/Tnom)^XTB, the current gain of Q1 on its branch current."""

    bf: float
    xtb: float
    tnom_c: float = PNP_TNOM_C

    def __call__(self, temp_c):
        return self.bf * (kelvin(temp_c) / kelvin(self.tnom_c)) ** self.xtb


def fit_beta(temp_c, emitter_a, base_a, tnom_c: float = PNP_TNOM_C) -> Beta:
    """BF and XTB by least squares on ln BETA = ln(IE/IB - 1) against ln(T/Tnom)."""
    temp, ie, ib = (np.asarray(a, dtype=float).ravel() for a in (temp_c, emitter_a, base_a))
    if not (temp.size == ie.size == ib.size) or np.unique(temp).size < 3:
        raise ModelError("beta fit needs three or more temperatures, one emitter and base current each")
    _finite("beta data", temp, ie, ib)
    if np.any(ib <= 0) or np.any(ie <= ib):
        raise ModelError("beta data: a base current <= 0 or not below the emitter current")
    slope, intercept = np.polyfit(np.log(kelvin(temp) / kelvin(tnom_c)), np.log(ie / ib - 1), 1)
    return Beta(float(np.exp(intercept)), float(slope), tnom_c)


@dataclass(frozen=True)
class Correction:
    """kalvo_core's curvature correction: Q1's base to VSS through rb_units Ru, and RN, worth
    rn_units Ru of R2a at 27 C, with its own Rn(T) in ohms."""

    beta: Beta
    rb_units: float
    rn_units: float
    rn: Unit


# --- core and trim -------------------------------------------------------------------------------

@dataclass(frozen=True)
class CorePoint:
    code: int
    temp_c: float
    i1: float
    i2: float
    vbe1: float                  # node A: VBE1, with the correction plus IB1 RB
    vbe2: float
    dvbe: float                  # A - VBE2, across Rbelow
    p: float                     # PTAT term G dVBE
    vref: float


def core_point(core: trim.Core, q1: Pnp, q2: Pnp, unit: Unit, code: int, temp_c: float,
               correction: Correction | None = None) -> CorePoint:
    """VREF at one code and temperature, the op-amp ideal (A held at the tap); with the
    correction, A carries Q1's base current through RB and Rabove holds Rn(T)."""
    t = trim.tap(core, code)
    ru = float(unit(temp_c))
    if correction is None:
        above_ohm, rb_ohm, beta = trim.r_above(core, t) * ru, 0.0, 1.0
    else:
        above_ohm = (trim.r_above(core, t) - correction.rn_units) * ru + float(correction.rn(temp_c))
        rb_ohm, beta = correction.rb_units * ru, float(correction.beta(temp_c))
    ratio = above_ohm / (core.r1 * ru)                       # I1/I2
    r_below_ohm = trim.r_below(core, t) * ru

    def node_a(i1):
        return float(q1.vbe(i1, temp_c)) + i1 / (1 + beta) * rb_ohm

    def mismatch(i2):
        return i2 * r_below_ohm - (node_a(ratio * i2) - float(q2.vbe(i2, temp_c)))

    low, high = 1e-12, 1e-3
    if not mismatch(low) < 0 < mismatch(high):
        raise ModelError(f"core at code {code}, {temp_c} C: no branch current solves I2 Rbelow = dVBE")
    i2 = brentq(mismatch, low, high, xtol=1e-18, rtol=1e-12)
    vbe1, vbe2 = node_a(ratio * i2), float(q2.vbe(i2, temp_c))
    dvbe = vbe1 - vbe2
    p = i2 * above_ohm
    return CorePoint(code, float(temp_c), ratio * i2, i2, vbe1, vbe2, dvbe, p, vbe1 + p)


def vref_table(core: trim.Core, q1: Pnp, q2: Pnp, unit: Unit, temps_c: Sequence[float],
               codes: Sequence[int] = trim.CODES, correction: Correction | None = None) -> dict[int, list[CorePoint]]:
    """Core points at every code (rows) and temperature (columns)."""
    return {code: [core_point(core, q1, q2, unit, code, t, correction) for t in temps_c] for code in codes}


def box_tc_ppm(vrefs: Sequence[float], temps_c: Sequence[float], nominal: float = 1.2) -> float:
    """Box method: (max - min) / (nominal (Tmax - Tmin)) in ppm/C."""
    return (max(vrefs) - min(vrefs)) / (nominal * (max(temps_c) - min(temps_c))) * 1e6


# --- loop gain, supply gain, PSNA ----------------------------------------------------------------

def _s(f_hz):
    return 2j * np.pi * np.asarray(f_hz, dtype=float)


@dataclass(frozen=True)
class LoopGain:
    """T(s) = T0 / ((1 + s/p1)(1 + s/p2)); poles in Hz."""

    t0: float
    p1_hz: float
    p2_hz: float

    def __call__(self, f_hz):
        s = _s(f_hz)
        return self.t0 / ((1 + s / (2 * np.pi * self.p1_hz)) * (1 + s / (2 * np.pi * self.p2_hz)))


@dataclass(frozen=True)
class SupplyGain:
    """h(s) = h0 prod(1 + s/zk) / prod(1 + s/pk); zeros and poles in Hz (a negative zero is in
    the right half plane; an infinite zero drops out)."""

    h0: float
    zeros_hz: tuple[float, ...]
    poles_hz: tuple[float, ...]

    def __call__(self, f_hz):
        s = _s(f_hz)
        value = self.h0 * np.ones_like(s)
        for z in self.zeros_hz:
            value = value * (1 + s / (2 * np.pi * z))
        for p in self.poles_hz:
            value = value / (1 + s / (2 * np.pi * p))
        return value

    @property
    def order(self) -> int:
        return len(self.poles_hz)


def psna(t, h):
    """PSNA = h / (1 + T), complex."""
    return np.asarray(h) / (1 + np.asarray(t))


def db(x):
    return 20 * np.log10(np.abs(x))


@dataclass(frozen=True)
class FitReport:
    rms_db: float                # rms magnitude error over the fitted range
    rms_deg: float               # rms phase error over the fitted range
    max_db: float                # largest magnitude error over 1 Hz - 1 MHz
    max_deg: float               # largest phase error over 1 Hz - 1 MHz


def _report(f, model, data) -> FitReport:
    err = np.log(model / data)
    band = (f >= 1 * 0.9999) & (f <= 1e6 * 1.0001)
    mag_db, ph_deg = err.real * 20 / np.log(10), np.degrees(err.imag)
    report = FitReport(float(np.sqrt(np.mean(mag_db ** 2))), float(np.sqrt(np.mean(ph_deg ** 2))),
                       float(np.max(np.abs(mag_db[band]))) if band.any() else float("nan"),
                       float(np.max(np.abs(ph_deg[band]))) if band.any() else float("nan"))
    _finite("fit residual", report.rms_db, report.rms_deg)
    return report


def _check_response(name: str, f, x):
    f, x = np.asarray(f, dtype=float), np.asarray(x, dtype=complex)
    if f.ndim != 1 or f.size != x.size or f.size < 8:
        raise ModelError(f"{name}: need at least 8 frequency points and one value a point")
    _finite(name, f, x.real, x.imag)
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ModelError(f"{name}: frequencies must be positive and increasing")
    if np.any(x == 0):
        raise ModelError(f"{name}: a zero response")
    return f, x


def _band(f, fmax):
    keep = f <= fmax * 1.0001
    if keep.sum() < 8:
        raise ModelError(f"fewer than 8 points up to {fmax:g} Hz")
    return keep


def _crossing(f, mag, level):
    """First frequency where mag falls below level (log interpolation), else None."""
    below = np.nonzero(mag < level)[0]
    if below.size == 0 or below[0] == 0:
        return None
    k = below[0]
    x0, x1, y0, y1 = np.log(f[k - 1]), np.log(f[k]), np.log(mag[k - 1]), np.log(mag[k])
    return float(np.exp(x0 + (np.log(level) - y0) * (x1 - x0) / (y1 - y0)))


def fit_loop_gain(f_hz, t, fmax: float = 1e7) -> tuple[LoopGain, FitReport]:
    """T0, p1, p2 of T(s) = T0/((1 + s/p1)(1 + s/p2)) from 1 Hz (the table's start) to fmax."""
    f, t = _check_response("loop gain", f_hz, t)
    if not t[0].real > 0:
        raise ModelError(f"loop gain at {f[0]:g} Hz is {t[0]:.4g}: not negative feedback (T > 0)")
    keep = _band(f, fmax)
    fk, tk = f[keep], t[keep]
    mag = np.abs(tk)
    t0 = mag[0]
    p1 = _crossing(fk, mag, t0 / math.sqrt(2)) or fk[len(fk) // 2]
    ugf = _crossing(fk, mag, 1.0) or fk[-1]

    def residual(x):
        err = np.log(LoopGain(*np.exp(x))(fk) / tk)
        return np.concatenate([err.real, err.imag])

    best = None
    for p2 in (ugf, 2 * ugf, 5 * ugf):
        result = least_squares(residual, np.log([t0, p1, max(p2, 2 * p1)]))
        if result.success and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        raise ModelError("loop gain fit failed")
    t0f, p1f, p2f = np.exp(best.x)
    p1f, p2f = sorted((p1f, p2f))
    model = LoopGain(float(t0f), float(p1f), float(p2f))
    return model, _report(f[keep], model(f[keep]), t[keep])


def fit_supply_gain(f_hz, h, order: int = 1, fmax: float = 1e7) -> tuple[SupplyGain, FitReport]:
    """h0 and `order` zeros and poles of h(s) from the table's start to fmax."""
    if order not in (1, 2):
        raise ModelError(f"supply gain order {order}: only 1 or 2")
    f, h = _check_response("supply gain", f_hz, h)
    keep = _band(f, fmax)
    fk, hk = f[keep], h[keep]
    sign = 1.0 if hk[0].real > 0 else -1.0
    mag = np.abs(hk)
    h0 = mag[0]
    p1 = _crossing(fk, mag, h0 / math.sqrt(2)) or fk[len(fk) // 4]

    # x = [ln|h0|, 1/z1 ... (in 1/Hz, signed), ln p1 ...]
    def unpack(x):
        w = x[1:1 + order]
        zeros = tuple(float(1 / v) if v != 0 else math.inf for v in w)
        return SupplyGain(sign * float(np.exp(x[0])), zeros, tuple(float(v) for v in np.exp(x[1 + order:])))

    def residual(x):
        err = np.log(unpack(x)(fk) / hk)
        return np.concatenate([err.real, err.imag])

    plateau = mag[np.searchsorted(fk, min(30 * p1, fk[-1]))]
    z1 = p1 * max(h0 / plateau, 1.5)
    starts = []
    if order == 1:
        starts = [[math.log(h0), 1 / z1, math.log(p1)], [math.log(h0), 1 / (3 * z1), math.log(p1)],
                  [math.log(h0), -1 / z1, math.log(p1)]]
    else:
        for z2 in (1e5, 1e6, 3e6):
            for p2 in (3e6, 1e7, 3e7):
                starts.append([math.log(h0), 1 / z1, 1 / z2, math.log(p1), math.log(p2)])
    best = None
    for start in starts:
        result = least_squares(residual, start, x_scale="jac")
        if result.success and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        raise ModelError("supply gain fit failed")
    model = unpack(best.x)
    if any(p <= 0 for p in model.poles_hz):
        raise ModelError("supply gain fit put a pole in the right half plane")
    return model, _report(f[keep], model(f[keep]), h[keep])


def psna_error_db(f_hz, model_psna, transistor_psna, fmin: float = 1.0, fmax: float = 1e6) -> float:
    """Largest |model PSNA - transistor PSNA| in dB from fmin to fmax."""
    f = np.asarray(f_hz, dtype=float)
    model, data = np.asarray(model_psna), np.asarray(transistor_psna)
    if not (f.size == model.size == data.size):
        raise ModelError("PSNA comparison: frequency, model and transistor tables differ in length")
    band = (f >= fmin * 0.9999) & (f <= fmax * 1.0001)
    if band.sum() < 2 or f[band][0] > fmin * 1.0001 or f[band][-1] < fmax * 0.9999:
        raise ModelError(f"PSNA comparison: the table does not cover {fmin:g} Hz to {fmax:g} Hz")
    err = np.abs(db(model[band]) - db(data[band]))
    _finite("PSNA comparison", err)
    return float(np.max(err))


def compare_psna(f_hz, transistor_psna, loop_gain: LoopGain, supply_gain: SupplyGain) -> float:
    """psna_err_db: the model's h/(1+T) from the fitted T and h against the transistor table."""
    f = np.asarray(f_hz, dtype=float)
    return psna_error_db(f, psna(loop_gain(f), supply_gain(f)), transistor_psna)


# --- tables --------------------------------------------------------------------------------------

def read_wrdata(path: str | Path, vectors: int, min_rows: int = 8) -> tuple[np.ndarray, np.ndarray]:
    """An ngspice wrdata table of `vectors` real vectors: each row is (scale, value) pairs.
    Returns the scale and a (rows, vectors) array. Missing, short, ragged, non-numeric or
    non-finite tables, or pairs whose scales differ, raise ModelError."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(v) for v in line.split()]
        except ValueError:
            raise ModelError(f"{path}:{number}: not numbers") from None
        if len(values) != 2 * vectors:
            raise ModelError(f"{path}:{number}: {len(values)} columns, expected {2 * vectors}")
        rows.append(values)
    if len(rows) < min_rows:
        raise ModelError(f"{path}: {len(rows)} rows, expected at least {min_rows}")
    table = np.array(rows)
    _finite(str(path), table)
    scale = table[:, 0]
    if not np.allclose(table[:, 0::2], scale[:, None], rtol=1e-9, atol=0):
        raise ModelError(f"{path}: the scale columns differ")
    if np.any(np.diff(scale) == 0):
        raise ModelError(f"{path}: repeated scale values")
    return scale, table[:, 1::2]


def read_ac_table(path: str | Path, responses: int) -> tuple[np.ndarray, list[np.ndarray]]:
    """An AC wrdata table of `responses` complex responses, written as real and imaginary parts
    in turn (re1 im1 re2 im2 ...): the frequencies and a list of complex arrays."""
    f, values = read_wrdata(path, 2 * responses)
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ModelError(f"{path}: frequencies must be positive and increasing")
    return f, [values[:, 2 * k] + 1j * values[:, 2 * k + 1] for k in range(responses)]


# --- noise ---------------------------------------------------------------------------------------

def _loglog(f, s, grid):
    return np.exp(np.interp(np.log(grid), np.log(f), np.log(s)))


def _check_density(f, s):
    f, s = np.asarray(f, dtype=float), np.asarray(s, dtype=float)
    if f.ndim != 1 or f.size != s.size or f.size < 2:
        raise ModelError("noise: need a density at two or more frequencies")
    _finite("noise density", f, s)
    if np.any(s <= 0):
        raise ModelError("noise: a density <= 0 (a device with negative noise in the path?)")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ModelError("noise: frequencies must be positive and increasing")
    return f, s


def noise_rms(f_hz, density, f1: float, f2: float, points: int = 2000) -> float:
    """sqrt(integral from f1 to f2 of S^2 df), S in V/sqrt(Hz) interpolated as a power law."""
    f, s = _check_density(f_hz, density)
    if f1 < f[0] * 0.9999 or f2 > f[-1] * 1.0001 or not f2 > f1:
        raise ModelError(f"noise: the density covers {f[0]:g}-{f[-1]:g} Hz, not {f1:g}-{f2:g} Hz")
    grid = np.geomspace(max(f1, f[0]), min(f2, f[-1]), points)
    return float(np.sqrt(np.trapezoid(_loglog(f, s, grid) ** 2, grid)))


def noise_at(f_hz, density, f0: float) -> float:
    """S(f0), power-law interpolation."""
    f, s = _check_density(f_hz, density)
    if not f[0] * 0.9999 <= f0 <= f[-1] * 1.0001:
        raise ModelError(f"noise: {f0:g} Hz is outside the table")
    return float(_loglog(f, s, np.array([f0]))[0])


def noise_share(f_hz, part, total, f1: float, f2: float) -> float:
    """The part's share of the noise power in f1..f2, 0..1."""
    return (noise_rms(f_hz, part, f1, f2) / noise_rms(f_hz, total, f1, f2)) ** 2
