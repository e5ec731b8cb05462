"""The sampled (period-by-period) model of TUNREF's loop, design review R1.

Let x_k be VG during notch window k (one whole chopping period T). In window k, Cs_a integrates the OTA's
current, -G x_k T with G = gm * A_out * beta, starting from the value it left Ch with, x_{k-1}; Cs_b and Ch hold
x_k. At the window's end Cs_a joins Ch:

    (Cs + Ch) x_{k+1} = Ch x_k + Cs x_{k-1} - G T x_k

so the characteristic polynomial is (Cs + Ch) z^2 - (Ch - G T) z - Cs. Without Ch it would be
z^2 + (G T / Cs) z - 1, whose roots multiply to -1: one of them lies outside the unit circle whatever G is (the
review's finding). With Ch, G = 0 gives the roots 1 and -Cs/(Cs + Ch); the loop is stable while both roots lie
inside the unit circle, i.e. G T < 2 Ch (the root at z = -1).

The open loop of the sampled system is L(z) = G T z / ((Cs + Ch) z^2 - Ch z - Cs). Its phase margin is read on
the unit circle z = exp(j w T), below the Nyquist frequency 1/(2T).

The continuous .ac model of the same loop (all notch switches closed) is one integrator of 2Cs + Ch, so a
measured unity-gain frequency f_u gives G = 2 pi f_u (2Cs + Ch).
"""

import cmath
import math


def roots(cs, ch, gt):
    """Both roots of (cs + ch) z^2 - (ch - gt) z - cs (complex in general)."""
    a, b, c = cs + ch, -(ch - gt), -cs
    d = cmath.sqrt(b * b - 4 * a * c)
    return ((-b + d) / (2 * a), (-b - d) / (2 * a))


def gt_from_unity(f_u, cs, ch, period):
    """G*T from the continuous loop's unity-gain frequency: G = 2 pi f_u (2 Cs + Ch)."""
    return 2 * math.pi * f_u * (2 * cs + ch) * period


def phase_margin(cs, ch, gt, points=20000):
    """Phase margin of L(z) = gt z / ((cs+ch) z^2 - ch z - cs) on the unit circle, in degrees; None when
    |L| never falls through 1 below Nyquist. L includes the loop's inversion, so the margin is 180 + arg L."""
    prev = None
    for i in range(1, points):
        w = math.pi * i / points                       # w T from 0 to pi
        z = cmath.exp(1j * w)
        lz = gt * z / ((cs + ch) * z * z - ch * z - cs)
        mag = abs(lz)
        if prev is not None and prev[0] >= 1.0 > mag:
            ph = math.degrees(cmath.phase(lz))
            return 180.0 - abs(ph) if abs(ph) <= 180 else None
        prev = (mag, w)
    return None


def notch_caps(path):
    """Cs and Ch from the notch cell's MIM instances xcs1 and xch (w, l in um; 2 fF/um^2 nominal). Only their
    ratio enters the roots once G comes from a measured f_u, so the corner's cap spread cancels."""
    found = {}
    with open(path) as f:
        for line in f:
            parts = line.split("$")[0].split()
            if parts and parts[0].lower() in ("xcs1", "xch"):
                kv = dict(p.split("=", 1) for p in parts if "=" in p)
                found[parts[0].lower()] = 2e-15 * float(kv["w"]) * float(kv["l"])
    if set(found) != {"xcs1", "xch"}:
        raise ValueError("%s: instances xcs1 and xch not found" % path)
    return found["xcs1"], found["xch"]


def budget(f_u, cs, ch, period):
    """The R1 budget line: both roots, their magnitudes, and the sampled phase margin."""
    gt = gt_from_unity(f_u, cs, ch, period)
    r1, r2 = roots(cs, ch, gt)
    return {"gt_over_cs_ch": gt / (cs + ch), "root_slow": r1, "root_fast": r2,
            "stable": max(abs(r1), abs(r2)) < 1.0, "pm_deg": phase_margin(cs, ch, gt)}


if __name__ == "__main__":
    # The architecture's budget: Cs 8 pF, Ch 35 pF, f_u 5 kHz, T = 10 us; and the review's case without Ch.
    for fu in (3e3, 5e3, 8e3):
        b = budget(fu, 8e-12, 35e-12, 10e-6)
        print("f_u %.0f Hz: roots %.3f, %.3f; stable %s; sampled phase margin %.1f deg"
              % (fu, b["root_slow"].real, b["root_fast"].real, b["stable"], b["pm_deg"]))
    r = roots(8e-12, 0.0, gt_from_unity(5e3, 8e-12, 0.0, 10e-6))
    print("without Ch: roots %.3f, %.3f (product %.2f)" % (r[0].real, r[1].real, (r[0] * r[1]).real))
