"""Figures of TUNREF's transient benches, computed from the waveforms that each deck writes with `wrdata`.

Run by signoff after each run of a deck (`post = "python3 -m tunref.benchpost BENCH ..."`), in the project's
root, with SIGNOFF_DIR the run's folder and the corner's parameters in SIGNOFF_*. Each bench first proves its
reference alive (design review R8) and shows that the missing-clock hold stayed low while CLK ran (R24); a dead
run or a hold that fired prints FAILED with the reason, no figure, and exits 1.
Only the row's figure carries the row's name; every other printed value has a name of its own.
"""

import argparse
import math
import os
import sys

from tunref import zloop
from tunref.measure import (ALIVE_TOL, VREF_NOM, BenchFailure, _interp, check_alive, check_hold, env_float,
                            period_averages, read_wrdata, window_mean, window_peak_to_peak)


def _waves(name):
    return read_wrdata(os.path.join(os.environ.get("SIGNOFF_DIR", "."), name))


def _chop_period():
    return 2.0 / env_float("f_clk")          # the chopper runs at half the bench clock


def _col(w, name):
    if name not in w:
        raise BenchFailure("waveform %s not written by the deck (have: %s)" % (name, " ".join(sorted(w))))
    return w[name]


def _hold_ok(w, holds=("v(hold)",), vdd=None):
    """R24: each copy's HOLD below VDD/2 from one clock period after the supply ramp to the end of the run, with
    CLK (v(clk), the pin behind the bench's 1 kOhm) running throughout; else BenchFailure and no figure."""
    t, f_clk = w["time"], env_float("f_clk")
    t0 = env_float("t_ramp") + 1.0 / f_clk
    for h in holds:
        check_hold(t, _col(w, h), _col(w, "v(clk)"), env_float("vdd") if vdd is None else vdd, t0, t[-1],
                   1.0 / f_clk, name=h)


def idd(a):
    """Supply current averaged over whole chopping periods at steady state."""
    w = _waves("idd.dat")
    _hold_ok(w)
    t, tc = w["time"], _chop_period()
    check_alive(t, _col(w, "v(vref)"), _col(w, "v(xdut.ph1)"), env_float("vdd"), a.t0, tc, a.periods)
    i = window_mean(t, _col(w, "i(vsup)"), a.t0, tc, a.periods)
    print("idd_ua = %.3f" % (-i * 1e6))


def offset(a):
    """Residual input offset with chopping on: the mean of SA - SB over whole periods, the product as wired
    (in a mismatch sample, its own devices' offset)."""
    w = _waves("offset.dat")
    _hold_ok(w)
    t, tc, vdd = w["time"], _chop_period(), env_float("vdd")
    check_alive(t, _col(w, "v(vref)"), _col(w, "v(xdut.ph1)"), vdd, a.t0, tc, a.periods)
    sa, sb = _col(w, "v(xdut.sa)"), _col(w, "v(xdut.sb)")
    diff = [x - y for x, y in zip(sa, sb)]
    print("residual_uv = %.3f" % (abs(window_mean(t, diff, a.t0, tc, a.periods)) * 1e6))


# The ripple bench puts a 3-sigma offset (10 mV) inside the choppers on purpose. Were chopping to fail, the loop
# would settle that offset times 1/beta (11.6) away, 116 mV: the bench must then still print its residual figure,
# so that the residual row fails, rather than refuse the run. Its alive window is R8's 3% widened by that shift
# (12.3%); a dead reference (0 V, or the bandgap's other solution near 0.4 V) lies far outside it.
RIPPLE_VOS_V = 10e-3
INV_BETA = 11.6
RIPPLE_ALIVE_TOL = 0.03 + INV_BETA * RIPPLE_VOS_V / VREF_NOM


def ripple(a):
    """VREF peak to peak over whole chopping periods at steady state, with a 3-sigma offset inside the
    choppers (R10); the window includes the notch swaps (R11). Also the residual of that offset, |mean(SA - SB)|
    over the same window (R10, R19), a figure of its own with its own row."""
    w = _waves("ripple.dat")
    _hold_ok(w)
    t, tc = w["time"], _chop_period()
    vref = _col(w, "v(vref)")
    check_alive(t, vref, _col(w, "v(xdut.ph1)"), env_float("vdd"), a.t0, tc, a.periods, tol=RIPPLE_ALIVE_TOL)
    pp = window_peak_to_peak(t, vref, a.t0, a.t0 + a.periods * tc)
    diff = [x - y for x, y in zip(_col(w, "v(xdut.sa)"), _col(w, "v(xdut.sb)"))]
    print("vref_pp_mv = %.4f" % (pp * 1e3))
    print("residual_3sigma_uv = %.3f" % (abs(window_mean(t, diff, a.t0, tc, a.periods)) * 1e6))


def line(a):
    """|VREF(vdd_max) - VREF(vdd_min)|, each a mean over whole periods once settled after the supply step."""
    w = _waves("line.dat")
    _hold_ok(w, vdd=min(env_float("vdd"), env_float("vdd_min"), env_float("vdd_max")))
    t, tc = w["time"], _chop_period()
    vref, ph1 = _col(w, "v(vref)"), _col(w, "v(xdut.ph1)")
    lo = check_alive(t, vref, ph1, env_float("vdd_min"), a.t0, tc, a.periods)
    hi = check_alive(t, vref, ph1, env_float("vdd_max"), a.t1, tc, a.periods)
    print("vref_at_vdd_min_v = %.6f" % lo)
    print("vref_at_vdd_max_v = %.6f" % hi)
    print("dvref_mv = %.4f" % (abs(hi - lo) * 1e3))


def startup(a):
    """Time from the start of the supply ramp until VREF stays within 0.5% of its final value (the mean of
    the last periods), for each copy that --copies names: the product (nom; bench startup) or a 3-sigma offset
    of each sign inside the choppers (pos, neg; bench startup_vos, second review, case 1); the figure is the
    latest of them. A copy whose VREF never comes within 3% of
    1.25 V (a reference that does not start, R8), or is still outside 0.5% of its final value inside the final
    window, has not started up within the run: its time is printed as the end of the final window (t0 plus the
    window, 250 us in the startup bench), a lower bound."""
    w = _waves("startup.dat")
    t, tc, vdd = w["time"], _chop_period(), env_float("vdd")
    t_end = a.t0 + a.periods * tc
    worst = None
    copies = {"nom": ("vref", "xdut"), "pos": ("vrefp", "xpos"), "neg": ("vrefn", "xneg")}
    tags = [c for c in a.copies.split(",") if c]
    if not tags or any(c not in copies for c in tags):
        raise BenchFailure("--copies must name nom, pos or neg, got %r" % a.copies)
    _hold_ok(w, holds=[{"nom": "v(hold)", "pos": "v(holdp)", "neg": "v(holdn)"}[c] for c in tags])
    for tag in tags:
        node, inst = copies[tag]
        v = _col(w, "v(%s)" % node)
        final = window_mean(t, v, a.t0, tc, a.periods)
        if not abs(final - VREF_NOM) <= ALIVE_TOL * VREF_NOM:
            print("startup %s: reference not started: VREF mean %.4f V over the final window, outside 1.25 V "
                  "+-3%%; its time is the end of the final window, a lower bound" % (tag, final))
            last = t_end
        else:
            check_alive(t, v, _col(w, "v(%s.ph1)" % inst), vdd, a.t0, tc, a.periods)
            band = 0.005 * final
            last = 0.0
            for x, y in zip(t, v):
                if x > t_end:
                    break
                if abs(y - final) > band:
                    last = x
            if last >= a.t0:
                print("startup %s: VREF still outside 0.5%% of its final value inside the final window; its "
                      "time is the end of the final window, a lower bound" % tag)
                last = t_end
        print("t_settle_%s_us = %.2f" % (tag, last * 1e6))
        worst = last if worst is None else max(worst, last)
    print("t_settle_us = %.2f" % (worst * 1e6))


def step(a):
    """A 1 mV step in series with SA outside the choppers: period averages of VREF before and after, the
    overshoot of the averages beyond their final change, and the alternating part of successive averages
    (design review R1: a second root near -1 shows as a period-to-period alternation)."""
    w = _waves("step.dat")
    _hold_ok(w)
    t, tc, vdd = w["time"], _chop_period(), env_float("vdd")
    vref = _col(w, "v(vref)")
    check_alive(t, vref, _col(w, "v(xdut.ph1)"), vdd, a.t0, tc, a.periods)
    n_before = int(round((a.tstep - a.t0) / tc))
    if n_before < 2:
        raise BenchFailure("fewer than two periods before the step")
    avgs = period_averages(t, vref, a.t0, tc, a.periods)
    before = sum(avgs[:n_before]) / n_before
    after = avgs[n_before:]
    final = sum(after[-4:]) / 4
    change = final - before
    if abs(change) < 1e-3:
        raise BenchFailure("VREF moved %.3g mV for the step: the loop does not respond" % (change * 1e3))
    peak = max((x - before) / change for x in after)
    overshoot = max(0.0, (peak - 1.0) * 100.0)
    # Fit after = A + B*r^k + C*(-1)^k over a grid of r; C is the alternating part (R1).
    best = None
    ks = range(len(after))
    for i in range(1, 1000):
        r = i / 1000.0
        cols = [[1.0] * len(after), [r ** k for k in ks], [(-1.0) ** k for k in ks]]
        sol = _lsq(cols, after)
        if sol is None:
            continue
        res = sum((after[k] - sum(c[k] * s for c, s in zip(cols, sol))) ** 2 for k in ks)
        if best is None or res < best[0]:
            best = (res, r, sol)
    if best is None:
        raise BenchFailure("the step response could not be fitted")
    _, r, sol = best
    print("step_change_mv = %.4f" % (change * 1e3))
    print("step_root_slow = %.4f" % r)
    print("step_alternating_mv = %.5f" % (abs(sol[2]) * 1e3))
    print("overshoot_pct = %.3f" % overshoot)


def _lsq(cols, y):
    """Least squares for a few columns by the normal equations (3x3 at most), Gaussian elimination."""
    n = len(cols)
    m = [[sum(a * b for a, b in zip(cols[i], cols[j])) for j in range(n)] + [sum(a * b for a, b in zip(cols[i], y))]
         for i in range(n)]
    for i in range(n):
        p = max(range(i, n), key=lambda r: abs(m[r][i]))
        if abs(m[p][i]) < 1e-30:
            return None
        m[i], m[p] = m[p], m[i]
        for r in range(n):
            if r != i:
                f = m[r][i] / m[i][i]
                m[r] = [x - f * z for x, z in zip(m[r], m[i])]
    return [m[i][n] / m[i][i] for i in range(n)]


def _op_values():
    """The operating-point values that a small-signal deck echoes into its log as `op_NAME = value`."""
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    if not os.path.exists(path):
        raise BenchFailure("no run.log in the run's folder")
    vals = {}
    with open(path) as f:
        for line in f:
            parts = line.split("=")
            if len(parts) == 2 and parts[0].strip().startswith("op_"):
                vals[parts[0].strip()] = float(parts[1])
    return vals


def _check_op_alive(vals):
    """R8 for the frozen small-signal benches: both copies' operating points hold VREF within 3% of 1.25 V.
    (Their choppers are held by the bench's own DC levels, so there is no toggling to check.)"""
    for key in ("op_vref_state1_v", "op_vref_state2_v"):
        if key not in vals:
            raise BenchFailure("the deck did not echo %s" % key)
        if not abs(vals[key] - VREF_NOM) <= ALIVE_TOL * VREF_NOM:
            raise BenchFailure("reference dead at the operating point: %s = %.4f V" % (key, vals[key]))


def loop(a):
    """Phase margin of the loop broken at VG, the lower of the two frozen chopper states."""
    _check_op_alive(_op_values())
    w = _waves("loop.dat")
    f = w["frequency"]
    pms = []
    for s in ("1", "2"):
        db, ph = _col(w, "db" + s), _col(w, "ph" + s)
        if db[0] <= 0:
            raise BenchFailure("state %s: loop gain %.1f dB at %.3g Hz, below unity already" % (s, db[0], f[0]))
        cross = None
        for i in range(1, len(f)):
            if db[i - 1] > 0 >= db[i]:
                x = db[i - 1] / (db[i - 1] - db[i])
                cross = (f[i - 1] * (f[i] / f[i - 1]) ** x, ph[i - 1] + x * (ph[i] - ph[i - 1]))
                break
        if cross is None:
            raise BenchFailure("state %s: the loop gain never falls through 0 dB" % s)
        # loop gain phase referred to 0 deg for negative feedback; the margin is its distance from -180 deg
        pm = 180.0 + ((cross[1] + 180.0) % 360.0 - 180.0)
        print("unity_state%s_khz = %.3f" % (s, cross[0] / 1e3))
        # R1: both roots of the sampled loop with this f_u and the notch's own capacitors
        cs, ch = zloop.notch_caps(os.path.join(a.root, "spice", "tunref_notch.spice"))
        zb = zloop.budget(cross[0], cs, ch, _chop_period())
        if not zb["stable"] or zb["pm_deg"] is None:
            raise BenchFailure("state %s: the sampled loop is unstable, roots %s %s" % (s, zb["root_slow"],
                                                                                      zb["root_fast"]))
        print("z_root_slow_state%s = %.4f" % (s, zb["root_slow"].real))
        print("z_root_fast_state%s = %.4f" % (s, zb["root_fast"].real))
        print("z_pm_state%s_deg = %.2f" % (s, zb["pm_deg"]))
        print("pm_state%s_deg = %.2f" % (s, pm))
        print("dc_gain_state%s_db = %.1f" % (s, db[0]))
        pms.append(pm)
    print("pm_deg = %.2f" % min(pms))


def _read_ascii_raw(path):
    """One-point ngspice ASCII raw file: {vector name: value}."""
    try:
        lines = open(path).read().split("\n")
    except OSError as e:
        raise BenchFailure("noise summary not written by the deck: %s" % e)
    try:
        n = int([x for x in lines if x.startswith("No. Variables:")][0].split(":")[1])
        i, j = lines.index("Variables:"), lines.index("Values:")
        names = [lines[i + 1 + k].split("\t")[2] for k in range(n)]
        vals = [float(x.split()[-1]) for x in lines[j + 1:] if x.strip()][:n]
    except (IndexError, ValueError) as e:
        raise BenchFailure("unreadable noise summary %s: %s" % (path, e))
    if len(vals) != n:
        raise BenchFailure("noise summary %s holds %d of %d values" % (path, len(vals), n))
    return dict(zip(names, vals))


# Devices inside the choppers: the OTA and the input chopper. Chopping moves their flicker noise to the
# chopping frequency and its odd harmonics, where the notch removes it; the frozen .noise run cannot show
# that, so their flicker share is taken out of the 1 kHz figure. Flicker of every other device (core,
# bias, follower, trim tree, notch switches) stays in, as it stays in the product.
CHOPPED = (".xota.", ".xchop.")


def noise(a):
    """Output noise density at 1 kHz in each frozen chopper state, the higher of the two: an estimate
    (see the deck). The figure is the .noise density less the flicker of the chopped devices."""
    _check_op_alive(_op_values())
    worst = 0.0
    for s in ("1", "2"):
        w = _waves("noise%s.dat" % s)
        f, v = w["frequency"], _col(w, "onoise_spectrum")
        if not f[0] <= 1e3 <= f[-1]:
            raise BenchFailure("the noise sweep does not reach 1 kHz")
        lf = [math.log10(x) for x in f]
        lv = [math.log10(max(x, 1e-30)) for x in v]
        print("vn_10hz_frozen_state%s_uv = %.4f" % (s, 10 ** _interp(lf, lv, 1.0) * 1e6))
        d = _read_ascii_raw(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "noise1k_%s.raw" % s))
        total = d.get("onoise_spectrum")
        flick = [(k, x) for k, x in d.items() if k.startswith("onoise.") and k.endswith(".1overf")]
        if total is None or not flick:
            raise BenchFailure("noise summary %s has no total or no flicker generators" % s)
        fl_all = math.sqrt(sum(x * x for _, x in flick))
        fl_chop = math.sqrt(sum(x * x for k, x in flick if any(c in k for c in CHOPPED)))
        vn = math.sqrt(max(total * total - fl_chop * fl_chop, 0.0))
        print("vn_1k_frozen_state%s_uv = %.4f" % (s, total * 1e6))
        print("flicker_chopped_state%s_uv = %.4f" % (s, fl_chop * 1e6))
        print("flicker_mos_unchopped_state%s_uv = %.4f" % (s, math.sqrt(max(fl_all ** 2 - fl_chop ** 2, 0)) * 1e6))
        print("vn_1k_state%s_uv = %.4f" % (s, vn * 1e6))
        worst = max(worst, vn)
    print("estimate: frozen-chopper .noise at 1 kHz less the chopped devices' flicker noise")
    print("vn_1k_uv = %.4f" % (worst * 1e6))


# R6: the OTA's output range is where its output resistance stays at or above 0.5 Gohm: with its gm of ~20 uS a
# DC gain of at least 80 dB (the design aims at 90 dB at VG; 10 dB less still keeps the input error V_G/A0
# below 0.1 mV)
ROUT_MIN_OHM = 0.5e9


def vgwin(a):
    """Design review R6, R14: VG at the operating point against the OTA's output range, the span of output
    voltage around VG over which its output resistance stays at or above ROUT_MIN_OHM. The deck ramps the OTA's
    output up from 0 to VDD and back down; the output conductance is the mean of the two ramps' -dI/dV, so that
    a capacitance that changes with the output voltage (C(V) dV/dt changes sign with the ramp) drops out."""
    vals = _op_values()
    _check_op_alive(vals)
    if "op_vg_v" not in vals:
        raise BenchFailure("the deck did not echo op_vg_v")
    vg = vals["op_vg_v"]
    w = _waves("vgwin.dat")
    t, v, i = w["time"], _col(w, "v(vgn3)"), _col(w, "i(vout)")
    vdd = env_float("vdd")
    kpk = max(range(len(v)), key=lambda k: v[k])
    if not (v[0] < 0.05 and v[kpk] > vdd - 0.05 and v[-1] < 0.05):
        raise BenchFailure("the ramp did not run 0 to VDD and back (%.3f, %.3f, %.3f V)" % (v[0], v[kpk], v[-1]))
    tpk = t[kpk]
    # resample each ramp on the same 10 mV grid of output voltage (time is linear in V on each ramp)
    n = int(round(vdd / 0.01))
    up_t = [t[0] + k * (tpk - t[0]) / n for k in range(n + 1)]
    dn_t = [tpk + (n - k) * (t[-1] - tpk) / n for k in range(n + 1)]
    vu, iu = [_interp(t, v, x) for x in up_t], [_interp(t, i, x) for x in up_t]
    vd, idn = [_interp(t, v, x) for x in dn_t], [_interp(t, i, x) for x in dn_t]
    # output conductance -dI/dV (I flows into VOUT), central differences over +-30 mV on each ramp, averaged
    h = 3
    pts = []
    for k in range(h, n + 1 - h):
        gu = -(iu[k + h] - iu[k - h]) / (vu[k + h] - vu[k - h])
        gd = -(idn[k + h] - idn[k - h]) / (vd[k + h] - vd[k - h])
        pts.append((0.5 * (vu[k] + vd[k]), 0.5 * (gu + gd)))
    gmax = 1.0 / ROUT_MIN_OHM
    k0 = min(range(len(pts)), key=lambda k: abs(pts[k][0] - vg))
    print("gout_at_vg_ns = %.4f" % (pts[k0][1] * 1e9))
    if pts[k0][1] > gmax:
        raise BenchFailure("VG %.3f V lies outside the OTA's output range: output resistance %.3g ohm there"
                           % (vg, 1 / pts[k0][1]))
    lo = hi = k0
    while lo > 0 and pts[lo - 1][1] <= gmax:
        lo -= 1
    while hi < len(pts) - 1 and pts[hi + 1][1] <= gmax:
        hi += 1
    vlo, vhi = pts[lo][0], pts[hi][0]
    print("vg_v = %.4f" % vg)
    print("ota_out_lo_v = %.4f" % vlo)
    print("ota_out_hi_v = %.4f" % vhi)
    print("vg_margin_lo_mv = %.1f" % ((vg - vlo) * 1e3))
    print("vg_margin_hi_mv = %.1f" % ((vhi - vg) * 1e3))


def ladder(a):
    """Design review R12: VREF at all 64 codes (ideal amplifier, one code every TCODE seconds); the
    least-squares line through them, its step, and INL and DNL in LSB."""
    w = _waves("ladder.dat")
    t, vref = w["time"], _col(w, "v(vref)")
    tcode = a.tcode
    if t[-1] < 64 * tcode * (1 - 1e-6):
        raise BenchFailure("the transient stopped at %.3g s, before code 63 ended" % t[-1])
    v = [_interp(t, vref, (c + 0.9) * tcode) for c in range(64)]
    # R8: alive at mid code within 3%; every code on the bandgap's live solution (the other one is near 0.4 V),
    # the ends lying up to 3% off by design
    if not abs(v[32] - VREF_NOM) <= ALIVE_TOL * VREF_NOM:
        raise BenchFailure("reference dead at code 32: VREF %.4f V" % v[32])
    for c in range(64):
        if not abs(v[c] - VREF_NOM) <= 0.1 * VREF_NOM:
            raise BenchFailure("reference off its live solution at code %d: VREF %.4f V" % (c, v[c]))
    # each reading settled: the reading at 0.7 of the code's time equals the one at 0.9 within 0.02 mV
    early = [_interp(t, vref, (c + 0.7) * tcode) for c in range(64)]
    worst = max(abs(x - y) for x, y in zip(v, early))
    print("ladder_settling_mv = %.4f" % (worst * 1e3))
    if worst > 2e-5:
        raise BenchFailure("VREF not settled within a code's time: %.3f mV between 0.7 and 0.9 of it"
                           % (worst * 1e3))
    n = 64
    mc, mv = (n - 1) / 2.0, sum(v) / n
    slope = sum((c - mc) * (v[c] - mv) for c in range(n)) / sum((c - mc) ** 2 for c in range(n))
    if not slope > 0:
        raise BenchFailure("VREF does not rise with the code (slope %.4g mV a code)" % (slope * 1e3))
    inl = max(abs(v[c] - (mv + slope * (c - mc))) for c in range(n)) / slope
    dnl = max(abs((v[c + 1] - v[c]) / slope - 1.0) for c in range(n - 1))
    print("ladder_vref_code0_v = %.6f" % v[0])
    print("ladder_vref_code32_v = %.6f" % v[32])
    print("ladder_vref_code63_v = %.6f" % v[63])
    print("ladder_step_mv = %.4f" % (slope * 1e3))
    print("ladder_inl_lsb = %.3f" % inl)
    print("ladder_dnl_lsb = %.3f" % dnl)



def bow(a):
    """Design review R9: the bow of VREF(T) at code 32 with an ideal amplifier, its peak, and VREF(27 C) less the
    bow's centre (max + min) / 2, the trim target's offset. Reads the deck's `bow_point T VEND VEARLIER` lines."""
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    pts = []
    with open(path) as f:
        for line in f:
            if line.startswith("bow_point"):
                _, tc, vend, vmid = line.split()
                pts.append((float(tc), float(vend), float(vmid)))
    temps = [p[0] for p in pts]
    if len(pts) != 34 or temps[0] != -40 or temps[-1] != 125:
        raise BenchFailure("expected VREF every 5 C from -40 to 125 C, got %d points" % len(pts))
    for tc, vend, vmid in pts:
        if not abs(vend - VREF_NOM) <= ALIVE_TOL * VREF_NOM:
            raise BenchFailure("reference dead or off its live solution at %g C: VREF %.4f V" % (tc, vend))
        if abs(vend - vmid) > 2e-5:
            raise BenchFailure("VREF not settled at %g C: %.3f mV over the last 2 us" % (tc, (vend - vmid) * 1e3))
    v = [p[1] for p in pts]
    k = max(range(len(v)), key=lambda j: v[j])
    vmax, tpk = v[k], temps[k]
    if 0 < k < len(v) - 1:
        # parabola through the peak and its neighbours
        y0, y1, y2 = v[k - 1], v[k], v[k + 1]
        d = (y0 - 2 * y1 + y2)
        if d < 0:
            x = 0.5 * (y0 - y2) / d
            vmax, tpk = y1 - 0.25 * (y0 - y2) * x, temps[k] + 5.0 * x
    vmin = min(v)
    v27 = _interp(temps, v, 27.0)
    print("bow_mv = %.3f" % ((vmax - vmin) * 1e3))
    print("bow_peak_c = %.1f" % tpk)
    print("bow_vref_27c_v = %.6f" % v27)
    print("bow_27c_above_centre_mv = %.3f" % ((v27 - 0.5 * (vmax + vmin)) * 1e3))

BENCHES = {"idd": idd, "offset": offset, "ripple": ripple, "line": line, "startup": startup,
           "startup_vos": startup, "step": step,
           "loop": loop, "noise": noise, "ladder": ladder, "vgwin": vgwin, "bow": bow}


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("bench", choices=sorted(BENCHES))
    p.add_argument("--t0", type=float, help="start of the (first) measuring window, s")
    p.add_argument("--t1", type=float, help="start of the second window (line), s")
    p.add_argument("--periods", type=int, help="whole chopping periods in each window")
    p.add_argument("--root", default=".", help="the project's root (signoff starts scripts there)")
    p.add_argument("--tstep", type=float, help="time of the step (step), s")
    p.add_argument("--copies", default="nom", help="startup: the copies in the deck, from nom, pos, neg")
    p.add_argument("--tcode", type=float, default=10e-6, help="time a code (ladder), s")
    a = p.parse_args(argv)
    try:
        BENCHES[a.bench](a)
    except BenchFailure as e:
        print("FAILED: %s" % e)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
