"""TUNREF trim-code search, and the `trim` bench that runs it on transistors.

The 6-bit PTAT trim (cell tunref_trim) moves VREF by about 1.2 mV a code, linearly to +-0.25 LSB (review R12),
rising with the unsigned code 0..63. One trim at 27 C:

  1. read VREF at two codes (16 and 48) and take the slope of the line through them;
  2. interpolate that line to the target and round to the nearest code;
  3. confirm (R12): read the chosen code and its neighbour towards the error, keep the one nearer the target.

The search refuses, raising TrimError and giving no code, when a reading is missing or not a number, when the
readings are not monotonic in code, when the slope lies outside 1.2 mV/code +-30%, or when the code falls outside
0..63. It never clamps (review R8): a clamped code would hide a dead or broken ladder behind a plausible figure.

Run as `python3 -m tunref.trim` (signoff's `trim` bench, in the project root) it simulates the whole reference
in ngspice through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, trims it at $SIGNOFF_T_TRIM, reads VREF at the chosen code
at -40, 0, 27, 40, 85 and 125 C, and prints exactly three figures:

  inaccuracy_pct = max |VREF(T) - 1.25 V| / 1.25 V * 100
  drift_ppm      = (max VREF - min VREF) / (1.25 V * 165 C) * 1e6
  code           = the trim code

Any failed simulation or refused search exits non-zero with the reason and no figure.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from tunref.measure import BenchFailure, check_alive, read_wrdata, window_mean

# The bench's block is the core (signoff's `cell`): $SIGNOFF_NETLIST holds it, as drawn and extracted once its
# layout exists. The other leaves come from their schematics in spice/.
OTHER_LEAVES = ("tunref_trim", "tunref_chop", "tunref_ota", "tunref_notch", "tunref_out", "tunref_clkgen",
                "tunref_bias")

# ---- design constants of the trim ---------------------------------------------------------------------------
VREF_NOM_V = 1.250           # V, the specification's output

# The bow's 27 C offset (review R9). The pnp's XTI = 5 leaves VREF(T) a bow even at its best PTAT setting, so a
# trim to exactly 1.250 V at 27 C would leave the whole curve low. Derivation, from the core with an ideal
# amplifier forcing SA = SB (bench bow: tunref_core + tunref_trim at code 32, VREF every 5 C from -40 to 125 C,
# `signoff sim signoff/tunref.toml bow --corner C`): the bow is 4.06 mV at tt (4.05 at ss_cold, 4.09 at ff_hot),
# peaking at 39.2 C, and VREF(27 C) lies 1.938 mV (1.939, 1.943) above the bow's centre (max + min) / 2.
# Trimming VREF(27 C) to 1.250 V + 1.94 mV puts that centre on 1.250 V, so the curvature error is +-2.0 mV at
# every corner.
TRIM_OFFSET_V = 1.94e-3

TARGET_V = VREF_NOM_V + TRIM_OFFSET_V
STEP_NOM_V = 1.2e-3          # V a code, the ladder's design step (1.2015 mV at tt, 1.196 ss_cold, 1.213 ff_hot)
STEP_TOL = 0.30              # the slope through the two probes must lie within +-30% of the design step
CODE_MIN, CODE_MAX = 0, 63
PROBE_CODES = (16, 48)       # a quarter in from each end: the line through them meets the ladder within 0.24 LSB

# ---- the transient bench -------------------------------------------------------------------------------------
# Each reading is one ngspice transient from every node at 0 (uic) and the supply ramped from 0 in t_ramp: the
# start-up cell brings the reference up, so no .ic can hide a dead state. VREF is the mean over the last
# WINDOW_PERIODS whole chopping periods; the window before it must agree within SETTLED_TOL_V, else the loop has
# not settled and the run fails (raise SETTLE_S rather than loosen the tolerance).
SETTLE_S = 150e-6            # after the ramp: start-up (~50 us) and settling (by e every ~15 us at tt)
WINDOW_PERIODS = 4           # chopping periods in each averaging window (40 us at 100 kHz)
SETTLED_TOL_V = 0.1e-3       # two successive windows agree within 0.1 mV (0.08 LSB)
T_RAMP_DEFAULT_S = 10e-6     # the specification's supply ramp, when SIGNOFF_T_RAMP is not given
INNER_TEMPS_C = (0.0, 40.0, 85.0)   # besides t_min, t_trim and t_max
GUARD_DELAYS_S = (0.5e-9, 1e-9, 2e-9, 4e-9, 8e-9, 16e-9)   # breakpoints after each CLK edge: short steps there
TRAN_STEP_S = 250e-9         # print step and largest time step; the clock's 0.2 ns edges are breakpoints
NGSPICE = "ngspice"


class TrimError(Exception):
    """The search refuses: no trustworthy code exists for these readings."""


class TrimResult:
    """The kept code, its reading, the slope through the probes, and every reading taken (code -> volts)."""

    def __init__(self, code, vref_v, step_v, readings):
        self.code = code
        self.vref_v = vref_v
        self.step_v = step_v
        self.readings = dict(readings)

    def __repr__(self):
        return "TrimResult(code %d, VREF %.6f V, step %.4f mV)" % (self.code, self.vref_v, self.step_v * 1e3)


def _read(vref_at, code, readings):
    """VREF at `code`, read once; refuses a missing or non-numeric reading and any non-monotonic set."""
    if code in readings:
        return readings[code]
    try:
        v = vref_at(code)
    except (TrimError, KeyError, IndexError) as e:
        raise TrimError("incomplete sweep: no reading at code %d (%s)" % (code, e))
    if v is None:
        raise TrimError("incomplete sweep: no reading at code %d" % code)
    try:
        v = float(v)
    except (TypeError, ValueError):
        raise TrimError("reading at code %d is not a number: %r" % (code, v))
    if not math.isfinite(v):
        raise TrimError("reading at code %d is %s" % (code, v))
    readings[code] = v
    codes = sorted(readings)
    for a, b in zip(codes, codes[1:]):
        if not readings[b] > readings[a]:
            raise TrimError("readings not monotonic in code: VREF %.6f V at code %d, %.6f V at code %d"
                            % (readings[a], a, readings[b], b))
    return v


def search(vref_at, target_v=TARGET_V, probes=PROBE_CODES):
    """Trim code for VREF(27 C) nearest `target_v`, from a callable vref_at(code) -> volts. Returns a
    TrimResult; raises TrimError (and gives no code) whenever the readings cannot be trusted."""
    readings = {}
    lo, hi = probes
    v_lo = _read(vref_at, lo, readings)
    v_hi = _read(vref_at, hi, readings)
    step = (v_hi - v_lo) / (hi - lo)
    smin, smax = STEP_NOM_V * (1 - STEP_TOL), STEP_NOM_V * (1 + STEP_TOL)
    if not smin <= step <= smax:
        raise TrimError("slope %.4f mV/code through codes %d and %d lies outside %.2f..%.2f mV/code"
                        % (step * 1e3, lo, hi, smin * 1e3, smax * 1e3))
    exact = lo + (target_v - v_lo) / step
    code = int(math.floor(exact + 0.5))
    if not CODE_MIN <= code <= CODE_MAX:
        raise TrimError("target %.5f V needs code %.1f, outside %d..%d (not clamped)"
                        % (target_v, exact, CODE_MIN, CODE_MAX))
    v = _read(vref_at, code, readings)
    err = v - target_v
    nb = code - 1 if err > 0 else code + 1          # VREF rises with code
    if CODE_MIN <= nb <= CODE_MAX:
        v_nb = _read(vref_at, nb, readings)
        if abs(v_nb - target_v) < abs(err):
            code, v = nb, v_nb
    elif abs(err) > 0.5 * step:
        raise TrimError("target %.5f V lies beyond the end of the range: code %d reads %.5f V (not clamped)"
                        % (target_v, code, v))
    if abs(v - target_v) > step:
        raise TrimError("after the confirm step code %d still reads %.3f mV from the target: the ladder is not "
                        "linear as the search assumes" % (code, (v - target_v) * 1e3))
    return TrimResult(code, v, step, readings)


def figures(vref_by_temp, temps, nominal_v=VREF_NOM_V):
    """(inaccuracy_pct, drift_ppm) from {temperature: VREF}; refuses an incomplete or non-numeric sweep."""
    missing = [t for t in temps if t not in vref_by_temp or vref_by_temp[t] is None]
    if missing:
        raise TrimError("incomplete temperature sweep: no VREF at %s C" % ", ".join("%g" % t for t in missing))
    vals = []
    for t in temps:
        v = float(vref_by_temp[t])
        if not math.isfinite(v):
            raise TrimError("VREF at %g C is %s" % (t, v))
        vals.append(v)
    span_c = max(temps) - min(temps)
    if span_c <= 0:
        raise TrimError("temperature sweep spans no range")
    inaccuracy = max(abs(v - nominal_v) for v in vals) / nominal_v * 100.0
    drift = (max(vals) - min(vals)) / (nominal_v * span_c) * 1e6
    return inaccuracy, drift


# ---- the command-line bench ----------------------------------------------------------------------------------
class SimError(Exception):
    """An ngspice run that gave no trustworthy reading."""


def _env(name, required=True):
    key = "SIGNOFF_" + name
    if key not in os.environ or os.environ[key] == "":
        if required:
            raise SimError("environment variable %s is not set" % key)
        return None
    return os.environ[key]


def _env_num(name, default=None):
    raw = _env(name, required=default is None)
    if raw is None:
        return default
    try:
        return float(raw)
    except ValueError:
        raise SimError("environment variable SIGNOFF_%s is not a number: %r" % (name, raw))


class Bench:
    """Writes and runs one transient deck per (code, temperature) in SIGNOFF_DIR, one ngspice run at a time."""

    def __init__(self, root):
        self.root = Path(root)
        self.header = _env("HEADER")
        self.netlist = _env("NETLIST")
        self.workdir = Path(_env("DIR"))
        self.corner = _env("CORNER", required=False) or "?"
        self.seed = _env("SEED", required=False) or "?"
        self.vdd = _env_num("VDD")
        self.t_trim = _env_num("T_TRIM")
        self.t_min = _env_num("T_MIN")
        self.t_max = _env_num("T_MAX")
        self.vref_nom = _env_num("VREF_NOM")
        self.f_clk = _env_num("F_CLK")
        self.c_load = _env_num("C_LOAD")
        self.t_ramp = _env_num("T_RAMP", T_RAMP_DEFAULT_S)
        for path in [self.header, self.netlist, self.root / "spice" / "tunref.spice"] + [
                self.root / "spice" / (leaf + ".spice") for leaf in OTHER_LEAVES]:
            if not Path(path).is_file():
                raise SimError("file not found: %s" % path)
        if abs(self.vref_nom - VREF_NOM_V) > 1e-9:
            raise SimError("SIGNOFF_VREF_NOM %g V differs from the trim's design value %g V"
                           % (self.vref_nom, VREF_NOM_V))
        if not self.f_clk > 0 or not self.vdd > 0:
            raise SimError("SIGNOFF_F_CLK and SIGNOFF_VDD must be positive")
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.t_chop = 2.0 / self.f_clk          # the chopper runs at half the bench clock
        # the windows end a quarter period off the clock's edges, so no chopper edge sits on a window's end
        self.t_stop = self.t_ramp + SETTLE_S + (2 * WINDOW_PERIODS + 0.25) * self.t_chop
        # the transient runs an eighth of a period past the last window, so no window edge sits on its last point
        self.t_sim = self.t_stop + 0.125 * self.t_chop
        self.cache = {}

    def temps(self):
        return sorted({self.t_min, self.t_trim, self.t_max, *INNER_TEMPS_C})

    def deck(self, code, temp_c, name):
        bits = [(code >> k) & 1 for k in range(6)]
        half = 0.5 / self.f_clk
        lines = [
            "* TUNREF trim bench (written by tunref.trim): code %d at %g C, corner %s, seed %s"
            % (code, temp_c, self.corner, self.seed),
            ".include %s" % self.header,
            ".include %s" % self.netlist,
        ]
        lines += [".include %s" % (self.root / "spice" / (leaf + ".spice")) for leaf in OTHER_LEAVES]
        lines += [
            ".include %s" % (self.root / "spice" / "tunref.spice"),
            "xdut VDD 0 CLK T0 T1 T2 T3 T4 T5 VREF tunref",
            "* supply ramped from 0; every node starts at 0 (uic), so the start-up cell must bring VREF up",
            "vvdd VDD 0 pwl(0 0 %.6g %.6g)" % (self.t_ramp, self.vdd),
            "* bench clock 0..VDD, 0.2 ns edges (see benches/fixture.inc), from the end of the ramp",
            "vclk CLK 0 pulse(0 %.6g %.6g 0.2n 0.2n %.6g %.6g)" % (self.vdd, self.t_ramp, half - 0.2e-9, 2 * half),
            "* time-step guards: breakpoints 0.5 to 16 ns after every CLK edge (see benches/fixture.inc)",
        ]
        for k, d in enumerate(GUARD_DELAYS_S):
            lines.append("vbk%d bk%d 0 pulse(0 1 %.6g 0.1n 0.1n %.6g %.6g)" % (k, k, self.t_ramp + d, half - 0.1e-9,
                                                                          2 * half))
            lines.append("rbk%d bk%d 0 1meg" % (k, k))
        for k, b in enumerate(bits):
            lines.append("vt%d T%d 0 %.6g" % (k, k, self.vdd if b else 0.0))
        lines += [
            "cload VREF 0 %.6g" % self.c_load,
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            "option temp=%g" % temp_c,
            "save v(vref) v(xdut.ph1)",
            "tran %.6g %.6g uic" % (TRAN_STEP_S, self.t_sim),
            "wrdata %s v(vref) v(xdut.ph1)" % (self.workdir / (name + ".dat")),
            ".endc",
            ".end",
        ]
        return "\n".join(lines) + "\n"

    def vref(self, code, temp_c):
        key = (code, temp_c)
        if key in self.cache:
            return self.cache[key]
        name = "trim_c%02d_t%s" % (code, ("%g" % temp_c).replace("-", "m").replace(".", "p"))
        deck_path = self.workdir / (name + ".sp")
        log_path = self.workdir / (name + ".log")
        dat_path = self.workdir / (name + ".dat")
        if dat_path.exists():
            dat_path.unlink()
        deck_path.write_text(self.deck(code, temp_c, name))
        with open(log_path, "w") as log:
            rc = subprocess.call([NGSPICE, "-b", str(deck_path)], stdout=log, stderr=subprocess.STDOUT,
                                 cwd=str(self.workdir))
        text = log_path.read_text(errors="replace")
        if rc != 0:
            raise SimError("ngspice exited with %d on %s (see %s)" % (rc, deck_path.name, log_path.name))
        for pat in (r"(?im)^\s*error\b", r"(?i)timestep too small", r"(?i)simulation\(s\) aborted",
                    r"(?i)singular matrix"):
            if re.search(pat, text):
                raise SimError("%s: ngspice reports '%s' (see %s)" % (deck_path.name, pat, log_path.name))
        temps_seen = [float(x) for x in re.findall(r"Doing analysis at TEMP\s*=\s*([-+0-9.eE]+)", text)]
        if not temps_seen or any(abs(t - temp_c) > 1e-6 for t in temps_seen):
            raise SimError("%s: the analysis ran at %s C, not at %g C" % (deck_path.name, temps_seen, temp_c))
        try:
            w = read_wrdata(str(dat_path))
            t, v, ph1 = w["time"], w["v(vref)"], w["v(xdut.ph1)"]
        except KeyError as e:
            raise SimError("%s: waveform %s not written" % (dat_path.name, e))
        except BenchFailure as e:
            raise SimError(str(e))
        if t[-1] < self.t_sim * (1 - 1e-6):
            raise SimError("%s: the transient stopped at %.3g s of %.3g s" % (deck_path.name, t[-1], self.t_sim))
        t_last = self.t_stop - WINDOW_PERIODS * self.t_chop
        t_prev = t_last - WINDOW_PERIODS * self.t_chop
        try:
            check_alive(t, v, ph1, self.vdd, t_prev, self.t_chop, 2 * WINDOW_PERIODS)
            last = window_mean(t, v, t_last, self.t_chop, WINDOW_PERIODS)
            prev = window_mean(t, v, t_prev, self.t_chop, WINDOW_PERIODS)
        except BenchFailure as e:
            raise SimError("%s: %s" % (deck_path.name, e))
        if abs(last - prev) > SETTLED_TOL_V:
            raise SimError("%s: VREF not settled, the last two %d-period windows differ by %.3f mV"
                           % (deck_path.name, WINDOW_PERIODS, (last - prev) * 1e3))
        print("trim: corner %s seed %s, code %d at %g C: VREF %.6f V (previous window %+.3f mV)"
              % (self.corner, self.seed, code, temp_c, last, (prev - last) * 1e3))
        sys.stdout.flush()
        self.cache[key] = last
        return last


def _say_failure(msg):
    # no 'name = number' shape in failure lines: only the three figures may carry one
    print("trim FAILED: %s" % str(msg).replace("=", ":"))
    sys.stdout.flush()


def main(argv=None):
    root = Path(__file__).resolve().parent.parent
    try:
        bench = Bench(root)
        result = search(lambda code: bench.vref(code, bench.t_trim))
        print("trim: kept code %d, slope %.4f mV/code through codes %d and %d, VREF %.6f V against target %.6f V"
              % (result.code, result.step_v * 1e3, PROBE_CODES[0], PROBE_CODES[1], result.vref_v, TARGET_V))
        temps = bench.temps()
        sweep = {}
        for temp_c in temps:
            sweep[temp_c] = bench.vref(result.code, temp_c)
        inaccuracy, drift = figures(sweep, temps)
    except (TrimError, SimError) as e:
        _say_failure(e)
        return 1
    print("inaccuracy_pct = %.4f" % inaccuracy)
    print("drift_ppm = %.3f" % drift)
    print("code = %d" % result.code)
    return 0


if __name__ == "__main__":
    sys.exit(main())
