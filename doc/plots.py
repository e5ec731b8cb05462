"""The datasheet's plots of TUNREF, from the files that a sign-off run leaves.

    python3 doc/plots.py build/signoff/tunref --run-name NAME [--corner tt] [--out doc]

FOLDER is a run's folder: `signoff run signoff/tunref.toml` leaves every bench under FOLDER/spec/BENCH/WHERE/
(WHERE is the corner, or CORNER_sample_N for a mismatch sample); `signoff sim CONFIG BENCH` leaves one folder a
bench, build/signoff/NAME.sim.BENCH/spec/BENCH/WHERE/, so for those runs FOLDER is build/signoff/NAME and each
bench is looked for in FOLDER.sim.BENCH as well. Each plot reads one bench's files at one corner (tt unless
--corner says otherwise) and names the run on its title. A file that a plot needs and that is missing, or that
holds no data, stops the script with a message naming it (exit 1): no plot is drawn from nothing.

Plots (600 x 400 px PNG, into doc/ unless --out says otherwise):
  plot_trim_vref.png     trimmed VREF(T) of the nominal run and each mismatch sample (the trim bench's logs: the
                         kept code's readings at each temperature), against the +-0.5 % band
  plot_loop.png          loop gain and phase in both frozen chopper states (loop bench, loop.dat)
  plot_startup.png       VREF from the start of the supply ramp (startup bench, startup.dat)
  plot_ripple.png        VREF over the ripple bench's window of whole chopping periods (ripple.dat)
  plot_line.png          VREF at vdd_min and vdd_max, with the line bench's two windows (line.dat)
The windows (--t0, --t1, --periods) are read from the benches' post commands in signoff/tunref.toml and the
chopping period from f_clk in the locked limits file, so the plots use the windows that the figures use.
"""

import argparse
import os
import re
import shlex
import sys
import textwrap
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VREF_NOM = 1.25
BAND_PCT = 0.5
SIZE_IN, DPI = (6.0, 4.0), 100          # 600 x 400 px

TRIM_READING = re.compile(r"^trim: corner (\S+) seed (\S+), code (\d+) at ([-+0-9.eE]+) C[^:]*: VREF ([-+0-9.eE]+) V")
TRIM_KEPT = re.compile(r"^trim: kept code (\d+)")


class Missing(Exception):
    """A file or a value that a plot needs is not there."""


# ---------------------------------------------------------------- where a run keeps its files

def bench_dirs(folder, bench):
    """The folders that may hold BENCH's runs, in order: FOLDER/spec/BENCH, FOLDER/BENCH and
    FOLDER.sim.BENCH/spec/BENCH."""
    base = folder.rstrip(os.sep)
    return [os.path.join(base, "spec", bench), os.path.join(base, bench),
            os.path.join(base + ".sim." + bench, "spec", bench)]


def bench_dir(folder, bench):
    for d in bench_dirs(folder, bench):
        if os.path.isdir(d):
            return d
    raise Missing("no runs of the %s bench: looked for %s" % (bench, ", ".join(bench_dirs(folder, bench))))


def run_file(folder, bench, corner, name):
    d = os.path.join(bench_dir(folder, bench), corner)
    path = os.path.join(d, name)
    if not os.path.isfile(path):
        raise Missing("%s bench: no %s in %s" % (bench, name, d))
    return path


def read_wrdata(path):
    """An ngspice `wrdata` file written with wr_singlescale and wr_vecnames: {name: [floats]}."""
    with open(path) as f:
        names = f.readline().split()
        cols = [[] for _ in names]
        for n, line in enumerate(f, start=2):
            parts = line.split()
            if len(parts) != len(names):
                raise Missing("%s line %d: %d values for %d names" % (path, n, len(parts), len(names)))
            for c, p in zip(cols, parts):
                c.append(float(p))
    if not names or len(cols[0]) < 2:
        raise Missing("%s holds no data" % path)
    return dict(zip(names, cols))


def column(w, name, path):
    if name not in w:
        raise Missing("%s has no column %s (has: %s)" % (path, name, " ".join(w)))
    return w[name]


# ---------------------------------------------------------------- the benches' own windows

def post_options(bench):
    """--t0, --t1, --periods of BENCH's post command in signoff/tunref.toml."""
    with open(os.path.join(ROOT, "signoff", "tunref.toml"), "rb") as f:
        cfg = tomllib.load(f)
    for b in cfg.get("bench", []):
        if b.get("name") == bench and "post" in b:
            words = shlex.split(b["post"])
            opts = {}
            for i, w in enumerate(words[:-1]):
                if w in ("--t0", "--t1", "--periods"):
                    opts[w[2:]] = float(words[i + 1])
            return opts
    raise Missing("signoff/tunref.toml has no post command for the %s bench" % bench)


def chop_period(corner):
    with open(os.path.join(ROOT, "signoff", "tunref.limits.toml"), "rb") as f:
        cfg = tomllib.load(f)
    for c in cfg.get("corner", []):
        if c.get("name") == corner:
            return 2.0 / float(c["params"]["f_clk"])      # the chopper runs at half the bench clock
    raise Missing("signoff/tunref.limits.toml has no corner %s" % corner)


def window_mean(t, v, t0, t1):
    """Trapezoidal mean of v over [t0, t1], ends interpolated."""
    if t0 < t[0] or t1 > t[-1]:
        raise Missing("window %.0f..%.0f us outside the simulated %.0f..%.0f us"
                      % (t0 * 1e6, t1 * 1e6, t[0] * 1e6, t[-1] * 1e6))
    pts = [(x, y) for x, y in zip(t, v) if t0 < x < t1]
    pts = [(t0, interp(t, v, t0))] + pts + [(t1, interp(t, v, t1))]
    area = sum(0.5 * (a[1] + b[1]) * (b[0] - a[0]) for a, b in zip(pts, pts[1:]))
    return area / (t1 - t0)


def interp(t, v, x):
    for i in range(1, len(t)):
        if t[i] >= x:
            if t[i] == t[i - 1]:
                return v[i]
            return v[i - 1] + (v[i] - v[i - 1]) * (x - t[i - 1]) / (t[i] - t[i - 1])
    return v[-1]


# ---------------------------------------------------------------- plots

def new_figure(rows=1):
    fig, axes = plt.subplots(rows, 1, figsize=SIZE_IN, dpi=DPI, sharex=True)
    return fig, axes


def save(fig, out, name, title, run):
    fig.suptitle("\n".join(textwrap.wrap("%s" % title, 95) + textwrap.wrap("run: %s" % run, 95)), fontsize=9)
    fig.tight_layout()
    path = os.path.join(out, name)
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    print("plots: wrote %s (%d bytes)" % (path, os.path.getsize(path)))


def trim_readings(path):
    """The kept code's last reading at each temperature from one trim log: ({T: VREF}, code, label)."""
    readings, kept, label = {}, None, None
    with open(path, errors="replace") as f:
        for line in f:
            m = TRIM_READING.match(line)
            if m:
                corner, seed, code, temp, v = m.groups()
                readings[(int(code), float(temp))] = float(v)      # a continued reading replaces the one before
                label = "%s seed %s" % (corner, seed)
                continue
            m = TRIM_KEPT.match(line)
            if m:
                kept = int(m.group(1))
    if kept is None:
        raise Missing("%s: no 'trim: kept code' line (the search did not finish)" % path)
    curve = {temp: v for (code, temp), v in readings.items() if code == kept}
    if len(curve) < 2:
        raise Missing("%s: fewer than two temperatures read at the kept code %d" % (path, kept))
    return curve, kept, label


def plot_trim(folder, corner, out, run):
    d = bench_dir(folder, "trim")
    wheres = sorted(w for w in os.listdir(d) if w == corner or w.startswith(corner + "_sample_"))
    if not wheres:
        raise Missing("trim bench: no run at %s in %s" % (corner, d))
    fig, ax = new_figure()
    for where in wheres:
        log = os.path.join(d, where, "command.log")
        if not os.path.isfile(log):
            raise Missing("trim bench: no command.log in %s" % os.path.join(d, where))
        curve, kept, _ = trim_readings(log)
        temps = sorted(curve)
        err = [(curve[x] - VREF_NOM) / VREF_NOM * 100 for x in temps]
        nominal = where == corner
        # the bench reads VREF at a few temperatures only: markers are the readings, dotted lines only join them
        first_sample = not nominal and not any(w != corner for w in wheres[:wheres.index(where)])
        ax.plot(temps, err, marker="o", ms=3, ls="--" if nominal else ":", lw=1.5 if nominal else 0.7,
                color="k" if nominal else "tab:blue",
                label=("nominal (code %d)" % kept) if nominal else
                ("mismatch samples (%d)" % sum(w != corner for w in wheres) if first_sample else None))
    for s in (BAND_PCT, -BAND_PCT):
        ax.axhline(s, color="r", ls="--", lw=0.8)
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("VREF - 1.25 V (%)")
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=6, ncol=3, loc="lower center")
    save(fig, out, "plot_trim_vref.png", "Trimmed VREF(T), %s, %d runs: the trim bench's readings, joined by lines (red: +-0.5 %%)"
         % (corner, len(wheres)), run)


def unity(f, db, ph):
    """(frequency, phase) where the gain first falls through 0 dB, interpolated; None if it never does."""
    for i in range(1, len(f)):
        if db[i - 1] > 0 >= db[i]:
            x = db[i - 1] / (db[i - 1] - db[i])
            return f[i - 1] * (f[i] / f[i - 1]) ** x, ph[i - 1] + x * (ph[i] - ph[i - 1])
    return None


def plot_loop(folder, corner, out, run):
    path = run_file(folder, "loop", corner, "loop.dat")
    w = read_wrdata(path)
    f = column(w, "frequency", path)
    fig, (a1, a2) = new_figure(2)
    for s, label in (("1", "choppers straight"), ("2", "choppers crossed")):
        db, ph = column(w, "db" + s, path), column(w, "ph" + s, path)
        cross = unity(f, db, ph)
        if cross is not None:
            # the margin as the loop bench takes it: 180 deg plus the phase at unity gain, wrapped
            pm = 180.0 + ((cross[1] + 180.0) % 360.0 - 180.0)
            label += ": unity %.1f kHz, margin %.1f deg" % (cross[0] / 1e3, pm)
        lines = a1.semilogx(f, db, label=label, lw=1)
        a2.semilogx(f, ph, lw=1, color=lines[0].get_color())
        if cross is not None:
            a2.plot([cross[0]], [cross[1]], "o", ms=4, color=lines[0].get_color())
    a1.axhline(0, color="k", lw=0.5)
    a1.set_ylabel("loop gain (dB)")
    a2.set_ylabel("phase (deg)")
    a2.set_xlabel("frequency (Hz)")
    for a in (a1, a2):
        a.grid(True, which="both", lw=0.3)
    a1.legend(fontsize=7)
    save(fig, out, "plot_loop.png", "Loop gain, frozen chopper states, notch closed (.ac), %s" % corner, run)


def plot_startup(folder, corner, out, run):
    path = run_file(folder, "startup", corner, "startup.dat")
    w = read_wrdata(path)
    t = [x * 1e6 for x in column(w, "time", path)]
    opts = post_options("startup")
    tc = chop_period(corner)
    t0, t1 = opts["t0"], opts["t0"] + opts["periods"] * tc
    fig, ax = new_figure()
    for node, label in (("v(vref)", "product"), ("v(vrefp)", "+10 mV inside the choppers"),
                        ("v(vrefn)", "-10 mV inside the choppers")):
        if node in w:
            ax.plot(t, w[node], lw=0.8, label=label)
    v = column(w, "v(vref)", path)
    final = window_mean(column(w, "time", path), v, t0, t1)
    for k in (1 + BAND_PCT / 100, 1 - BAND_PCT / 100):
        ax.axhline(final * k, color="r", ls="--", lw=0.6)
    # the last time the product's VREF lies outside 0.5 % of its final value before the window ends
    last = 0.0
    for x, y in zip(column(w, "time", path), v):
        if x > t1:
            break
        if abs(y - final) > BAND_PCT / 100 * final:
            last = x
    ax.axvline(last * 1e6, color="k", ls=":", lw=0.8)
    ax.annotate("within 0.5 %% from %.1f us" % (last * 1e6), (last * 1e6, 0.3), textcoords="offset points",
                xytext=(4, 0), fontsize=7)
    ax.set_xlabel("time from the start of the supply ramp (us)")
    ax.set_ylabel("VREF (V)")
    ax.set_ylim(0, 1.5)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, loc="lower right")
    save(fig, out, "plot_startup.png", "Start-up, %s (red: final value +-0.5 %%)" % corner, run)


def plot_ripple(folder, corner, out, run):
    path = run_file(folder, "ripple", corner, "ripple.dat")
    w = read_wrdata(path)
    t, v = column(w, "time", path), column(w, "v(vref)", path)
    opts = post_options("ripple")
    tc = chop_period(corner)
    t0, t1 = opts["t0"], opts["t0"] + opts["periods"] * tc
    mean = window_mean(t, v, t0, t1)
    pts = [(x, y) for x, y in zip(t, v) if t0 <= x <= t1]
    fig, ax = new_figure()
    ax.plot([x * 1e6 for x, _ in pts], [(y - mean) * 1e6 for _, y in pts], lw=0.8)
    ax.set_xlabel("time (us): %d whole chopping periods" % opts["periods"])
    ax.set_ylabel("VREF - its mean (uV)")
    ax.grid(True, lw=0.3)
    save(fig, out, "plot_ripple.png", "Ripple at VREF, 10 mV inside the choppers, 10 pF, %s (mean %.5f V)"
         % (corner, mean), run)


def plot_line(folder, corner, out, run):
    path = run_file(folder, "line", corner, "line.dat")
    w = read_wrdata(path)
    t, v = column(w, "time", path), column(w, "v(vref)", path)
    opts = post_options("line")
    tc = chop_period(corner)
    fig, ax = new_figure()
    start = opts["t0"] - 30e-6
    pts = [(x, y) for x, y in zip(t, v) if x >= start]
    ax.plot([x * 1e6 for x, _ in pts], [y * 1e3 for _, y in pts], lw=0.6, color="0.5")
    means = []
    for key, label in (("t0", "vdd_min"), ("t1", "vdd_max")):
        a, b = opts[key], opts[key] + opts["periods"] * tc
        m = window_mean(t, v, a, b)
        means.append(m)
        ax.hlines(m * 1e3, a * 1e6, b * 1e6, color="r", lw=1.5)
        ax.annotate("%s: %.5f V" % (label, m), (a * 1e6, m * 1e3), textcoords="offset points", xytext=(0, 8),
                    fontsize=7, color="r")
    ax.set_xlabel("time (us); red: the line bench's windows at vdd_min, then vdd_max")
    ax.set_ylabel("VREF (mV)")
    ax.grid(True, lw=0.3)
    save(fig, out, "plot_line.png", "Line: VREF at vdd_min and vdd_max, %s, difference %.4f mV"
         % (corner, abs(means[1] - means[0]) * 1e3), run)


PLOTS = {"trim": plot_trim, "loop": plot_loop, "startup": plot_startup, "ripple": plot_ripple, "line": plot_line}


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("folder", help="a sign-off run's folder, e.g. build/signoff/tunref")
    p.add_argument("--run-name", help="the run's name written on every plot (default: the folder)")
    p.add_argument("--corner", default="tt", help="the corner to plot (default tt)")
    p.add_argument("--out", default=os.path.join(ROOT, "doc"), help="where the PNGs go (default doc/)")
    p.add_argument("--only", nargs="+", choices=sorted(PLOTS), help="some plots only")
    a = p.parse_args(argv)
    if not os.path.isdir(a.folder) and not any(os.path.isdir(d) for b in PLOTS for d in bench_dirs(a.folder, b)):
        print("plots: no run folder %s" % a.folder, file=sys.stderr)
        return 1
    run = a.run_name or a.folder
    failed = []
    for name in (a.only or list(PLOTS)):
        try:
            PLOTS[name](a.folder, a.corner, a.out, run)
        except (Missing, OSError, ValueError, KeyError) as e:
            failed.append(name)
            print("plots: %s not drawn: %s" % (name, e), file=sys.stderr)
    if failed:
        print("plots: FAILED, not drawn: %s" % " ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
