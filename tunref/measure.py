"""Waveform measures shared by TUNREF's benches and the trim search.

Every figure of the reference is a period average: chopping at f_chop = f_clk / 2 leaves a square-wave ripple
whose mean over one whole chopping period is the quantity of interest, so each average integrates the waveform
exactly from t0 to t0 + k * T_chop (trapezoids on ngspice's own time points, interpolated at the window ends).

Every measure first proves the reference alive (design review R8): VREF's mean within 3% of 1.25 V and the chop
phase toggling every half period of the window. A run that fails this gives no figure: BenchFailure is raised.
"""

import math
import os
import re
import subprocess

VREF_NOM = 1.25          # V, the specification's output
ALIVE_TOL = 0.03         # VREF within 3% of nominal, else the run is dead (R8)


class BenchFailure(Exception):
    """A simulation or a measure that gives no trustworthy figure."""


def read_wrdata(path):
    """Read an ngspice `wrdata` file written with wr_singlescale and wr_vecnames: a header of names, then
    rows of numbers. Returns a dict name -> list of floats, 'time' first."""
    if not os.path.exists(path):
        raise BenchFailure("no waveform file %s: the simulation did not write it" % path)
    with open(path) as f:
        names = f.readline().split()
        if not names:
            raise BenchFailure("waveform file %s is empty" % path)
        cols = [[] for _ in names]
        for n, line in enumerate(f, start=2):
            parts = line.split()
            if len(parts) != len(names):
                raise BenchFailure("%s line %d: %d values for %d names" % (path, n, len(parts), len(names)))
            for c, p in zip(cols, parts):
                x = float(p)
                if math.isnan(x):
                    raise BenchFailure("%s line %d: NaN" % (path, n))
                c.append(x)
    if len(cols[0]) < 2:
        raise BenchFailure("waveform file %s holds fewer than two time points" % path)
    return dict(zip(names, cols))


def _cumulative(t, v):
    """Running trapezoidal integral of v over t."""
    acc = [0.0]
    for i in range(1, len(t)):
        acc.append(acc[-1] + 0.5 * (v[i] + v[i - 1]) * (t[i] - t[i - 1]))
    return acc


def bracket(t, x):
    """Indices (lo, hi) of the two time points around x by bisection: t[lo] <= x, and hi = lo + 1 unless x lies
    past the last point; t ascending."""
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= x:
            lo = mid
        else:
            hi = mid
    return lo, hi


def _interp(t, y, x):
    """Linear interpolation of y(t) at x; t ascending."""
    if x < t[0] or x > t[-1]:
        raise BenchFailure("window edge %.3e s outside the simulated time %.3e..%.3e s" % (x, t[0], t[-1]))
    lo, hi = bracket(t, x)
    if t[hi] == t[lo]:
        return y[lo]
    return y[lo] + (y[hi] - y[lo]) * (x - t[lo]) / (t[hi] - t[lo])


def _integral_at(t, v):
    """Returns a function giving the exact trapezoidal integral of v from t[0] to x: the cumulative sum at the
    last time point before x plus the trapezoid from there to x (interpolated value at x)."""
    acc = _cumulative(t, v)

    def at(x):
        if x < t[0] or x > t[-1]:
            raise BenchFailure("window edge %.3e s outside the simulated time %.3e..%.3e s" % (x, t[0], t[-1]))
        lo, hi = bracket(t, x)
        vx = _interp(t, v, x)
        return acc[lo] + 0.5 * (v[lo] + vx) * (x - t[lo])

    return at


def period_averages(t, v, t0, period, count):
    """Means of v over `count` consecutive whole periods starting at t0."""
    at = _integral_at(t, v)
    edges = [t0 + k * period for k in range(count + 1)]
    ints = [at(x) for x in edges]
    return [(ints[k + 1] - ints[k]) / period for k in range(count)]


def window_mean(t, v, t0, period, count):
    """Mean of v over `count` whole periods from t0."""
    at = _integral_at(t, v)
    return (at(t0 + count * period) - at(t0)) / (count * period)


def window_peak_to_peak(t, v, t0, t1):
    """Largest minus smallest sample of v between t0 and t1, window ends interpolated."""
    vals = [_interp(t, v, t0), _interp(t, v, t1)]
    vals += [y for x, y in zip(t, v) if t0 <= x <= t1]
    return max(vals) - min(vals)


def check_alive(t, vref, ph1, vdd, t0, period, count, tol=ALIVE_TOL):
    """R8: VREF's mean within 3% (tol) of 1.25 V and PH1 crossing mid-supply twice in every chopping period of
    the window. Raises BenchFailure otherwise; returns the window mean of VREF."""
    mean = window_mean(t, vref, t0, period, count)
    if not abs(mean - VREF_NOM) <= tol * VREF_NOM:
        raise BenchFailure("reference dead: VREF mean %.4f V over the window, outside 1.25 V +-%.3g%%"
                           % (mean, tol * 100))
    half = 0.5 * vdd
    for k in range(count):
        a, b = t0 + k * period, t0 + (k + 1) * period
        seg = [_interp(t, ph1, a)] + [y for x, y in zip(t, ph1) if a < x < b] + [_interp(t, ph1, b)]
        crossings = sum(1 for y0, y1 in zip(seg, seg[1:]) if (y0 - half) * (y1 - half) < 0)
        if crossings < 2:
            raise BenchFailure("chopper not toggling: PH1 crossed mid-supply %d times in period %d of the window"
                               % (crossings, k))
    return mean


def check_hold(t, hold, clk, vdd, t0, t1, clk_period, name="HOLD"):
    """Design review R24: the missing-clock hold must never fire while CLK runs. From t0 to t1, CLK must cross
    mid-supply with no gap longer than one clock period (else the bench's clock is not running and the check
    shows nothing), and HOLD must stay below mid-supply at every time point. Raises BenchFailure, with the
    first rise and the number of rises, otherwise. vdd is the lowest supply of the span (threshold vdd / 2)."""
    if not t[0] <= t0 < t1 <= t[-1] * (1 + 1e-9):
        raise BenchFailure("%s check span %.3e..%.3e s outside the simulated time %.3e..%.3e s"
                           % (name, t0, t1, t[0], t[-1]))
    if len(clk) != len(t) or len(hold) != len(t):
        raise BenchFailure("%s check: CLK, HOLD and time differ in length" % name)
    half = 0.5 * vdd
    edges = [t0]
    for i in range(1, len(t)):
        if t[i] <= t0 or t[i - 1] >= t1:
            continue
        y0, y1 = clk[i - 1] - half, clk[i] - half
        if y0 * y1 < 0:
            edges.append(t[i - 1] + (t[i] - t[i - 1]) * y0 / (y0 - y1))
    edges.append(t1)
    gap, at = max((b - a, a) for a, b in zip(edges, edges[1:]))
    if gap > clk_period * (1 + 1e-6):
        raise BenchFailure("CLK not running: no edge for %.2f us from %.2f us, so the %s check shows nothing"
                           % (gap * 1e6, at * 1e6, name))
    rises, first, was_high = 0, None, False
    for x, y in zip(t, hold):
        if x < t0 or x > t1:
            continue
        high = y > half
        if high and not was_high:
            rises += 1
            if first is None:
                first = x
        was_high = high
    if rises:
        raise BenchFailure("the missing-clock hold fired while CLK ran: %s rose above VDD/2 %d times from %.2f to "
                           "%.2f us, first at %.3f us (design review R24)"
                           % (name, rises, t0 * 1e6, t1 * 1e6, first * 1e6))


def env_float(name):
    """A corner parameter that signoff passes as SIGNOFF_<NAME>; missing or unreadable is a failure."""
    key = "SIGNOFF_" + name.upper()
    if key not in os.environ:
        raise BenchFailure("environment variable %s is not set" % key)
    try:
        return float(os.environ[key])
    except ValueError:
        raise BenchFailure("environment variable %s=%r is not a number" % (key, os.environ[key]))


# ---- one ngspice run of a command bench (the trim search, the model bench) -------------------------------------
CPU_RE = re.compile(r"Total analysis time \(seconds\) = ([-+0-9.eE]+)")
TEMP_RE = re.compile(r"Doing analysis at TEMP\s*=\s*([-+0-9.eE]+)")


class NgspiceRun:
    """What one `ngspice -b` run of a deck left: its log's text, exit code, analysis CPU time (its `rusage time`
    lines), the first of the caller's fault patterns that the log matches (or None), and the temperatures its
    analyses ran at."""

    def __init__(self, deck, log, text, rc, cpu_s, fault, temps):
        self.deck, self.log, self.text, self.rc = deck, log, text, rc
        self.cpu_s, self.fault, self.temps = cpu_s, fault, temps

    def failure(self):
        """Why the run gives nothing (a non-zero exit, a fault pattern in its log), or None."""
        if self.rc != 0:
            return "ngspice exited with %d on %s (see %s)" % (self.rc, self.deck.name, self.log.name)
        if self.fault:
            return "%s: ngspice reports '%s' (see %s)" % (self.deck.name, self.fault, self.log.name)
        return None


def run_ngspice(deck, text, workdir, faults, ngspice="ngspice"):
    """Write text to the deck file (a Path in workdir), run `ngspice -b` on it in workdir with its output in the
    .log beside it, and read the log. The caller decides what a non-zero exit, a fault pattern or a missing
    temperature means for its bench."""
    deck.write_text(text)
    log = deck.with_suffix(".log")
    with open(log, "w") as f:
        rc = subprocess.call([ngspice, "-b", str(deck)], stdout=f, stderr=subprocess.STDOUT, cwd=str(workdir))
    out = log.read_text(errors="replace")
    fault = next((p for p in faults if re.search(p, out)), None)
    return NgspiceRun(deck, log, out, rc, sum(float(x) for x in CPU_RE.findall(out)), fault,
                      [float(x) for x in TEMP_RE.findall(out)])

