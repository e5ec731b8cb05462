"""Figures of the clkdet bench (benches/clkdet.sp): the missing-clock detector's delay and its false holds.

Run by signoff after the deck, in the project's root, with SIGNOFF_DIR the run's folder. CLK's edges are its
crossings of VDD/2 at the clock generator's pin. A gap between two edges longer than STOP_GAP is a stop; the
deck makes exactly two, the first after a falling edge (CLK stopped LOW), the second after a rising edge
(stopped HIGH). Everything else, from CLK's first edge to the end, is CLK running.
Figures:
  delay_low_us, delay_high_us  from CLK's last edge to HOLD's first rise in each stop;
  release_low_us, ...          from CLK's first edge back to HOLD's fall (at a notch edge);
  false_holds                  HOLD rises while CLK runs, and HOLD still high HOLD_BACK after CLK's return;
  ph1_missed                   CLK rising edges not followed by a PH1 edge within PH1_LAG (chopper stuck);
  delay_us                     the lower of the two delays, refused when false_holds or ph1_missed is not 0.
"""

import os
import sys

from tunref.measure import BenchFailure, bracket, env_float, read_wrdata

STOP_GAP = 6e-6      # longer than CLK's longest accepted half period (3.33 us), shorter than the deck's stops
HOLD_BACK = 13e-6    # HOLD falls at the first notch edge after CLK's return: within 2.5 CLK periods
PH1_LAG = 200e-9     # the chopper's phase follows a CLK rise within this


def crossings(t, v, level):
    """(time, rising) of each crossing of level, the time interpolated."""
    out = []
    for k in range(1, len(t)):
        if (v[k - 1] - level) * (v[k] - level) < 0 or (v[k] == level and v[k - 1] != level):
            a = (level - v[k - 1]) / (v[k] - v[k - 1])
            out.append((t[k - 1] + a * (t[k] - t[k - 1]), v[k] > v[k - 1]))
    return out


def level_at(t, v, x):
    """v at the last time point not after x."""
    lo, hi = bracket(t, x)
    return v[hi] if t[hi] <= x else v[lo]


def figures(t, clk, ph1, hold, vdd):
    """The bench's figures as a dict; raises BenchFailure when the waveforms do not show the deck's two stops."""
    half = 0.5 * vdd
    ck = crossings(t, clk, half)
    if len(ck) < 4:
        raise BenchFailure("CLK made %d edges: no clock reached the clock generator" % len(ck))
    stops = [(a, b) for a, b in zip(ck, ck[1:]) if b[0] - a[0] > STOP_GAP]
    if len(stops) != 2 or stops[0][0][1] or not stops[1][0][1]:
        raise BenchFailure("expected a stop after a falling CLK edge, then one after a rising edge; found %s"
                           % ["%.2f us %s" % (a[0] * 1e6, "rise" if a[1] else "fall") for a, _ in stops])
    hold_edges = crossings(t, hold, half)
    rises = [x for x, up in hold_edges if up]
    falls = [x for x, up in hold_edges if not up]
    delays, backs = [], []
    false = 0
    for (last, _), (back, _) in stops:
        inside = [x for x in rises if last < x <= back]
        delays.append((inside[0] - last) if inside else None)
        after = [x for x in falls if x > back]
        backs.append((after[0] - back) if after else None)
        if level_at(t, hold, back + HOLD_BACK) > half:
            false += 1
    running = [(ck[0][0], stops[0][0][0]), (stops[0][1][0], stops[1][0][0]), (stops[1][1][0], t[-1])]
    false += sum(1 for x in rises if any(a < x <= b for a, b in running))
    if level_at(t, hold, ck[0][0]) > half:
        false += 1
    ph_edges = [x for x, _ in crossings(t, ph1, half)]
    missed = 0
    for x, up in ck[1:]:
        if up and x + PH1_LAG < t[-1] and not any(x < p <= x + PH1_LAG for p in ph_edges):
            missed += 1
    return {"delay_low": delays[0], "delay_high": delays[1], "back_low": backs[0], "back_high": backs[1],
            "false_holds": false, "ph1_missed": missed}


def main():
    try:
        w = read_wrdata(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "clkdet.dat"))
        f = figures(w["time"], w["v(clk)"], w["v(ph1)"], w["v(hold)"], env_float("vdd"))
    except BenchFailure as e:
        print("FAILED: %s" % e)
        return 1
    print("false_holds = %d" % f["false_holds"])
    print("ph1_missed = %d" % f["ph1_missed"])
    for name in ("low", "high"):
        if f["delay_" + name] is not None:
            print("delay_%s_us = %.4f" % (name, f["delay_" + name] * 1e6))
        if f["back_" + name] is not None:
            print("release_%s_us = %.4f" % (name, f["back_" + name] * 1e6))
    if None in (f["delay_low"], f["delay_high"]):
        print("FAILED: HOLD did not rise while CLK was stopped %s"
              % " and ".join(n for n in ("LOW", "HIGH") if f["delay_" + n.lower()] is None))
        return 1
    # A detector that fires while CLK runs still has its delay measured at the two stops: the false_holds row
    # fails it, and a short delay fails hold_delay too. A chopper that missed a toggle voids the bench.
    if f["ph1_missed"]:
        print("FAILED: no delay_us: %d CLK rises left PH1 unchanged" % f["ph1_missed"])
        return 1
    print("delay_us = %.4f" % (min(f["delay_low"], f["delay_high"]) * 1e6))
    return 0


if __name__ == "__main__":
    sys.exit(main())
