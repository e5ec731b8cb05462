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
in ngspice through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (which must hold the drawn blocks, review R22), trims it
at $SIGNOFF_T_TRIM, reads VREF at the chosen code at t_min, t_trim, the bow's peak (30 C) and t_max, and prints
exactly three figures:

  inaccuracy_pct = max |VREF(T) - 1.25 V| / 1.25 V * 100
  drift_ppm      = (max VREF - min VREF) / (1.25 V * 165 C) * 1e6
  code           = the trim code

Any failed simulation or refused search exits non-zero with the reason and no figure.
"""

import math
import os
import re
import sys
from pathlib import Path

from tunref.measure import BenchFailure, check_alive, check_hold, read_wrdata, run_ngspice, window_mean

# The bench's blocks (signoff's `cell`) are the drawn ones, DRAWN below: $SIGNOFF_NETLIST holds them, drawn and
# extracted. The other leaves come from their schematics in spice/.
OTHER_LEAVES = ("tunref_trim", "tunref_notch", "tunref_out", "tunref_clkgen", "tunref_bias")

# ---- design constants of the trim ---------------------------------------------------------------------------
VREF_NOM_V = 1.250           # V, the specification's output

# The bow's 27 C offset (review R9). The pnp's XTI = 5 leaves VREF(T) a bow even at its best PTAT setting, so a
# trim to exactly 1.250 V at 27 C would leave the whole curve low. Derivation, from the core with an ideal
# amplifier forcing SA = SB (bench bow: tunref_core + tunref_trim at code 32, VREF every 5 C from -40 to 125 C,
# `signoff sim signoff/tunref.toml bow --corner C`, with the 4:36 pnp array of review R17): the bow is 5.39 mV at
# tt (5.33 at ss_cold, 5.43 at ff_hot), peaking at 30 C (30, 29.2), and VREF(27 C) lies 2.683 mV (2.653, 2.709)
# above the bow's centre (max + min) / 2. Trimming VREF(27 C) to 1.250 V + 2.68 mV puts that centre on 1.250 V,
# so the curvature error is +-2.7 mV at every corner.
TRIM_OFFSET_V = 2.68e-3

TARGET_V = VREF_NOM_V + TRIM_OFFSET_V
STEP_NOM_V = 1.2e-3          # V a code, the ladder's design step (1.28 mV at tt with the R17 core, inside +-30%)
STEP_TOL = 0.30              # the slope through the two probes must lie within +-30% of the design step
CODE_MIN, CODE_MAX = 0, 63
PROBE_CODES = (16, 48)       # a quarter in from each end: the line through them meets the ladder within 0.24 LSB

# ---- the transient bench -------------------------------------------------------------------------------------
# Each reading is VREF's mean over the last of two windows of whole chopping periods; the window before it must
# agree within SETTLED_TOL_V, else the reading is not settled. A run's first reading starts cold: every node at 0
# (uic) and the supply ramped from 0 in t_ramp, so that the start-up cell must bring the reference up in every
# corner and mismatch sample. Each later reading starts warm (review R15): from the settled state of a reading
# before it (every node's voltage at the end of that transient, latches included, written by ngspice's wrnodev
# as .ic and run without uic), with the change to the new code or temperature added to the analog nodes, as the
# frozen loop's operating points at the old and the new setting predict it. So the transient only settles what
# the prediction missed. The clock generator's nodes keep their state: the warm clock starts at the phase at
# which the state was taken (CLK high, a quarter of its period before it falls).
SETTLE_COLD_S = 70e-6        # after the ramp: start-up (~50 us at tt) and settling, before the first window;
                             # a reading not settled by then continues warm (MAX_EXTENSIONS)
WARM_SETTLE_S = 2.5e-6       # a warm reading: a quarter period for the nodes the state does not fix
WINDOW_PERIODS = 1           # chopping periods in each of the two windows of a reading
MAX_EXTENSIONS = 2           # a reading not settled continues warm from its own end state at most this often
SETTLED_TOL_V = 0.1e-3       # two successive windows agree within 0.1 mV (0.08 LSB)
T_RAMP_DEFAULT_S = 10e-6     # the specification's supply ramp, when SIGNOFF_T_RAMP is not given
# Temperatures besides t_min, t_trim and t_max: the bow's peak. The bow bench (ideal amplifier, code 32) shows a
# single peak between 27 and 50 C at every corner (30 C at tt and ss_cold, 29.2 C at ff_hot); a curve with one
# peak has its largest value at the peak and its smallest at an end, so these four temperatures hold the box. A
# mismatch tilt moves the peak a few degrees: VREF there exceeds VREF(30 C) by a * dT^2, with a = 5.39 mV / 95^2
# C^2 = 0.6 uV/C^2 (the bow over the 95 C from the peak to 125 C), 0.06 mV at 10 C away.
PEAK_TEMP_C = 30.0
# The frozen loop's operating points hold one chopper state, so they carry the sample's unchopped offset times
# 1/beta (11.6): tens of mV. The check only tells the live solution from the bandgap's others (0 V, near 0.4 to
# 0.6 V), so its window is 15%, not R8's 3% for chopped readings.
OP_ALIVE_TOL = 0.15
TRAN_STEP_S = 250e-9         # print step and largest time step; the clock's edges are breakpoints
# The bench clock and trim pins as every transient bench drives them (benches/fixture.inc): CLK 0..VDD with 2 ns
# edges and half its period high, through 1 kOhm; T0..T5 through 10 kOhm each.
CLK_EDGE_S = 2e-9
CLK_DUTY = 0.5
# The drawn blocks: signoff puts them, extracted, in $SIGNOFF_NETLIST (the bench's `cell`); the search refuses to
# run on a netlist that lacks one of them (review R22), since it would then trim a schematic in their place.
DRAWN = ("tunref_core", "tunref_ota", "tunref_chop")
NGSPICE = "ngspice"
# log lines that void a run even when ngspice exits 0
NGSPICE_FAULTS = (r"(?im)^\s*error\b", r"(?i)timestep too small", r"(?i)simulation\(s\) aborted",
                  r"(?i)singular matrix")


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
    """Writes and runs the decks of one trim run in SIGNOFF_DIR, one ngspice run at a time: a transient for each
    reading (code, temperature), the first cold and the rest warm, and an operating point of the frozen loop for
    each setting, which predicts the change from one reading to the next."""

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
        self.leaves = [self.root / "spice" / (leaf + ".spice") for leaf in OTHER_LEAVES]
        self.frozen = self.root / "benches" / "frozen_wiring.inc"
        for path in [self.header, self.netlist, self.root / "spice" / "tunref.spice", self.frozen] + self.leaves:
            if not Path(path).is_file():
                raise SimError("file not found: %s" % path)
        text = Path(self.netlist).read_text(errors="replace")
        lacking = [c for c in DRAWN if not re.search(r"(?im)^\s*\.subckt\s+%s\b" % c, text)]
        if lacking:
            raise SimError("$SIGNOFF_NETLIST (%s) lacks %s: the trim runs on the drawn blocks, so the bench's "
                           "cell must list them all (review R22)" % (self.netlist, ", ".join(lacking)))
        # R22: the log names the netlist the readings run on, and how much extracted wiring it carries
        n_wire = len(re.findall(r"(?im)^\s*c\S*\s", text))
        print("trim: drawn blocks %s from %s, with %d capacitors (the drawn blocks' extracted wiring)"
              % (", ".join(DRAWN), self.netlist, n_wire))
        if abs(self.vref_nom - VREF_NOM_V) > 1e-9:
            raise SimError("SIGNOFF_VREF_NOM %g V differs from the trim's design value %g V"
                           % (self.vref_nom, VREF_NOM_V))
        if not self.f_clk > 0 or not self.vdd > 0:
            raise SimError("SIGNOFF_F_CLK and SIGNOFF_VDD must be positive")
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.t_clk = 1.0 / self.f_clk
        self.t_chop = 2.0 / self.f_clk          # the chopper runs at half the bench clock
        self.cache = {}                          # (code, temp) -> VREF
        self.states = {}                         # (code, temp) -> path of its end state (.ic lines)
        self.ops = {}                            # (code, temp) -> {node: volts} of the frozen loop
        self.cpu_s, self.runs = 0.0, 0           # ngspice's own analysis time over this run's decks

    def temps(self):
        return sorted({self.t_min, self.t_trim, PEAK_TEMP_C, self.t_max})

    # ---- decks ----
    def _head(self, title):
        lines = ["* %s (written by tunref.trim), corner %s, seed %s" % (title, self.corner, self.seed),
                 ".include %s" % self.header,
                 ".include %s" % self.netlist]
        lines += [".include %s" % leaf for leaf in self.leaves]
        return lines

    def _bits(self, code):
        return ["vt%d T%d 0 %.6g" % (k, k, self.vdd if (code >> k) & 1 else 0.0) for k in range(6)]

    @staticmethod
    def _bits_driven(code):
        """The trim pins as the transient benches drive them (benches/fixture.inc): each bit's level follows the
        supply, through 10 kOhm."""
        lines = []
        for k in range(6):
            lines += ["bt%d T%dS 0 v=v(VDD)*%d" % (k, k, (code >> k) & 1), "rt%d T%dS T%d 10k" % (k, k, k)]
        return lines

    def _t_end(self, t_min):
        """The first time at or after t_min at which CLK is high a quarter of its period before it falls: the
        cold clock rises at t_ramp + k T_clk, the warm one at 3/4 T_clk + k T_clk, both high for half a period."""
        base = self.t_ramp if self.cold_phase else 0.75 * self.t_clk
        k = math.ceil((t_min - base - 0.25 * self.t_clk) / self.t_clk - 1e-9)
        return base + 0.25 * self.t_clk + k * self.t_clk

    def deck(self, code, temp_c, name, t_sim, ic=None):
        high, low = CLK_DUTY * self.t_clk, (1.0 - CLK_DUTY) * self.t_clk     # between the edges' 50% points
        lines = self._head("TUNREF trim bench: code %d at %g C, %s" % (code, temp_c, "warm" if ic else "cold"))
        lines += [".include %s" % (self.root / "spice" / "tunref.spice"),
                  "xdut VDD 0 CLK T0 T1 T2 T3 T4 T5 VREF HOLD tunref"]
        if ic is None:
            lines += [
                "* supply ramped from 0; every node starts at 0 (uic), so the start-up cell must bring VREF up",
                "vvdd VDD 0 pwl(0 0 %.6g %.6g)" % (self.t_ramp, self.vdd),
                "* bench clock as benches/fixture.inc: 0..VDD with 2 ns edges, through 1 kOhm; from the ramp's end",
                "vclkn CLKN 0 pulse(0 1 %.6g %.6g %.6g %.6g %.6g)" % (self.t_ramp, CLK_EDGE_S, CLK_EDGE_S,
                                                                    high - CLK_EDGE_S, self.t_clk)]
        else:
            lines += [
                "* warm start: the state of an earlier reading, the predicted change added (see tunref.trim)",
                ".include %s" % ic,
                "vvdd VDD 0 dc %.6g" % self.vdd,
                "* bench clock at the state's phase: high, falling a quarter of its period in",
                "vclkn CLKN 0 pulse(1 0 %.6g %.6g %.6g %.6g %.6g)" % (0.25 * self.t_clk, CLK_EDGE_S, CLK_EDGE_S,
                                                                    low - CLK_EDGE_S, self.t_clk)]
        lines += ["bclk CLKS 0 v=v(VDD)*v(CLKN)", "rclk CLKS CLK 1k"]
        lines += self._bits_driven(code)
        lines += [
            "cload VREF 0 %.6g" % self.c_load,
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            "option temp=%g" % temp_c,
            "save v(vref) v(xdut.ph1) v(hold) v(clk)",
            "tran %.6g %.6g%s" % (TRAN_STEP_S, t_sim, "" if ic else " uic"),
            "wrnodev %s" % (name + ".state"),   # relative: ngspice lower-cases a path given to wrnodev
            "wrdata %s v(vref) v(xdut.ph1) v(hold) v(clk)" % (name + ".dat"),
            "rusage time",
            ".endc",
            ".end",
        ]
        return "\n".join(lines) + "\n"

    def op_deck(self, code, temp_c, name):
        lines = self._head("TUNREF trim bench: frozen loop's operating point, code %d at %g C" % (code, temp_c))
        lines += [
            ".include %s" % self.frozen,
            "* the loop closed at DC, choppers straight, notch switches closed (benches/frozen_wiring.inc)",
            "x1 VDD 0 T0 T1 T2 T3 T4 T5 VREF VG VG tunref_frozen chop=1",
            "vvdd VDD 0 dc %.6g" % self.vdd]
        lines += self._bits(code)
        lines += [
            ".nodeset v(VREF)=%.6g" % VREF_NOM_V,
            ".control",
            "set num_threads=1",
            "option temp=%g" % temp_c,
            "op",
            "wrnodev %s" % (name + ".state"),   # relative: ngspice lower-cases a path given to wrnodev
            "rusage time",
            ".endc",
            ".end",
        ]
        return "\n".join(lines) + "\n"

    # ---- runs ----
    def _ngspice(self, deck_text, name, temp_c):
        deck_path = self.workdir / (name + ".sp")
        for ext in (".dat", ".state"):
            old = self.workdir / (name + ext)
            if old.exists():
                old.unlink()
        r = run_ngspice(deck_path, deck_text, self.workdir, NGSPICE_FAULTS, NGSPICE)
        self.cpu_s += r.cpu_s
        self.runs += 1
        if r.failure():
            raise SimError(r.failure())
        if not r.temps or any(abs(t - temp_c) > 1e-6 for t in r.temps):
            raise SimError("%s: the analysis ran at %s C, not at %g C" % (deck_path.name, r.temps, temp_c))
        state = self.workdir / (name + ".state")
        if not state.is_file():
            raise SimError("%s: no state written (%s)" % (deck_path.name, state.name))
        return state

    @staticmethod
    def _read_state(path):
        nodes = {}
        for line in Path(path).read_text(errors="replace").splitlines():
            m = re.match(r"\s*\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$", line)
            if m:
                nodes[m.group(1).lower()] = float(m.group(2))
        if not nodes:
            raise SimError("%s holds no node voltage" % Path(path).name)
        return nodes

    def op(self, code, temp_c):
        """The frozen loop's node voltages at (code, temp), named as in the product's transient (xdut.*)."""
        key = (code, temp_c)
        if key not in self.ops:
            name = "op_c%02d_t%s" % (code, _tname(temp_c))
            raw = self._read_state(self._ngspice(self.op_deck(code, temp_c, name), name, temp_c))
            if "vref" not in raw or not abs(raw["vref"] - VREF_NOM_V) <= OP_ALIVE_TOL * VREF_NOM_V:
                raise SimError("%s: the frozen loop's operating point is not the live one (VREF %s V)"
                               % (name, raw.get("vref")))
            nodes = {"vref": raw["vref"], "xdut.vg": raw["vg"]}
            for node, v in raw.items():
                if node.startswith("x1."):
                    nodes["xdut." + node[3:]] = v
            self.ops[key] = nodes
        return self.ops[key]

    def _warm_ic(self, src_key, code, temp_c, name, shift=True):
        """.ic lines for a warm start at (code, temp) from the end state of reading src_key: the product's
        nodes as they were, plus the change of the frozen loop's operating point on every node it shares; the
        clock generator's nodes (and the choppers' phases) keep their state."""
        state = self._read_state(self.states[src_key])
        old = self.op(*src_key) if shift else {}
        new = self.op(code, temp_c) if shift else {}
        lines = ["* warm start for code %d at %g C from the state of code %d at %g C (written by tunref.trim)"
                 % (code, temp_c, src_key[0], src_key[1])]
        for node, v in sorted(state.items()):
            if not (node.startswith("xdut.") or node == "vref"):
                continue                     # sources' nodes: the deck drives them
            if node in old and node in new:
                v += new[node] - old[node]
            lines.append(".ic v(%s) = %.9g" % (node, v))
        path = self.workdir / (name + ".ic")
        path.write_text("\n".join(lines) + "\n")
        return path

    def _source(self, code, temp_c):
        """The earlier reading to start from: the same temperature if any, then the nearest code."""
        return min(self.states, key=lambda k: (abs(k[1] - temp_c), abs(k[0] - code)))

    def vref(self, code, temp_c):
        key = (code, temp_c)
        if key in self.cache:
            return self.cache[key]
        base = "trim_c%02d_t%s" % (code, _tname(temp_c))
        if not self.states:
            self.cold_phase = True
            t_first = self.t_ramp + SETTLE_COLD_S
            periods = WINDOW_PERIODS
            name, ic = base, None
        else:
            self.cold_phase = False
            t_first = WARM_SETTLE_S
            periods = WINDOW_PERIODS
            name = base
            ic = self._warm_ic(self._source(code, temp_c), code, temp_c, name)
        for extension in range(MAX_EXTENSIONS + 1):
            # two windows of whole periods, then 0.5 us (T/20): no window edge on a clock edge or the last point
            t_sim = self._t_end(t_first + 2 * periods * self.t_chop + 0.05 * self.t_chop)
            w_end = t_sim - 0.05 * self.t_chop
            last, prev = self._reading(code, temp_c, name, t_sim, ic, w_end, periods)
            self.states[key] = self.workdir / (name + ".state")
            settled = abs(last - prev) <= SETTLED_TOL_V
            print("trim: corner %s seed %s, code %d at %g C%s: VREF %.6f V (previous window %+.3f mV)%s"
                  % (self.corner, self.seed, code, temp_c, " (continued)" if extension else
                     (" (cold)" if ic is None else " (warm)"), last, (prev - last) * 1e3,
                     "" if settled else ", not settled"))
            sys.stdout.flush()
            if settled:
                self.cache[key] = last
                return last
            # continue from its own end state, no prediction: only the time is missing
            self.cold_phase = False
            t_first, periods = WARM_SETTLE_S, WINDOW_PERIODS
            name = "%s_x%d" % (base, extension + 1)
            ic = self._warm_ic(key, code, temp_c, name, shift=False)
        raise SimError("%s: VREF not settled after %d continuations, the last two windows differ by %.3f mV"
                       % (base, MAX_EXTENSIONS, (last - prev) * 1e3))

    def _reading(self, code, temp_c, name, t_sim, ic, w_end, periods):
        self._ngspice(self.deck(code, temp_c, name, t_sim, ic), name, temp_c)
        dat_path = self.workdir / (name + ".dat")
        try:
            w = read_wrdata(str(dat_path))
            t, v, ph1 = w["time"], w["v(vref)"], w["v(xdut.ph1)"]
            hold, clk = w["v(hold)"], w["v(clk)"]
        except KeyError as e:
            raise SimError("%s: waveform %s not written" % (dat_path.name, e))
        except BenchFailure as e:
            raise SimError(str(e))
        if t[-1] < t_sim * (1 - 1e-6):
            raise SimError("%s: the transient stopped at %.3g s of %.3g s" % (name, t[-1], t_sim))
        t_last = w_end - periods * self.t_chop
        t_prev = t_last - periods * self.t_chop
        # R24: the missing-clock hold stays low while CLK runs: from a clock period after the ramp (cold), or
        # over the whole warm reading, to its end
        t_hold = self.t_ramp + self.t_clk if ic is None else 0.0
        try:
            check_hold(t, hold, clk, self.vdd, t_hold, t[-1], self.t_clk)
            check_alive(t, v, ph1, self.vdd, t_prev, self.t_chop, 2 * periods)
            last = window_mean(t, v, t_last, self.t_chop, periods)
            prev = window_mean(t, v, t_prev, self.t_chop, periods)
        except BenchFailure as e:
            raise SimError("%s: %s" % (name, e))
        return last, prev


def _tname(temp_c):
    return ("%g" % temp_c).replace("-", "m").replace(".", "p")


def _say_failure(msg):
    # no 'name = number' shape in failure lines: only the three figures may carry one
    print("trim FAILED: %s" % str(msg).replace("=", ":"))
    sys.stdout.flush()


def main(argv=None):
    root = Path(__file__).resolve().parent.parent
    bench = None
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
        if bench is not None:
            print("trim: ngspice analysis CPU time %.1f s over %d runs (for the CPU table of make test)"
                  % (bench.cpu_s, bench.runs))
        _say_failure(e)
        return 1
    print("trim: ngspice analysis CPU time %.1f s over %d runs (for the CPU table of make test)"
          % (bench.cpu_s, bench.runs))
    print("inaccuracy_pct = %.4f" % inaccuracy)
    print("drift_ppm = %.3f" % drift)
    print("code = %d" % result.code)
    return 0


if __name__ == "__main__":
    sys.exit(main())
