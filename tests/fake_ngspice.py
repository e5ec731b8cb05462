#!/usr/bin/env python3
"""A stand-in for `ngspice -b DECK` used by test_trim.py to run tunref.trim's command-line main without a
simulator. It reads the deck tunref.trim wrote (the T bits, `option temp`, the stop time, the wrdata and wrnodev
paths) and writes what a running reference would give: for a transient, VREF = a synthetic VREF(T, code) plus a
small square ripple at the chopping frequency and PH1 toggling at 100 kHz, and an end state of .ic lines; for an
operating point (`op`), an .ic state of the frozen loop's nodes; CLK (the pin) runs at 200 kHz and HOLD stays at 0.
FAKE_MODE picks a fault: dead (VREF near 0), stuck (PH1 never toggles), unsettled (VREF still ramping), wrongtemp
(the log reports another temperature), crash (non-zero exit), hold (HOLD rises for 1 us in the middle of every
transient while CLK runs)."""

import os
import re
import sys


def vref_model(code, temp_c):
    # 1.2 mV a code, code 32 reads 1.2522 V at 27 C; a 5.4 mV bow peaking at 30 C; the PTAT trim tilts with code
    bow = -5.4e-3 * ((temp_c - 30.0) / 95.0) ** 2
    tilt = 1.2e-3 * (code - 32) * (temp_c - 27.0) / 300.0
    return 1.2522 + 1.2e-3 * (code - 32) + bow - (-5.4e-3 * ((27.0 - 30.0) / 95.0) ** 2) + tilt


def main():
    deck = open(sys.argv[-1]).read()
    mode = os.environ.get("FAKE_MODE", "ok")
    if mode == "crash":
        print("Error: fake simulator crash")
        return 1
    m = re.search(r"^vvdd VDD 0 pwl\(0 0 \S+ (\S+)\)", deck, re.M) or re.search(r"^vvdd VDD 0 dc (\S+)", deck, re.M)
    vdd = float(m.group(1))
    code = 0
    for k in range(6):
        m = re.search(r"^bt%d T%dS 0 v=v\(VDD\)\*(\d)$" % (k, k), deck, re.M)
        if m:                                   # a transient's bit, through its source resistor
            if not re.search(r"^rt%d T%dS T%d 10k$" % (k, k, k), deck, re.M):
                print("Error: no source resistor on T%d" % k)
                return 1
            lvl = vdd * int(m.group(1))
        else:
            lvl = float(re.search(r"^vt%d T%d 0 (\S+)" % (k, k), deck, re.M).group(1))
        code |= (1 if lvl > vdd / 2 else 0) << k
    temp_c = float(re.search(r"^option temp=(\S+)", deck, re.M).group(1))
    print("Doing analysis at TEMP = %f and TNOM = 27.000000" % (temp_c + (50.0 if mode == "wrongtemp" else 0.0)))
    v0 = vref_model(code, temp_c)
    if mode == "dead":
        v0 = 0.21
    state = re.search(r"^wrnodev (\S+)", deck, re.M).group(1)
    if re.search(r"^op$", deck, re.M):
        with open(state, "w") as f:
            f.write("* Intermediate Transient Solution\n.ic v(vdd) = %g\n.ic v(vref) = %.6g\n.ic v(vg) = %.6g\n"
                    ".ic v(x1.xnotch.c1) = %.6g\n" % (vdd, v0, v0 - 0.6, v0 - 0.6))
        return 0
    t_stop = float(re.search(r"^tran \S+ (\S+)", deck, re.M).group(1))
    out = re.search(r"^wrdata (\S+) ", deck, re.M).group(1)
    with open(state, "w") as f:
        f.write("* Intermediate Transient Solution\n.ic v(vdd) = %g\n.ic v(vref) = %.6g\n.ic v(xdut.vg) = %.6g\n"
                ".ic v(xdut.xnotch.c1) = %.6g\n.ic v(xdut.xclk.cq) = %g\n" % (vdd, v0, v0 - 0.6, v0 - 0.6, vdd))
    n = 4000
    with open(out, "w") as f:
        f.write("time v(vref) v(xdut.ph1) v(hold) v(clk)\n")
        for i in range(n + 1):
            t = t_stop * i / n
            phase = (t * 100e3) % 1.0
            ph1 = vdd if phase < 0.5 and mode != "stuck" else 0.0
            ripple = 0.1e-3 if phase < 0.5 else -0.1e-3
            drift = 2e-3 * t / t_stop if mode == "unsettled" else 0.0
            clk = vdd if (t * 200e3) % 1.0 < 0.5 else 0.0
            hold = vdd if mode == "hold" and abs(t - 0.5 * t_stop) < 0.5e-6 else 0.0
            f.write("%.9e %.9e %.9e %.9e %.9e\n" % (t, v0 + ripple + drift, ph1, hold, clk))
    return 0


if __name__ == "__main__":
    sys.exit(main())
