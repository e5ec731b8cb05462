"""TUNREF's model of errors and noise: VREF(T) of the Kuijk core from its equations, and a budget of each error
source of the specification.

Every parameter comes from a file that the `model` bench writes (tunref/modelbench.py, `model_params.json` in its
run folder) from block runs of the drawn core, one pnp unit, the trim cell and the whole loop at the corner; none
is typed in here. A missing, non-numeric or out-of-range parameter raises ModelError naming the key.

The core (spice/tunref_core.spice) and the trim cell (spice/tunref_trim.spice)
---------------------------------------------------------------------------
VREF feeds R3 to VBG, R4 from VBG to ground. From VBG two legs: R2a to SAI and Q1 (n1 pnp units in parallel,
diodes, base and collector at ground), and R2b to TTOP, the trim network (shunt and string, Rnet between TTOP and
TBOT, the tap of code c at the fraction f(c) of Rnet's drop above TBOT), R1 to E2 and Q2 (n2 units). R5, in series
with SA, carries no DC current. The loop forces SA - SB = Vos (the chopped OTA's residual offset), so with leg
currents Ia (Q1) and Ib (Q2):

    (1)  Vbe1(Ia / n1) - Vbe2(Ib / n2) - Ib (R1 + f Rnet) = Vos         (SA - SB)
    (2)  Ia R2a = Ib (R2b + (1 - f) Rnet) - Vos                          (both legs from VBG)
    (3)  VBG = Vbe1(Ia / n1) + Ia R2a
    (4)  VREF = VBG + R3 (VBG / R4 + Ia + Ib)

(1) with (2) is one equation in Ib; it is solved by bisection. Every resistor follows R(T) = R0 (1 + tc1 dT +
tc2 dT^2), dT = T - T0: the kit's poly head has no temperature coefficient and its body a quadratic one, so the
sum is quadratic.

One pnp unit at emitter current Ie (base and collector at ground), Gummel-Poon as the kit writes it
----------------------------------------------------------------------------------------------------
    Vbe   = N(T) Vt ln(Ic / Is(T)) + Rhi(T) Ic + RB Ib + RE Ie            Vt = k T / q
    Is(T) = IS0 (T / T0)^XTI exp[(EG / Vt) (T / T0 - 1)]                  saturation current, the kit's XTI, EG
    N(T)  = N0 (1 + n1 dT + n2 dT^2)
    Rhi(T) = h0 + h1 dT + h2 dT^2                                         high injection and the kit's VAR term,
                                                                          as an incremental resistance
    Ie = Ic (1 + 1/beta),  1/beta(T, Ic) = (T / T0)^-XTB / BF0 + KL(T) (Ic / 1 uA)^p
    KL(T) = KL0 (T / T0)^a exp[c (T / T0 - 1) / Vt]                       base-emitter leakage (ISE, NE)

The terms of the specification's error sources
----------------------------------------------
- saturation-current and resistor spread: Is of every unit, and each resistor's head or body, scaled alike
  (the kit's process spreads, `budget`);
- resistor mismatch: R1, R2a, R2b, R3, R4, the shunt and the string's tap, each group apart;
- finite beta and base resistance: Ie = Ic (1 + 1/beta), and RB Ib;
- residual chopped offset: Vos in (1) and (2), which reaches VREF times 1/beta_loop = dVREF/dVos;
- curvature: what the equations leave of VREF(T) after a PTAT trim at 27 C (the bow).
The kit ties each pnp unit's XTI to its Is mismatch (XTI = 5 (1 + mm_is), models_bjt.spice), so an Is mismatch
of eps bends the unit's ln Is(T) by eps (1 + XTI ln(T / TNOM)): the trim removes the part at 27 C only.

    python3 -m tunref.model --budget PARAMS_FILE [--trim-logs DIR]

prints the budget as a markdown table (the datasheet's), beside the trim row's mismatch samples when the logs of
a `trim` run are given.
"""

import json
import math
import os
import re
import sys
from pathlib import Path

K_OVER_Q = 8.617333262e-5      # V/K, Boltzmann's constant over the electron charge
VREF_NOM_V = 1.250             # V, the specification's output
T_KELVIN = 273.15


class ModelError(Exception):
    """A parameter file the model cannot trust, or a solve that has no answer."""


# ---- reading the parameter file --------------------------------------------------------------------------------
def _num(d, key, where, lo=None, hi=None):
    if not isinstance(d, dict) or key not in d:
        raise ModelError("parameter %s.%s is missing" % (where, key))
    v = d[key]
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        raise ModelError("parameter %s.%s is not a number: %r" % (where, key, v))
    v = float(v)
    if not math.isfinite(v):
        raise ModelError("parameter %s.%s is %s" % (where, key, v))
    if lo is not None and not v > lo:
        raise ModelError("parameter %s.%s = %g must exceed %g" % (where, key, v, lo))
    if hi is not None and not v < hi:
        raise ModelError("parameter %s.%s = %g must lie below %g" % (where, key, v, hi))
    return v


def _sec(d, key, where=""):
    name = (where + "." + key) if where else key
    if not isinstance(d, dict) or key not in d:
        raise ModelError("parameter section %s is missing" % name)
    if not isinstance(d[key], dict):
        raise ModelError("parameter section %s is not a table" % name)
    return d[key], name


def vt(temp_c):
    """Thermal voltage k T / q at temp_c (C)."""
    return K_OVER_Q * (temp_c + T_KELVIN)


class Resistor:
    """R(T) = R0 (1 + tc1 dT + tc2 dT^2), dT = T - T0."""

    def __init__(self, d, where, t0_c):
        self.r0 = _num(d, "r0", where, lo=0)
        self.tc1 = _num(d, "tc1", where, lo=-0.1, hi=0.1)
        self.tc2 = _num(d, "tc2", where, lo=-1e-3, hi=1e-3)
        self.t0_c = t0_c

    def at(self, temp_c):
        dt = temp_c - self.t0_c
        return self.r0 * (1.0 + self.tc1 * dt + self.tc2 * dt * dt)


class Pnp:
    """One pnp unit: Vbe(T, Ie) from the equations of the module's docstring."""

    def __init__(self, d, where, t0_c):
        self.t0_c = t0_c
        self.t0_k = t0_c + T_KELVIN
        self.is0 = _num(d, "is0", where, lo=0)
        self.xti = _num(d, "xti", where, lo=-50, hi=50)
        self.eg = _num(d, "eg", where, lo=0, hi=3)
        self.n0 = _num(d, "n0", where, lo=0.5, hi=2)
        self.n1 = _num(d, "n1", where, lo=-0.01, hi=0.01)
        self.n2 = _num(d, "n2", where, lo=-1e-4, hi=1e-4)
        self.h = [_num(d, k, where) for k in ("rhi0", "rhi1", "rhi2")]
        self.rb = _num(d, "rb", where, lo=-1e6, hi=1e6)
        self.re = _num(d, "re", where, lo=-1e6, hi=1e6)
        self.bf0 = _num(d, "bf0", where, lo=0)
        self.xtb = _num(d, "xtb", where, lo=-20, hi=20)
        self.kl0 = _num(d, "kl0", where, lo=-1e3, hi=1e3)
        self.kl_a = _num(d, "kl_a", where, lo=-100, hi=100)
        self.kl_c = _num(d, "kl_c", where, lo=-10, hi=10)
        self.p = _num(d, "p", where, lo=-3, hi=3)

    def is_t(self, temp_c):
        """Is(T) = IS0 (T/T0)^XTI exp[(EG/Vt)(T/T0 - 1)]."""
        r = (temp_c + T_KELVIN) / self.t0_k
        return self.is0 * math.exp(self.xti * math.log(r) + self.eg / vt(temp_c) * (r - 1.0))

    def n_t(self, temp_c):
        dt = temp_c - self.t0_c
        return self.n0 * (1.0 + self.n1 * dt + self.n2 * dt * dt)

    def rhi_t(self, temp_c):
        dt = temp_c - self.t0_c
        return self.h[0] + self.h[1] * dt + self.h[2] * dt * dt

    def inv_beta(self, temp_c, ic):
        """1/beta = (T/T0)^-XTB / BF0 + KL(T) (Ic / 1 uA)^p."""
        r = (temp_c + T_KELVIN) / self.t0_k
        kl = self.kl0 * math.exp(self.kl_a * math.log(r) + self.kl_c * (r - 1.0) / vt(temp_c))
        return r ** (-self.xtb) / self.bf0 + kl * (ic / 1e-6) ** self.p

    def vbe(self, temp_c, ie, d_ln_is=0.0, k_beta=1.0, rb_on=True, beta_on=True):
        """Terminal Vbe of one unit at emitter current ie. d_ln_is adds to ln Is(T) (spread, mismatch); k_beta
        scales 1/beta (mismatch); rb_on / beta_on switch the base resistance and finite beta off (budget)."""
        if not ie > 0:
            raise ModelError("emitter current %g A is not positive" % ie)
        ic = ie
        ib = 0.0
        if beta_on:
            for _ in range(30):                 # Ic = Ie / (1 + 1/beta(Ic)): a contraction, 1/beta ~ 0.07
                ib_new = ie - ie / (1.0 + k_beta * self.inv_beta(temp_c, ic))
                if abs(ib_new - ib) <= 1e-12 * ie:
                    ib = ib_new
                    break
                ib = ib_new
                ic = ie - ib
            ic = ie - ib
        ln_is = math.log(self.is_t(temp_c)) + d_ln_is
        v = self.n_t(temp_c) * vt(temp_c) * (math.log(ic) - ln_is) + self.rhi_t(temp_c) * ic + self.re * ie
        if rb_on:
            v += self.rb * ib
        return v


class Model:
    """VREF(T, code, Vos) of the core and the trim network, from a parameter file of the `model` bench."""

    RESISTORS = ("r1", "r2a", "r2b", "r3", "r4", "rnet")

    def __init__(self, params, source="parameters"):
        self.source = source
        if not isinstance(params, dict):
            raise ModelError("%s: not a table of parameters" % source)
        core, w = _sec(params, "core")
        self.t0_c = _num(core, "t0_c", w, lo=-273.15, hi=1000)
        self.n1 = _num(core, "n_q1", w, lo=0)
        self.n2 = _num(core, "n_q2", w, lo=0)
        if self.n1 != int(self.n1) or self.n2 != int(self.n2):
            raise ModelError("parameter core.n_q1 / core.n_q2 must be whole unit counts")
        res, w = _sec(params, "resistors")
        self.r = {}
        for k in self.RESISTORS:
            d, wk = _sec(res, k, w)
            self.r[k] = Resistor(d, wk, self.t0_c)
        pnp, w = _sec(params, "pnp")
        self.q = Pnp(pnp, w, self.t0_c)
        trim, w = _sec(params, "trim")
        fr = trim.get("fraction") if isinstance(trim, dict) else None
        if not isinstance(fr, list) or len(fr) != 64:
            raise ModelError("parameter trim.fraction must list 64 numbers (codes 0..63), not %r"
                             % (type(fr).__name__ if not isinstance(fr, list) else "%d entries" % len(fr)))
        self.frac = []
        for i, x in enumerate(fr):
            self.frac.append(_num({"x": x}, "x", "trim.fraction[%d]" % i, lo=0, hi=1))
        for i in range(63):
            if not self.frac[i + 1] < self.frac[i]:
                raise ModelError("parameter trim.fraction is not falling with code at code %d (%.6f, %.6f): VREF "
                                 "rises with code, so the tap must move down the string" %
                                 (i, self.frac[i], self.frac[i + 1]))
        loop, w = _sec(params, "loop")
        self.vos = _num(loop, "vos_v", w, lo=-0.1, hi=0.1)

    @classmethod
    def from_file(cls, path):
        path = Path(path)
        try:
            text = path.read_text()
        except OSError as e:
            raise ModelError("cannot read the parameter file %s: %s" % (path, e))
        try:
            params = json.loads(text)
        except ValueError as e:
            raise ModelError("parameter file %s is not JSON: %s" % (path, e))
        return cls(params, source=str(path))

    # ---- the equations ----
    def fraction(self, code):
        """f(code): the tap's share of Rnet's drop above TBOT; a non-integer code interpolates (budget only)."""
        if not -1e-9 <= code <= 63 + 1e-9:
            raise ModelError("code %g outside 0..63" % code)
        i = min(int(math.floor(code)), 62)
        x = code - i
        return self.frac[i] + x * (self.frac[i + 1] - self.frac[i])

    def solve(self, temp_c, code, vos=None, pert=None):
        """The core's state at (T, code) with SA - SB = vos: dict of Ia, Ib, VBG, VREF, Vbe1, Vbe2. `pert` holds
        the budget's perturbations: {'r1': relative change, ..., 'ln_is1', 'ln_is2', 'k_beta1', 'k_beta2',
        'rb_on', 'beta_on', 'f': added to f}."""
        pert = pert or {}
        vos = self.vos if vos is None else vos
        f = self.fraction(code) + pert.get("f", 0.0)
        r = {k: self.r[k].at(temp_c) * (1.0 + pert.get(k, 0.0)) for k in self.RESISTORS}
        rb_on = pert.get("rb_on", True)
        beta_on = pert.get("beta_on", True)

        def vbe1(ia):
            return self.q.vbe(temp_c, ia / self.n1, pert.get("ln_is1", 0.0), pert.get("k_beta1", 1.0),
                              rb_on, beta_on)

        def vbe2(ib):
            return self.q.vbe(temp_c, ib / self.n2, pert.get("ln_is2", 0.0), pert.get("k_beta2", 1.0),
                              rb_on, beta_on)

        def ia_of(ib):                                   # (2)
            return (ib * (r["r2b"] + (1.0 - f) * r["rnet"]) - vos) / r["r2a"]

        def g(ib):                                       # (1)
            ia = ia_of(ib)
            if not ia > 0:
                return float("inf")
            return vbe1(ia) - vbe2(ib) - ib * (r["r1"] + f * r["rnet"]) - vos

        lo, hi = 1e-10, 1e-3
        glo, ghi = g(lo), g(hi)
        if not (glo > 0 > ghi):
            raise ModelError("no operating point at %g C, code %g: SA - SB - Vos is %g V at Ib %g A and %g V at "
                             "%g A" % (temp_c, code, glo, lo, ghi, hi))
        for _ in range(200):                            # bisection on ln Ib: g falls with Ib
            mid = math.sqrt(lo * hi)
            if g(mid) > 0:
                lo = mid
            else:
                hi = mid
            if hi / lo - 1.0 < 1e-13:
                break
        ib = math.sqrt(lo * hi)
        ia = ia_of(ib)
        v1 = vbe1(ia)
        vbg = v1 + ia * r["r2a"]                          # (3)
        vref = vbg + r["r3"] * (vbg / r["r4"] + ia + ib)  # (4)
        return {"ia": ia, "ib": ib, "vbg": vbg, "vref": vref, "vbe1": v1, "vbe2": vbe2(ib)}

    def vref(self, temp_c, code, vos=None, pert=None):
        return self.solve(temp_c, code, vos, pert)["vref"]

    def loop_gain_inv(self, temp_c, code):
        """1/beta_loop = dVREF/dVos at (T, code): what a residual offset moves VREF by."""
        d = 1e-5
        return (self.vref(temp_c, code, self.vos + d) - self.vref(temp_c, code, self.vos - d)) / (2 * d)

    def trim_continuous(self, target_v, t_trim_c, pert=None, vos=None):
        """The non-integer code at which VREF(t_trim) meets target_v (a trim without quantisation)."""
        lo, hi = 0.0, 63.0
        vlo = self.vref(t_trim_c, lo, vos, pert) - target_v
        vhi = self.vref(t_trim_c, hi, vos, pert) - target_v
        if not (vlo < 0 < vhi):
            raise ModelError("target %.5f V outside the ladder's range at %g C" % (target_v, t_trim_c))
        for _ in range(60):
            mid = 0.5 * (lo + hi)
            if self.vref(t_trim_c, mid, vos, pert) < target_v:
                lo = mid
            else:
                hi = mid
        return 0.5 * (lo + hi)


# ---- the budget --------------------------------------------------------------------------------------------------
BUDGET_TEMPS = (-40.0, 125.0)


def _trimmed(model, temps, target, t_trim, pert=None, vos=None):
    code = model.trim_continuous(target, t_trim, pert, vos)
    return code, [model.vref(t, code, vos, pert) for t in temps]


def budget_rows(model, params, target, t_trim, temps=BUDGET_TEMPS, offset_rms_v=None):
    """The budget's rows: (kind, source, kit figure, [change of the trimmed VREF at each of temps, volts]) for a
    one-sigma move of each source, the model re-trimmed (continuous trim at t_trim to target) each time. kind is
    'mismatch' (drawn apart in every part: what the trim row's mismatch samples hold), 'spread' (the kit's process
    spread, alike in every device of a part) or 'offset'. The kit's figures come from params['kit'], which the
    bench reads from the kit's model files."""
    kit, w = _sec(params, "kit")
    _, base = _trimmed(model, temps, target, t_trim)

    def moved(pert=None, vos=None, pert_at=None):
        """Trimmed VREF(T) less the nominal; pert_at(T) gives a temperature-dependent perturbation."""
        p0 = pert_at(t_trim) if pert_at else pert
        code = model.trim_continuous(target, t_trim, p0, vos)
        return [model.vref(t, code, vos, pert_at(t) if pert_at else pert) - b for t, b in zip(temps, base)]

    rows = []
    s_is = _num(kit, "pnp_is_sigma", w, lo=0)
    s_bf = _num(kit, "pnp_bf_sigma", w, lo=0)
    xti_kit = _num(kit, "pnp_xti", w)
    tnom_k = _num(kit, "pnp_tnom_c", w) + T_KELVIN

    def tied(key, sig):
        # the kit's XTI = XTI0 (1 + mm_is): a group's mean mm_is eps moves ln Is(T) by eps (1 + XTI0 ln(T/TNOM))
        return lambda t: {key: sig * (1.0 + xti_kit * math.log((t + T_KELVIN) / tnom_k))}

    for grp, n, key in (("Q1", model.n1, "ln_is1"), ("Q2", model.n2, "ln_is2")):
        sig = s_is / math.sqrt(n)
        rows.append(("mismatch", "pnp Is mismatch, XTI tied to it (%s, %d units)" % (grp, n),
                     "mm_is %.3g %% a unit" % (s_is * 100), moved(pert_at=tied(key, sig))))
    for grp, n, key in (("Q1", model.n1, "k_beta1"), ("Q2", model.n2, "k_beta2")):
        sig = s_bf / math.sqrt(n)
        rows.append(("mismatch", "pnp beta mismatch (%s, %d units)" % (grp, n), "mm_bf %.3g %% a unit" % (s_bf * 100),
                     moved({key: 1.0 - sig})))
    rs, wr = _sec(kit, "res_groups", w)
    for name in ("r1", "r2a", "r2b", "r3", "r4", "rnet"):
        g, wg = _sec(rs, name, wr)
        sig = _num(g, "sigma", wg, lo=0)
        rows.append(("mismatch", "resistor mismatch, %s" % name.upper(),
                     "%.3g %% (%s)" % (sig * 100, g.get("about", "")), moved({name: sig})))
    sf = _num(kit, "tap_fraction_sigma", w, lo=0)
    rows.append(("mismatch", "resistor mismatch, the string's tap", "tap fraction %.3g ppm" % (sf * 1e6),
                 moved({"f": sf})))
    # the kit's process spreads, one part's devices alike: Is of all units; the poly body's sheet resistance and
    # the heads, which move each group by its own head or body share
    sp_is = _num(kit, "spread_is", w, lo=0)
    rows.append(("spread", "saturation-current spread (all units)", "sw_rdp %.3g %%" % (sp_is * 100),
                 moved({"ln_is1": -math.log(1 + sp_is), "ln_is2": -math.log(1 + sp_is)})))
    for key, label in (("spread_rs", "resistor spread, poly body (sheet)"), ("spread_head", "resistor spread, heads")):
        sp = _num(kit, key, w, lo=0)
        pert = {}
        for name in ("r1", "r2a", "r2b", "r3", "r4", "rnet"):
            hf = _num(rs[name], "head_fraction", wr + "." + name, lo=0, hi=1)
            pert[name] = sp * (hf if key == "spread_head" else 1.0 - hf)
        rows.append(("spread", label, "%.3g %%" % (sp * 100), moved(pert)))
    if offset_rms_v is not None:
        rows.append(("offset", "residual chopped offset (times 1/beta)", "%.2f uV rms, offset row's samples"
                     % (offset_rms_v * 1e6), moved(vos=model.vos + offset_rms_v)))
    return rows, base


def budget_table(model, params, target, t_trim, trim_samples=None, offset_rms_v=None):
    """The budget as a markdown table, beside the trim row's mismatch samples when given."""
    temps = BUDGET_TEMPS
    rows, base = budget_rows(model, params, target, t_trim, temps, offset_rms_v)
    lines = ["| error source | kind | kit figure (a unit, or the group) | sigma at %g C (mV) | sigma at %g C (mV) |"
             % temps, "|---|---|---|---|---|"]
    sums = {"mismatch": [0.0, 0.0], "spread": [0.0, 0.0], "offset": [0.0, 0.0]}
    for kind, name, fig, s in rows:
        # a '|' in a kit figure's words (a parallel pair) would open a new column of the markdown table
        lines.append("| %s | %s | %s | %.3f | %.3f |" % (name, kind, fig.replace("|", "\\|"), abs(s[0]) * 1e3,
                                                          abs(s[1]) * 1e3))
        sums[kind] = [a + b * b for a, b in zip(sums[kind], s)]
    # quantisation: the kept code within half a step of the continuous one, uniform: sigma step / sqrt(12)
    c0 = min(int(model.trim_continuous(target, t_trim)), 62)
    q = [(model.vref(t, c0 + 1) - model.vref(t, c0)) / math.sqrt(12.0) for t in temps]
    lines.append("| trim quantisation, uniform over one code | mismatch | step %.3f mV at %g C | %.3f | %.3f |"
                 % ((model.vref(t_trim, c0 + 1) - model.vref(t_trim, c0)) * 1e3, t_trim, q[0] * 1e3, q[1] * 1e3))
    sums["mismatch"] = [a + b * b for a, b in zip(sums["mismatch"], q)]
    mm = [math.sqrt(x) for x in sums["mismatch"]]
    allv = [math.sqrt(a + b + c) for a, b, c in zip(sums["mismatch"], sums["spread"], sums["offset"])]
    lines.append("| **mismatch and quantisation, root sum of squares** | | | **%.3f** | **%.3f** |"
                 % (mm[0] * 1e3, mm[1] * 1e3))
    lines.append("| **all sources, root sum of squares** | | | **%.3f** | **%.3f** |" % (allv[0] * 1e3, allv[1] * 1e3))
    sysv = [b - VREF_NOM_V for b in base]
    lines.append("| curvature: nominal trimmed error (systematic, signed) | | | %+.3f | %+.3f |"
                 % (sysv[0] * 1e3, sysv[1] * 1e3))
    worst = max(abs(s) + 3 * g for s, g in zip(sysv, allv))
    lines.append("| **predicted inaccuracy, curvature + 3 sigma (all sources)** | | | %.3f %% | |"
                 % (worst / VREF_NOM_V * 100))
    if trim_samples:
        for t in temps:
            vals = [s[t] for s in trim_samples if t in s]
            if len(vals) >= 2:
                m = sum(vals) / len(vals)
                sd = math.sqrt(sum((v - m) ** 2 for v in vals) / (len(vals) - 1))
                lines.append("| trim row, %d mismatch samples at %g C: mean error (signed) / sigma (mV), "
                             "transistors | | | %+.3f / %.3f | |" % (len(vals), t, (m - VREF_NOM_V) * 1e3, sd * 1e3)
                             if t == temps[0] else
                             "| trim row, %d mismatch samples at %g C: mean error (signed) / sigma (mV), "
                             "transistors | | | | %+.3f / %.3f |" % (len(vals), t, (m - VREF_NOM_V) * 1e3, sd * 1e3))
        inacc = [s["inaccuracy_pct"] for s in trim_samples if "inaccuracy_pct" in s]
        if inacc:
            lines.append("| trim row, %d samples: inaccuracy, transistors | | | %.3f to %.3f %% | |"
                         % (len(inacc), min(inacc), max(inacc)))
    return "\n".join(lines)


def _sample_logs(folder, name):
    """The logs called name under folder; where signoff's mismatch-sample folders (CORNER_sample_N) are among them,
    those only, so that the nominal corners of a whole run stay out of a spread of samples."""
    paths = sorted(Path(folder).rglob(name))
    samples = [p for p in paths if re.search(r"_sample_\d+$", p.parent.name)]
    return samples or paths


def read_trim_logs(folder):
    """The trim row's samples from the command.log files of a `trim` run (signoff's run folders): for each log,
    VREF at the kept code at each temperature (the last reading there) and the printed inaccuracy_pct. A log
    with a kept code but no readings at it, or no figure, is refused."""
    out = []
    paths = _sample_logs(folder, "command.log")
    if not paths:
        raise ModelError("no command.log under %s" % folder)
    rd = re.compile(r"code (\d+) at (-?[0-9.]+) C[^:]*: VREF ([0-9.]+) V")
    for p in paths:
        text = p.read_text(errors="replace")
        m = re.search(r"kept code (\d+)", text)
        fig = re.search(r"(?m)^inaccuracy_pct = ([-+0-9.eE]+)\s*$", text)
        if not m:
            continue
        if not fig:
            raise ModelError("%s: a kept code but no inaccuracy_pct" % p)
        code = int(m.group(1))
        sample = {"inaccuracy_pct": float(fig.group(1))}
        for c, t, v in rd.findall(text):                 # in order: a continued reading overwrites its first
            if int(c) == code:
                sample[float(t)] = float(v)
        if len(sample) < 3:
            raise ModelError("%s: no readings at the kept code %d" % (p, code))
        out.append(sample)
    if not out:
        raise ModelError("no trim log with a kept code under %s" % folder)
    return out


def read_offset_logs(folder):
    """The offset row's samples (residual_uv, the magnitude of mean(SA - SB) of each sample) from the post.log files
    of an `offset` run (where its post script prints the figure; run.log where there is none): their rms, in
    volts."""
    vals = []
    for p in _sample_logs(folder, "post.log") or _sample_logs(folder, "run.log"):
        m = re.findall(r"(?m)^residual_uv = ([-+0-9.eE]+)\s*$", p.read_text(errors="replace"))
        vals += [float(x) for x in m]
    if not vals:
        raise ModelError("no residual_uv figure in any post.log or run.log under %s" % folder)
    return math.sqrt(sum(v * v for v in vals) / len(vals)) * 1e-6, len(vals)


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(prog="python3 -m tunref.model", description=__doc__.split("\n")[0])
    ap.add_argument("--budget", metavar="PARAMS_FILE", required=True, help="model_params.json of a model run")
    ap.add_argument("--trim-logs", metavar="DIR", help="a trim run's folders (command.log files), optional")
    ap.add_argument("--offset-logs", metavar="DIR", help="an offset run's folders (run.log files), optional")
    ap.add_argument("--target", type=float, default=None, help="trim target in V (default: tunref.trim's)")
    a = ap.parse_args(argv)
    try:
        from tunref import trim
        model = Model.from_file(a.budget)
        params = json.loads(Path(a.budget).read_text())
        samples = read_trim_logs(a.trim_logs) if a.trim_logs else None
        off = read_offset_logs(a.offset_logs)[0] if a.offset_logs else None
        target = a.target if a.target is not None else trim.TARGET_V
        print(budget_table(model, params, target, model.t0_c, samples, off))
    except ModelError as e:
        print("model FAILED: %s" % e, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
