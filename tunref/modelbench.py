"""The `model` bench: the model's parameters from block runs at the corner, then the model against the
transistors on trimmed VREF(T) (the specification's model row; design review R23).

Run as `python3 -m tunref.modelbench` (signoff's `model` bench, from the project root, cell = the drawn blocks):

  1. block runs, each its own ngspice deck in $SIGNOFF_DIR through $SIGNOFF_HEADER and $SIGNOFF_NETLIST:
     - model_pnp: one pnp unit (the core's own unit, named from the drawn core's netlist) at 11 emitter currents
       from 0.03 to 1.7 uA, every 5 C from t_min to t_max (operating points): terminal and internal Vbe, Ic, Ib;
     - model_core: the drawn core with its ports held (VREF 1.25 V, TTOP 0 V, TBOT 0.7 V, SA -0.4 V, so that Q1
       is off and all of R2a's current leaves through R5 and SA), every 5 C: R1, R2a, R2b, R3, R4 from its inner
       nodes (VBG, SAI, E2) and the port currents;
     - model_trim: the trim cell (spice/tunref_trim.spice, as the trim bench includes it) carrying 2.7 uA from
       TTOP to TBOT at 0.66 V: Rnet every 5 C at code 32, and the tap's fraction of the drop at all 64 codes at
       t_trim;
     and the kit's mismatch figures, read from the model files that $SIGNOFF_HEADER includes. The fits (module
     functions below) turn them into the model's parameters, `model_params.json` in $SIGNOFF_DIR.
  2. the product's trim search (tunref.trim.search on tunref.trim.Bench, the whole loop at transistor level,
     chopped transients) at t_trim; the kept code's residual offset mean(SA - SB) over the reading's window at
     t_trim goes into the parameters as the loop's Vos; then VREF at the kept code at COMPARE_TEMPS.
  3. the model (tunref.model) at the transistors' kept code at the same temperatures (R23: no second rounding),
     and the model's own search (tunref.trim.search on the model) at t_trim;
  4. model_ideal: the drawn core and the trim cell at the kept code with an ideal amplifier (the bow bench's
     servo), at the same temperatures: it tells the model's own error (its equations and fits) from the loop's
     (the residual offset's change with temperature, the choppers' leakage), which the model holds constant;
  5. the budget (tunref.model.budget_table) with the kit's mismatch figures, printed as a markdown table.

Figures (the row's and others, each under its own name):
  max_err_mv        max |VREF_model(T) - VREF_transistors(T)| at the transistors' kept code (the model row)
  code_transistors  the trim search's code on transistors
  code_model        the same search's code on the model
  model_same_code   1 if they agree, else 0
  model_vs_ideal_max_mv  max |VREF_model(T) - VREF_ideal-amplifier core(T)| at the same code and temperatures
Cost at tt (`signoff sim build/scratch/model.toml model --corner tt`, two runs on this machine, other work sharing
it): ngspice analysis 221.6 and 186.3 s over 24 runs (user time of the whole command 267 and 226 s); in the first,
the trim search (4 readings and their operating points at t_trim) about 100 s, each further temperature about 19 s
(a warm reading and the frozen loop's operating point), the block runs about 10 s.
Any failed simulation, fit or unreadable parameter exits non-zero with the reason and no figure.
"""

import json
import math
import os
import re
import sys
from pathlib import Path

from tunref import model as mdl
from tunref import trim
from tunref.measure import BenchFailure, read_wrdata, run_ngspice, window_mean

NGSPICE = "ngspice"
# log lines that void a block run even when ngspice exits 0
NGSPICE_FAULTS = (r"(?im)^\s*error\b", r"(?i)singular matrix", r"(?i)simulation\(s\) aborted",
                  r"(?i)no convergence", r"(?i)could not find")
PNP_CURRENTS_A = [0.03e-6 * (1.7 / 0.03) ** (k / 10.0) for k in range(11)]   # 0.03..1.7 uA, x1.5 steps:
# Q2's units run at 0.05..0.1 uA and Q1's at 0.45..0.95 uA over -40..125 C (a leg 2.73 uA at tt, 27 C)
TEMP_STEP_C = 5.0
CORE_HOLD = {"vref": 1.25, "ttop": 0.0, "tbot": 0.7, "sa": -0.4}   # V; SA below ground keeps Q1 off
TRIM_LEG_A = 2.7e-6          # the Q2 leg's current at tt (core_ideal: 2.73 uA), through the trim cell
TRIM_TBOT_V = 0.66           # TBOT's voltage in the core (E2 + Ib R1) at tt: the tree's switches as in the product
# Temperatures of the comparison (transistors at the kept code): t_min, t_trim, the bow's peak, t_max as the trim
# bench reads them, and 0, 60 and 90 C between; read in this order so that each warm reading starts next to the
# one before it.
EXTRA_TEMPS = (60.0, 90.0, 0.0)


class BenchError(Exception):
    """A block run, a fit or a reading that gives no trustworthy parameter."""


# ---- least squares (no numpy needed) ---------------------------------------------------------------------------
def lstsq(rows, y):
    """Least-squares solution of rows . x = y by modified Gram-Schmidt (columns scaled first). Returns (x, rms
    residual)."""
    m, n = len(rows), len(rows[0])
    if m < n:
        raise BenchError("least squares with %d points for %d unknowns" % (m, n))
    cols = [[r[j] for r in rows] for j in range(n)]
    scale = [math.sqrt(sum(c * c for c in col)) or 1.0 for col in cols]
    q = [[c / s for c in col] for col, s in zip(cols, scale)]
    rr = [[0.0] * n for _ in range(n)]
    for j in range(n):
        for i in range(j):
            d = sum(a * b for a, b in zip(q[i], q[j]))
            rr[i][j] = d
            q[j] = [b - d * a for a, b in zip(q[i], q[j])]
        nrm = math.sqrt(sum(b * b for b in q[j]))
        if nrm < 1e-12:
            raise BenchError("least squares: the columns are dependent")
        rr[j][j] = nrm
        q[j] = [b / nrm for b in q[j]]
    qty = [sum(a * b for a, b in zip(q[j], y)) for j in range(n)]
    x = [0.0] * n
    for j in reversed(range(n)):
        x[j] = (qty[j] - sum(rr[j][k] * x[k] for k in range(j + 1, n))) / rr[j][j]
    x = [a / s for a, s in zip(x, scale)]
    res = [yy - sum(a * b for a, b in zip(r, x)) for r, yy in zip(rows, y)]
    return x, math.sqrt(sum(e * e for e in res) / m)


def fit_resistor(temps, values, t0):
    """R(T) = R0 (1 + tc1 dT + tc2 dT^2): returns ({r0, tc1, tc2}, largest relative residual)."""
    x, _ = lstsq([[1.0, t - t0, (t - t0) ** 2] for t in temps], values)
    fit = {"r0": x[0], "tc1": x[1] / x[0], "tc2": x[2] / x[0]}
    worst = max(abs(v - x[0] - x[1] * (t - t0) - x[2] * (t - t0) ** 2) / v for t, v in zip(temps, values))
    return fit, worst


def fit_pnp(points, t0):
    """The unit's parameters (tunref.model.Pnp) from points [(T, Ie, Vbe terminal, Vbe internal, Ic, Ib)].

    1. RB, RE: Vbe_terminal - Vbe_internal = RB Ib + RE Ie over all points.
    2. at each T: Vbe_internal = a ln Ic + b + h Ic  ->  N_T Vt = a, Rhi_T = h.
    3. N(T) and Rhi(T) quadratic in dT; then at each T, ln Is_T from Vbe at the middle current with N(T) and
       Rhi(T) as fitted; then ln Is_T = ln IS0 + XTI ln(T/T0) + EG (T/T0 - 1)/Vt (linear in ln IS0, XTI, EG).
    4. at each T: 1/beta = Ib/Ic = A_T + B_T (Ic/1uA)^p, p common (golden-section search); then
       ln A_T = -ln BF0 - XTB ln(T/T0) and ln B_T = ln KL0 + a ln(T/T0) + c (T/T0 - 1)/Vt.
    Returns (params, quality) with quality the largest Vbe and 1/beta residuals of the whole fit."""
    t0k = t0 + mdl.T_KELVIN
    x, _ = lstsq([[p[5], p[1]] for p in points], [p[2] - p[3] for p in points])
    rb, re_ = x
    by_t = {}
    for p in points:
        by_t.setdefault(p[0], []).append(p)
    temps = sorted(by_t)
    if len(temps) < 5:
        raise BenchError("pnp fit: %d temperatures, need at least 5" % len(temps))
    nvals, hvals = [], []
    for t in temps:
        pts = by_t[t]
        (a, b, h), _ = lstsq([[math.log(p[4]), 1.0, p[4]] for p in pts], [p[3] for p in pts])
        nvals.append(a / mdl.vt(t))
        hvals.append(h)
    (c0, c1, c2), _ = lstsq([[1.0, t - t0, (t - t0) ** 2] for t in temps], nvals)
    (h0, h1, h2), _ = lstsq([[1.0, t - t0, (t - t0) ** 2] for t in temps], hvals)

    def n_of(t):
        return c0 + c1 * (t - t0) + c2 * (t - t0) ** 2

    def h_of(t):
        return h0 + h1 * (t - t0) + h2 * (t - t0) ** 2

    lnis = []
    for t in temps:
        pts = by_t[t]
        mid = pts[len(pts) // 2]
        lnis.append(math.log(mid[4]) - (mid[3] - h_of(t) * mid[4]) / (n_of(t) * mdl.vt(t)))
    (l0, xti, eg), _ = lstsq([[1.0, math.log((t + mdl.T_KELVIN) / t0k),
                               ((t + mdl.T_KELVIN) / t0k - 1.0) / mdl.vt(t)] for t in temps], lnis)

    def beta_fit(p):
        ab, sse = [], 0.0
        for t in temps:
            pts = by_t[t]
            (a, b), r = lstsq([[1.0, (q[4] / 1e-6) ** p] for q in pts], [q[5] / q[4] for q in pts])
            ab.append((a, b))
            sse += r * r * len(pts)
        return sse, ab

    lo, hi = -1.0, 0.0
    g = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        m1, m2 = hi - g * (hi - lo), lo + g * (hi - lo)
        if beta_fit(m1)[0] < beta_fit(m2)[0]:
            hi = m2
        else:
            lo = m1
    p = 0.5 * (lo + hi)
    _, ab = beta_fit(p)
    if any(not (a > 0 and b > 0) for a, b in ab):
        raise BenchError("pnp fit: 1/beta = A + B Ic^p gave a non-positive term at some temperature")
    lr = [math.log((t + mdl.T_KELVIN) / t0k) for t in temps]
    (la, xtb), _ = lstsq([[1.0, -x] for x in lr], [math.log(a) for a, _ in ab])
    (lk, ka, kc), _ = lstsq([[1.0, x, ((t + mdl.T_KELVIN) / t0k - 1.0) / mdl.vt(t)] for x, t in zip(lr, temps)],
                            [math.log(b) for _, b in ab])
    params = {"is0": math.exp(l0), "xti": xti, "eg": eg, "n0": c0, "n1": c1 / c0, "n2": c2 / c0,
              "rhi0": h0, "rhi1": h1, "rhi2": h2, "rb": rb, "re": re_, "bf0": math.exp(-la), "xtb": xtb,
              "kl0": math.exp(lk), "kl_a": ka, "kl_c": kc, "p": p}
    q = mdl.Pnp(params, "pnp", t0)
    dv = max(abs(q.vbe(pt[0], pt[1]) - pt[2]) for pt in points)
    db = max(abs(q.inv_beta(pt[0], pt[4]) - pt[5] / pt[4]) for pt in points)
    return params, {"vbe_max_residual_v": dv, "inv_beta_max_residual": db}


# ---- the kit's mismatch figures ----------------------------------------------------------------------------------
def _grab(text, pattern, what, path):
    m = re.search(pattern, text, re.M)
    if not m:
        raise BenchError("the kit's %s not found in %s" % (what, path))
    return float(m.group(1))


def kit_figures(header_path, unit_model, res_groups_geom):
    """The kit's mismatch and spread figures, read from the model files that the corner's header includes:
    models_global.spice (sw_mm_* sigmas), models_bjt.spice (the unit's mm_is and mm_bf factors, XTI tied to
    mm_is, tref), models_resistors.spice (res_high_po: head and body mismatch, rhead_ps, leff, the body's width
    offset), parameters_res_nom.spice (the sheet resistance); process spreads from models_global.spice's
    'vary' notes. res_groups_geom: {group: (units, w, l)}."""
    text = Path(header_path).read_text(errors="replace")
    inc = re.findall(r"(?im)^\s*\.include\s+(\S+)", text)

    def find(name):
        for p in inc:
            if p.endswith(name):
                return Path(p)
        raise BenchError("the header %s includes no %s" % (header_path, name))

    mf = re.search(r"(?im)^\s*\.param\s+mismatch_factor\s*=\s*([0-9.eE+-]+)", text)
    mfac = float(mf.group(1)) if mf else 1.0
    glob = find("models_global.spice")
    gt = glob.read_text(errors="replace")
    s_is_raw = _grab(gt, r"sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is\s*=\s*([0-9.eE+-]+)", "pnp Is mismatch", glob)
    s_bf_raw = _grab(gt, r"sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_bf\s*=\s*([0-9.eE+-]+)", "pnp BF mismatch", glob)
    s_body = _grab(gt, r"sw_mm_sky130_fd_pr__res_high_po\s*=\s*([0-9.eE+-]+)", "res_high_po mismatch", glob)
    s_head = _grab(gt, r"sw_mm_sky130_fd_pr__res_generic_po_head\s*=\s*([0-9.eE+-]+)", "poly head mismatch", glob)
    sp_rdp = _grab(gt, r"vary\s+sw_rdp\s+dist=gauss\s+std=([0-9.]+)", "sw_rdp spread", glob) / 100
    sp_head = _grab(gt, r"vary\s+sw_poly_head_res\s+dist=gauss\s+std=([0-9.]+)", "head spread", glob) / 100
    sp_rs = _grab(gt, r"vary\s+sw_sky130_fd_pr__res_high_po_rs\s+dist=gauss\s+std=([0-9.]+)", "rs spread",
                  glob) / 100
    bjt = find("models_bjt.spice")
    bt = bjt.read_text(errors="replace")
    m = re.search(r"(?is)\.subckt\s+%s\b(.*?)\.ends" % re.escape(unit_model), bt)
    if not m:
        raise BenchError("%s holds no subcircuit %s" % (bjt, unit_model))
    body = m.group(1)
    k_is = _grab(body, r"mm_is\s*=\s*\{\s*([0-9.]+)\s*\*\s*sw_mm_\S+_is", "the unit's mm_is factor", bjt)
    k_bf = _grab(body, r"mm_bf\s*=\s*\{\s*([0-9.]+)\s*\*\s*sw_mm_\S+_bf", "the unit's mm_bf factor", bjt)
    xti = _grab(body, r"xti\s*=\s*'\s*([0-9.]+)\s*\*\s*\(\s*1\s*\+\s*mm_is\s*\)", "XTI tied to mm_is", bjt)
    tnom = _grab(body, r"tref\s*=\s*([0-9.]+)", "tref", bjt)
    res = find("models_resistors.spice")
    rt = res.read_text(errors="replace")
    m = re.search(r"(?is)\.subckt\s+sky130_fd_pr__res_high_po\s(.*?)\.ends", rt)
    if not m:
        raise BenchError("%s holds no sky130_fd_pr__res_high_po" % res)
    rb = m.group(1)
    rhead_ps = _grab(rb, r"rhead_ps\s*=\s*([0-9.]+)", "rhead_ps", res)
    dw = _grab(rb, r"rbody_dw\s*=\s*\{\s*([-0-9.]+)", "rbody_dw", res)
    dl = _grab(rb, r"leff\s*=\s*\{\s*l\s*\+\s*([0-9.]+)", "leff", res)
    hw = _grab(rb, r"rhead\s+\S+\s+\S+\s+rhead_model\s+w\s*=\s*\{\s*weff\s*\+\s*([0-9.]+)", "head width", res)
    if not re.search(r"res_generic_po_head\*mismatch_factor\*MC_MM_SWITCH\*AGAUSS\(0,1.0,1\)/sqrt\(w\*mult\)", rb) \
            or not re.search(r"res_high_po\*mismatch_factor\*MC_MM_SWITCH\*AGAUSS\(0,1.0,1\)/sqrt\(w\*l\*mult\)", rb):
        raise BenchError("%s: res_high_po's mismatch is not the 1/sqrt(w) head, 1/sqrt(w l) body form read here"
                         % res)
    rnom = find("parameters_res_nom.spice") if any(p.endswith("parameters_res_nom.spice") for p in inc) else None
    rs = _grab(rnom.read_text(), r"sw_sky130_fd_pr__res_high_po_rs\s*=\s*\{\s*([0-9.]+)", "sheet resistance",
               rnom) if rnom else 325.0
    groups = {}
    for g, (n, w, l) in res_groups_geom.items():
        weff = w + dw
        r_head = rhead_ps / (weff + hw)
        r_body = rs * (l + dl) / weff
        sh = s_head * mfac / math.sqrt(w)
        sb = s_body * mfac / math.sqrt(w * l)
        su = math.sqrt((r_head * sh) ** 2 + (r_body * sb) ** 2) / (r_head + r_body)
        groups[g] = {"units": n, "w": w, "l": l, "unit_sigma": su, "sigma": su / math.sqrt(n),
                     "head_fraction": r_head / (r_head + r_body),
                     "about": "%d units w %g l %g" % (n, w, l)}
    return {
        "pnp_is_sigma": k_is * s_is_raw * mfac, "pnp_bf_sigma": k_bf * s_bf_raw * mfac, "pnp_xti": xti,
        "pnp_tnom_c": tnom, "res_body_sigma_um": s_body * mfac, "res_head_sigma_um": s_head * mfac,
        "spread_is": sp_rdp, "spread_rs": sp_rs, "spread_head": sp_head, "res_groups": groups,
        "sources": {
            "pnp": "%s: %s mm_is = %g * sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is, mm_bf = %g * "
                   "sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_bf, xti = %g * (1 + mm_is), tref %g; %s: those "
                   "sw_mm values %g and %g" % (bjt, unit_model, k_is, k_bf, xti, tnom, glob, s_is_raw, s_bf_raw),
            "res": "%s: sky130_fd_pr__res_high_po body sw_mm_sky130_fd_pr__res_high_po %g / sqrt(w l), head "
                   "sw_mm_sky130_fd_pr__res_generic_po_head %g / sqrt(w) (%s), rhead_ps %g, leff l + %g; sheet "
                   "%g ohm (%s)" % (res, s_body, s_head, glob.name, rhead_ps, dl, rs,
                                    rnom.name if rnom else "default"),
            "spread": "%s 'vary' notes: sw_rdp %g %%, sw_poly_head_res %g %%, sw_sky130_fd_pr__res_high_po_rs %g %%"
                      % (glob, sp_rdp * 100, sp_head * 100, sp_rs * 100)},
    }


def resistor_groups(root):
    """{group: (units, w, l)} of the ratio resistors and the trim network, from the cells' schematics (instance
    names xr1_u*, xr2a_u*, ..., xrsh_u*, xrs_u*)."""
    out = {}
    for cell, names in (("tunref_core", ("r1", "r2a", "r2b", "r3", "r4")), ("tunref_trim", ("rsh", "rs"))):
        text = (Path(root) / "spice" / (cell + ".spice")).read_text()
        for g in names:
            hits = re.findall(r"(?im)^x%s_u\d+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__res_high_po\s+w=(\S+)\s+l=(\S+)"
                              % g, text)
            if not hits or len(set(hits)) != 1:
                raise BenchError("spice/%s.spice: group %s has %s unit sizes" % (cell, g, len(set(hits)) or "no"))
            out[g] = (len(hits), float(hits[0][0]), float(hits[0][1]))
    return out


# ---- block runs --------------------------------------------------------------------------------------------------
class Blocks:
    """Writes and runs the block decks in the run folder; counts ngspice's analysis time."""

    def __init__(self, root, workdir, header, netlist, env):
        self.root, self.workdir, self.header, self.netlist, self.env = Path(root), Path(workdir), header, netlist, env
        self.cpu_s, self.runs = 0.0, 0

    def temps(self):
        t, out = self.env["t_min"], []
        while t <= self.env["t_max"] + 1e-9:
            out.append(round(t, 6))
            t += TEMP_STEP_C
        if self.env["t_trim"] not in out:
            out.append(self.env["t_trim"])
        return sorted(out)

    def run(self, name, text, temps):
        deck = self.workdir / (name + ".sp")
        r = run_ngspice(deck, text, self.workdir, NGSPICE_FAULTS, NGSPICE)
        self.cpu_s += r.cpu_s
        self.runs += 1
        if r.failure():
            raise BenchError(r.failure())
        for t in temps:
            if not any(abs(s - t) < 1e-6 for s in r.temps):
                raise BenchError("%s: no analysis ran at %g C (see %s)" % (deck.name, t, r.log.name))
        return r.text

    @staticmethod
    def values(log, marker):
        """{(tag fields): {name: value}} from 'MARKER tag...' lines followed by ngspice 'name = value' prints."""
        out, key = {}, None
        for line in log.splitlines():
            m = re.match(r"\s*%s\s+(.*)$" % marker, line)
            if m:
                key = tuple(float(x) for x in m.group(1).split())
                out[key] = {}
                continue
            m = re.match(r"\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$", line)
            if m and key is not None:
                out[key][m.group(1)] = float(m.group(2))
        return out

    def head(self, title, cells=True):
        lines = ["* %s (written by tunref.modelbench), corner %s" % (title, self.env["corner"]),
                 ".include %s" % self.header]
        if cells:
            lines.append(".include %s" % self.netlist)
        return lines

    def pnp(self, unit_model):
        temps = self.temps()
        lines = self.head("model bench: one pnp unit at 11 emitter currents, -40..125 C", cells=False)
        lines.append("* %s, base and collector at ground as in the core; each unit its own current" % unit_model)
        for k, i in enumerate(PNP_CURRENTS_A):
            lines += ["xq%d c%d b%d e%d %s" % (k, k, k, k, unit_model), "ie%d 0 e%d dc %.6g" % (k, k, i),
                      "vb%d b%d 0 dc 0" % (k, k), "vc%d c%d 0 dc 0" % (k, k)]
        dev = "q.xq%d." + "q" + unit_model.lower()
        lines += [".control", "set num_threads=1", "set numdgt=12", "option reltol=1e-6 abstol=1e-16 vntol=1e-10"]
        for t in temps:
            lines += ["option temp=%g" % t, "op"]
            for k, i in enumerate(PNP_CURRENTS_A):
                lines += ["let ve = v(e%d)" % k, "let vi = @%s[vbe]" % (dev % k),
                          "let ic = i(vc%d)" % k, "let ib = i(vb%d)" % k,
                          "echo pnp_point %g %d %.9g" % (t, k, i), "print ve vi ic ib"]
            lines.append("destroy all")
        lines += ["rusage time", ".endc", ".end"]
        log = self.run("model_pnp", "\n".join(lines) + "\n", temps)
        vals = self.values(log, "pnp_point")
        pts = []
        for t in temps:
            for k, i in enumerate(PNP_CURRENTS_A):
                v = vals.get((t, float(k), float("%.9g" % i)))
                if not v or any(n not in v for n in ("ve", "vi", "ic", "ib")):
                    raise BenchError("model_pnp: no values at %g C, current %d (see model_pnp.log)" % (t, k))
                if not (v["ic"] > 0 and v["ib"] > 0 and abs(v["ic"] + v["ib"] - i) < 1e-3 * i):
                    raise BenchError("model_pnp: at %g C, %.3g A: Ic %g + Ib %g is not the emitter current"
                                     % (t, i, v["ic"], v["ib"]))
                pts.append((t, i, v["ve"], v["vi"], v["ic"], v["ib"]))
        return pts

    def core(self):
        temps = self.temps()
        h = CORE_HOLD
        lines = self.head("model bench: the drawn core with its ports held, -40..125 C")
        lines += ["xcore vref sa ttop tbot 0 tunref_core",
                  "vvref vref 0 dc %g" % h["vref"], "vttop ttop 0 dc %g" % h["ttop"],
                  "vtbot tbot 0 dc %g" % h["tbot"], "vsa sa 0 dc %g" % h["sa"],
                  ".control", "set num_threads=1", "set numdgt=12", "option reltol=1e-6 abstol=1e-16 vntol=1e-10"]
        for t in temps:
            lines += ["option temp=%g" % t, "op",
                      "let vbg = v(xcore.vbg)", "let sai = v(xcore.sai)", "let e2 = v(xcore.e2)",
                      "let i_vref = -i(vvref)", "let i_ttop = i(vttop)", "let i_tbot = -i(vtbot)",
                      "let i_sa = i(vsa)", "echo core_point %g" % t,
                      "print vbg sai e2 i_vref i_ttop i_tbot i_sa", "destroy all"]
        lines += ["rusage time", ".endc", ".end"]
        log = self.run("model_core", "\n".join(lines) + "\n", temps)
        vals = self.values(log, "core_point")
        out = {k: [] for k in ("r1", "r2a", "r2b", "r3", "r4", "r5")}
        for t in temps:
            v = vals.get((t,))
            names = ("vbg", "sai", "e2", "i_vref", "i_ttop", "i_tbot", "i_sa")
            if not v or any(n not in v for n in names):
                raise BenchError("model_core: no values at %g C (see model_core.log)" % t)
            i_r4 = v["i_vref"] - v["i_ttop"] - v["i_sa"]
            if not (v["sai"] < 0.05 and v["e2"] > 0.3 and min(v["i_ttop"], v["i_tbot"], v["i_sa"], i_r4) > 0):
                raise BenchError("model_core: at %g C the held core is not as the bench assumes (SAI %g V, E2 %g V)"
                                 % (t, v["sai"], v["e2"]))
            out["r3"].append((h["vref"] - v["vbg"]) / v["i_vref"])
            out["r2b"].append((v["vbg"] - h["ttop"]) / v["i_ttop"])
            out["r1"].append((h["tbot"] - v["e2"]) / v["i_tbot"])
            out["r2a"].append((v["vbg"] - v["sai"]) / v["i_sa"])
            out["r5"].append((v["sai"] - h["sa"]) / v["i_sa"])
            out["r4"].append(v["vbg"] / i_r4)
        return temps, out

    def trim_cell(self):
        temps = self.temps()
        t_trim = self.env["t_trim"]
        vdd = self.env["vdd"]
        lines = self.head("model bench: the trim cell carrying the Q2 leg's current", cells=False)
        lines += [".include %s" % (self.root / "spice" / "tunref_trim.spice"),
                  "xtrim ttop tbot sb t0 t1 t2 t3 t4 t5 vdd 0 tunref_trim",
                  "vvdd vdd 0 dc %g" % vdd, "itop 0 ttop dc %g" % TRIM_LEG_A, "vtbot tbot 0 dc %g" % TRIM_TBOT_V]
        lines += ["vt%d t%d 0 dc 0" % (k, k) for k in range(6)]
        lines += [".control", "set num_threads=1", "set numdgt=12", "option reltol=1e-6 abstol=1e-16 vntol=1e-10"]

        def code_lines(c):
            return ["alter vt%d dc = %g" % (k, vdd if (c >> k) & 1 else 0.0) for k in range(6)]

        lines += code_lines(32)
        for t in temps:
            lines += ["option temp=%g" % t, "op", "let vtop = v(ttop)", "let vsb = v(sb)",
                      "echo trim_point %g 32" % t, "print vtop vsb", "destroy all"]
        lines += ["option temp=%g" % t_trim]
        for c in range(64):
            lines += code_lines(c) + ["op", "let vtop = v(ttop)", "let vsb = v(sb)",
                                      "echo trim_point %g %d" % (t_trim, c), "print vtop vsb", "destroy all"]
        lines += ["rusage time", ".endc", ".end"]
        log = self.run("model_trim", "\n".join(lines) + "\n", temps)
        vals = self.values(log, "trim_point")
        rnet, f32, frac = [], [], []
        for t in temps:
            v = vals.get((t, 32.0))
            if not v or "vtop" not in v or "vsb" not in v:
                raise BenchError("model_trim: no values at %g C (see model_trim.log)" % t)
            drop = v["vtop"] - TRIM_TBOT_V
            rnet.append(drop / TRIM_LEG_A)
            f32.append((v["vsb"] - TRIM_TBOT_V) / drop)
        for c in range(64):
            v = vals.get((t_trim, float(c)))
            if not v or "vtop" not in v or "vsb" not in v:
                raise BenchError("model_trim: no values at code %d (see model_trim.log)" % c)
            frac.append((v["vsb"] - TRIM_TBOT_V) / (v["vtop"] - TRIM_TBOT_V))
        return temps, rnet, f32, frac


    def ideal(self, code, temps):
        """VREF of the drawn core and the trim cell at `code` with an ideal amplifier (the bow bench's servo: 1 mS
        into 10 pF and a buffer to VREF, forcing SA = SB), a 12 us transient from the servo's node at 1.25 V at
        each temperature (an operating point alone can find the bandgap's other solution). Separates the
        model's error from the loop's (offset, chopper leakage) in the comparison."""
        vdd = self.env["vdd"]
        lines = self.head("model bench: the drawn core and the trim cell at code %d, ideal amplifier" % code)
        lines += [".include %s" % (self.root / "spice" / "tunref_trim.spice"),
                  "vsup vdd 0 dc %g" % vdd]
        lines += ["vt%d t%d 0 dc %g" % (k, k, vdd if (code >> k) & 1 else 0.0) for k in range(6)]
        lines += ["xcore vref sa ttop tbot 0 tunref_core",
                  "xtrim ttop tbot sb t0 t1 t2 t3 t4 t5 vdd 0 tunref_trim",
                  "gint 0 vi sa sb 1m", "cint vi 0 10p", "evref vref 0 vi 0 1", ".ic v(vi)=1.25",
                  ".control", "set num_threads=1", "set numdgt=12"]
        for t in temps:
            lines += ["option temp=%g" % t, "tran 100n 12u", "let vend = v(vref)[length(v(vref)) - 1]",
                      "let vmid = v(vref)[length(v(vref)) - 21]", "echo ideal_point %g" % t, "print vend vmid",
                      "destroy all"]
        lines += ["rusage time", ".endc", ".end"]
        log = self.run("model_ideal", "\n".join(lines) + "\n", temps)
        vals = self.values(log, "ideal_point")
        out = {}
        for t in temps:
            v = vals.get((t,))
            if not v or "vend" not in v or "vmid" not in v:
                raise BenchError("model_ideal: no VREF at %g C (see model_ideal.log)" % t)
            if abs(v["vend"] - v["vmid"]) > 1e-6 or abs(v["vend"] - 1.25) > 0.03 * 1.25:
                raise BenchError("model_ideal: VREF %.6f V at %g C not settled or not alive (2 us before: %.6f V)"
                                 % (v["vend"], t, v["vmid"]))
            out[t] = v["vend"]
        return out


def core_units(netlist):
    """(units of Q1, units of Q2, the unit's model) from the drawn core in $SIGNOFF_NETLIST: pnp instances whose
    emitter is SAI (Q1) or E2 (Q2)."""
    text = Path(netlist).read_text(errors="replace")
    m = re.search(r"(?ims)^\s*\.subckt\s+tunref_core\b(.*?)^\s*\.ends", text)
    if not m:
        raise BenchError("%s holds no tunref_core" % netlist)
    n1 = n2 = 0
    models = set()
    for line in m.group(1).splitlines():
        f = line.split()
        if len(f) >= 5 and f[0][0] in "xX" and "pnp" in f[4].lower():
            e = f[3].lower()
            if e.endswith("sai"):
                n1 += 1
                models.add(f[4])
            elif e.endswith("e2"):
                n2 += 1
                models.add(f[4])
    if not n1 or not n2 or len(models) != 1:
        raise BenchError("%s: tunref_core has %d pnp units on SAI and %d on E2 (models %s)"
                         % (netlist, n1, n2, ", ".join(sorted(models)) or "none"))
    return n1, n2, models.pop()


# ---- the loop on transistors -------------------------------------------------------------------------------------
class LoopBench(trim.Bench):
    """tunref.trim's bench, which also saves SA and SB and takes mean(SA - SB) over each reading's window."""

    def __init__(self, root):
        super().__init__(root)
        self.vos = {}

    def deck(self, code, temp_c, name, t_sim, ic=None):
        text = super().deck(code, temp_c, name, t_sim, ic)
        for old in ("save v(vref) v(xdut.ph1)", "wrdata %s v(vref) v(xdut.ph1)" % (name + ".dat")):
            if old not in text:
                raise BenchError("tunref.trim's deck changed: '%s' not found" % old)
            text = text.replace(old, old + " v(xdut.sa) v(xdut.sb)")
        return text

    def _reading(self, code, temp_c, name, t_sim, ic, w_end, periods):
        last, prev = super()._reading(code, temp_c, name, t_sim, ic, w_end, periods)
        try:
            w = read_wrdata(str(self.workdir / (name + ".dat")))
            t = w["time"]
            d = [a - b for a, b in zip(w["v(xdut.sa)"], w["v(xdut.sb)"])]
            self.vos[(code, temp_c)] = window_mean(t, d, w_end - periods * self.t_chop, self.t_chop, periods)
        except (KeyError, BenchFailure) as e:
            raise BenchError("%s: SA - SB not readable (%s)" % (name, e))
        return last, prev


def _env_all():
    env = {}
    for k in ("HEADER", "NETLIST", "DIR"):
        v = os.environ.get("SIGNOFF_" + k, "")
        if not v:
            raise BenchError("environment variable SIGNOFF_%s is not set" % k)
        env[k.lower()] = v
    for k in ("VDD", "T_MIN", "T_MAX", "T_TRIM"):
        v = os.environ.get("SIGNOFF_" + k, "")
        try:
            env[k.lower()] = float(v)
        except ValueError:
            raise BenchError("environment variable SIGNOFF_%s is not a number: %r" % (k, v))
    env["corner"] = os.environ.get("SIGNOFF_CORNER", "?")
    return env


def _say(msg):
    print("model: %s" % msg)
    sys.stdout.flush()


def main(argv=None):
    root = Path(__file__).resolve().parent.parent
    blocks = loop = None
    try:
        env = _env_all()
        for key in ("header", "netlist"):
            if not Path(env[key]).is_file():
                raise BenchError("file not found: %s" % env[key])
        workdir = Path(env["dir"])
        workdir.mkdir(parents=True, exist_ok=True)
        t0 = env["t_trim"]
        n1, n2, unit = core_units(env["netlist"])
        _say("drawn core from %s: Q1 %d units, Q2 %d units of %s" % (env["netlist"], n1, n2, unit))
        blocks = Blocks(root, workdir, env["header"], env["netlist"], env)
        # 1. block runs and fits
        pts = blocks.pnp(unit)
        pnp, quality = fit_pnp(pts, t0)
        _say("pnp unit: N0 %.5f, XTI %.3f, EG %.4f eV, BF0 %.2f, XTB %.3f, RB %.1f ohm, RE %.1f ohm, Rhi %.1f ohm "
             "at %g C; fit residuals: Vbe %.2f uV, 1/beta %.2e (model_pnp, %d points)"
             % (pnp["n0"], pnp["xti"], pnp["eg"], pnp["bf0"], pnp["xtb"], pnp["rb"], pnp["re"], pnp["rhi0"], t0,
                quality["vbe_max_residual_v"] * 1e6, quality["inv_beta_max_residual"], len(pts)))
        temps, rv = blocks.core()
        resistors, rq = {}, {}
        for k in ("r1", "r2a", "r2b", "r3", "r4", "r5"):
            resistors[k], rq[k] = fit_resistor(temps, rv[k], t0)
            _say("%s: %.2f kohm at %g C, tc1 %.4g /C, tc2 %.4g /C^2, fit residual %.1e (model_core)"
                 % (k.upper(), resistors[k]["r0"] / 1e3, t0, resistors[k]["tc1"], resistors[k]["tc2"], rq[k]))
        ttemps, rnet, f32, frac = blocks.trim_cell()
        resistors["rnet"], rq["rnet"] = fit_resistor(ttemps, rnet, t0)
        step_f = [frac[c] - frac[c + 1] for c in range(63)]
        _say("trim network: Rnet %.4f kohm at %g C, tc1 %.4g /C; tap fraction at code 32 %.6f (%.6f to %.6f over "
             "-40..125 C, the tree's leakage); fraction step %.5f to %.5f a code (model_trim)"
             % (resistors["rnet"]["r0"] / 1e3, t0, resistors["rnet"]["tc1"], frac[32], min(f32), max(f32),
                min(step_f), max(step_f)))
        kit = kit_figures(env["header"], unit, resistor_groups(root))
        params = {
            "about": "tunref.model parameters from the model bench's block runs, corner %s" % env["corner"],
            "core": {"t0_c": t0, "n_q1": n1, "n_q2": n2},
            "pnp": pnp, "pnp_fit": quality,
            "resistors": resistors, "resistor_fit": rq,
            "trim": {"fraction": frac, "fraction_code32_by_temp": dict(zip(("%g" % t for t in ttemps), f32))},
            "loop": {"vos_v": 0.0, "about": "set from the kept code's reading at t_trim below"},
            "kit": kit,
        }
        # tap fraction's mismatch at code 32 (string units below and above the tap, each group's own draw)
        g = kit["res_groups"]
        n_s = g["rs"]["units"]
        k_low = frac[32] * n_s
        params["kit"]["tap_fraction_sigma"] = (frac[32] * (1 - frac[32]) * g["rs"]["unit_sigma"]
                                               * math.sqrt(1 / k_low + 1 / (n_s - k_low)))
        rsh, rstr = g["rsh"], g["rs"]
        share = 1.0 / (1.0 + rsh["units"] / rstr["units"] * rstr["l"] / rsh["l"])   # Rsh / (Rsh + Rstring)
        params["kit"]["res_groups"]["rnet"] = {
            "units": rsh["units"] + rstr["units"], "unit_sigma": rsh["unit_sigma"],
            "sigma": math.hypot((1 - share) * rsh["sigma"], share * rstr["sigma"]),
            "head_fraction": rsh["head_fraction"], "about": "shunt %d units || string %d units"
            % (rsh["units"], rstr["units"])}
        path = workdir / "model_params.json"
        path.write_text(json.dumps(params, indent=1) + "\n")
        m = mdl.Model.from_file(path)          # every parameter read back through the model's own checks
        # 2. the product's trim search on transistors
        loop = LoopBench(root)
        result = trim.search(lambda c: loop.vref(c, loop.t_trim))
        code_t = result.code
        vos = loop.vos[(code_t, loop.t_trim)]
        params["loop"] = {"vos_v": vos, "about": "mean(SA - SB) over the kept code's reading at %g C (whole loop, "
                          "chopped)" % loop.t_trim}
        path.write_text(json.dumps(params, indent=1) + "\n")
        m = mdl.Model.from_file(path)
        _say("transistors: kept code %d, VREF %.6f V at %g C, residual offset mean(SA - SB) %.2f uV"
             % (code_t, result.vref_v, loop.t_trim, vos * 1e6))
        temps_c = [loop.t_trim, trim.PEAK_TEMP_C] + list(EXTRA_TEMPS[:2]) + [loop.t_max, EXTRA_TEMPS[2], loop.t_min]
        seen = []
        for t in temps_c:
            if t not in seen:
                seen.append(t)
        vt_ = {t: loop.vref(code_t, t) for t in seen}
        # 3. the model at the transistors' code, and its own search
        rows = []
        for t in sorted(seen):
            vm = m.vref(t, code_t)
            rows.append((t, vt_[t], vm, vm - vt_[t], loop.vos.get((code_t, t))))
        ideal = blocks.ideal(code_t, sorted(seen))
        own = trim.search(lambda c: m.vref(loop.t_trim, c))
        _say("VREF at the transistors' kept code %d (the model with Vos %.2f uV, the t_trim reading's; the ideal "
             "amplifier's core from model_ideal):" % (code_t, vos * 1e6))
        _say("  T (C)   transistors (V)   model (V)   model - transistors (mV)   ideal amplifier (V)   model - "
             "ideal (mV)   mean(SA - SB) (uV)")
        for t, a, b, d, o in rows:
            _say("  %6g   %.6f   %.6f   %+.3f   %.6f   %+.3f   %s" % (t, a, b, d * 1e3, ideal[t], (b - ideal[t]) * 1e3,
                                                                 "%.2f" % (o * 1e6) if o is not None else "-"))
        for c in sorted(result.readings):
            if c != code_t:
                d = m.vref(loop.t_trim, c) - result.readings[c]
                _say("  search reading, code %d at %g C: transistors %.6f V, model %+.3f mV from them"
                     % (c, loop.t_trim, result.readings[c], d * 1e3))
        _say("model's own search: code %d (VREF %.6f V at %g C against target %.6f V); transistors' code %d"
             % (own.code, own.vref_v, loop.t_trim, trim.TARGET_V, code_t))
        max_err = max(abs(r[3]) for r in rows)
        max_ideal = max(abs(r[2] - ideal[r[0]]) for r in rows)
        worst = max(rows, key=lambda r: abs(r[3]))
        _say("largest difference at %g C" % worst[0])
        _say("budget (continuous trim at %g C to %.5f V; kit figures: %s; %s):"
             % (loop.t_trim, trim.TARGET_V, kit["sources"]["pnp"], kit["sources"]["res"]))
        for line in mdl.budget_table(m, params, trim.TARGET_V, loop.t_trim).splitlines():
            print(line)
    except (BenchError, mdl.ModelError, trim.TrimError, trim.SimError) as e:
        _cpu(blocks, loop)
        print("model FAILED: %s" % str(e).replace("=", ":"))
        return 1
    _cpu(blocks, loop)
    print("max_err_mv = %.4f" % (max_err * 1e3))
    print("code_transistors = %d" % code_t)
    print("code_model = %d" % own.code)
    print("model_same_code = %d" % (1 if own.code == code_t else 0))
    print("model_vs_ideal_max_mv = %.4f" % (max_ideal * 1e3))
    return 0


def _cpu(blocks, loop):
    s = (blocks.cpu_s if blocks else 0.0) + (loop.cpu_s if loop else 0.0)
    n = (blocks.runs if blocks else 0) + (loop.runs if loop else 0)
    print("model: ngspice analysis CPU time %.1f s over %d runs (for the CPU table of make test)" % (s, n))
    sys.stdout.flush()


if __name__ == "__main__":
    sys.exit(main())
