"""Figures of the noclk bench (benches/noclk.sp): the missing-clock hold (design review R3, R20, R24).

Run by signoff after each run of the deck, in the project's root, with SIGNOFF_DIR the run's folder.
Two copies, +10 mV (CLK stopped low) and -10 mV (CLK stopped high) inside the choppers; the deck gates both copies'
CLK off from T_STOP to T_BACK. For each copy:
  V_pre    the mean of VREF over the 2 whole chopping periods before CLK stops (180 to 200 us);
  V_final  the mean of VREF over the last 2 whole chopping periods of the run;
  HOLD     the clock generator's hold flag: its edges after 150 us are printed (hold_us, back_us, miss_edges) to
           show the switch-overs, but the figures do not rest on them, so that a hold that never comes still gives
           figures, and fails them. A HOLD rise while CLK runs (outside T_LAST..T_RET) once the supply ramp has
           ended, or HOLD still high RELEASE after CLK's return, is a failure: no figure, exit 1.
Figures (the larger of the two copies):
  dev_max_pct     largest |VREF(t) - V_pre| / V_pre, in %, over every time point from 180 us to the end (samples,
                  not period means: the chopping ripple is ~0.05 mV);
  settle_dev_pct  largest |VREF(t) - V_final| / V_final, in %, over every time point from 100 us after CLK's
                  return to the end (the release comes at the first notch edge after the return, within 12.5 us,
                  so the window starts more than 85 us after it).
V_pre, not 1.25 V, is the reference of dev_max_pct: at code 32 the untrimmed VREF is not 1.25 V at every corner,
and the row bounds what the hold does. Outside the stop, PH1 must toggle at least once a chopping period (the
chopper runs); a copy whose VREF is not alive before the stop (R8) is a failure: no figure, exit 1.
"""

import os
import sys

from tunref.measure import BenchFailure, check_alive, env_float, read_wrdata, window_mean

T_PRE0 = 180e-6
T_STOP = 201e-6      # the deck's gates stop CLK (after its last edge at 200 or 202.5 us)
T_BACK = 261e-6      # and let it run again (first edge at 261 or 262.5 us)
T_F0 = 150e-6
SETTLE_AFTER = 100e-6
# CLK's last edge before the stop and its first edge back, each copy; HOLD may rise only between them, and must
# have fallen by RELEASE after the return (it falls at the first notch edge, within 2.5 CLK periods)
T_LAST = {"p": 200e-6, "n": 202.5e-6}
T_RET = {"p": 262.5e-6, "n": 261e-6}
RELEASE = 13e-6


def _edges(t, v, level, after):
    """(time, rising) of each crossing of level after the given time, the time interpolated."""
    out = []
    for k in range(1, len(t)):
        if t[k] > after and (v[k - 1] - level) * (v[k] - level) < 0:
            a = (level - v[k - 1]) / (v[k] - v[k - 1])
            out.append((t[k - 1] + a * (t[k] - t[k - 1]), v[k] > level))
    return out


def copy_figures(w, name, vdd, tc):
    inst = "pos" if name == "p" else "neg"
    t = w["time"]
    vref, ph1, miss = w["v(vref%s)" % name], w["v(x%s.ph1)" % inst], w["v(hold%s)" % name]
    v_pre = check_alive(t, vref, ph1, vdd, T_PRE0, tc, 2)
    fe = _edges(t, miss, 0.5 * vdd, T_F0)
    # the chopper runs outside the stop: PH1 toggles at least once a chopping period
    ph_edges = [x for x, _ in _edges(t, ph1, 0.5 * vdd, T_PRE0)]
    marks = sorted([T_PRE0, t[-1]] + ph_edges)
    gaps = [(a, b) for a, b in zip(marks, marks[1:]) if b - a > tc and not (a <= T_BACK + tc and b >= T_STOP)]
    if gaps:
        a, b = gaps[0]
        raise BenchFailure("copy %s: PH1 did not toggle from %.2f to %.2f us, with CLK running"
                           % (name, a * 1e6, b * 1e6))
    # HOLD rises only while CLK is stopped, and has fallen again after CLK's return; its level means nothing
    # while the supply ramps (logic below ~0.9 V, before the start-up flag NT is up)
    hold_edges = _edges(t, miss, 0.5 * vdd, env_float("t_ramp"))
    stray = [x for x, up in hold_edges if up and not T_LAST[name] < x <= T_RET[name]]
    if stray:
        raise BenchFailure("copy %s: HOLD rose at %.3f us, with CLK running" % (name, stray[0] * 1e6))
    if any(v > 0.5 * vdd for x, v in zip(t, miss) if x >= T_RET[name] + RELEASE):
        raise BenchFailure("copy %s: HOLD still high %.1f us after CLK's return" % (name, RELEASE * 1e6))
    t_end = t[-1]
    v_final = window_mean(t, vref, t_end - 2 * tc, tc, 2)
    dev = max(abs(v - v_pre) for x, v in zip(t, vref) if x >= T_PRE0) / v_pre * 100
    a = T_BACK + SETTLE_AFTER
    if t_end - a < tc:
        raise BenchFailure("copy %s: settle window from %.1f us to %.1f us shorter than a period"
                           % (name, a * 1e6, t_end * 1e6))
    settle = max(abs(v - v_final) for x, v in zip(t, vref) if x >= a) / v_final * 100
    rises = [x for x, up in fe if up]
    falls = [x for x, up in fe if not up]
    print("copy_%s_miss_edges = %d" % (name, len(fe)))
    if rises:
        print("copy_%s_hold_us = %.3f" % (name, rises[0] * 1e6))
    if falls:
        print("copy_%s_back_us = %.3f" % (name, falls[-1] * 1e6))
    print("copy_%s_dev_pct = %.4f" % (name, dev))
    print("copy_%s_settle_pct = %.4f" % (name, settle))
    return dev, settle


def main():
    try:
        w = read_wrdata(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "noclk.dat"))
        vdd, tc = env_float("vdd"), 2.0 / env_float("f_clk")
        figs = [copy_figures(w, n, vdd, tc) for n in ("p", "n")]
    except BenchFailure as e:
        print("FAILED: %s" % e)
        return 1
    print("dev_max_pct = %.4f" % max(d for d, _ in figs))
    print("settle_dev_pct = %.4f" % max(s for _, s in figs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
