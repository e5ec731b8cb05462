"""Figure of TUNREF's load bench (design review R18): the largest DC load drawn from VREF to ground for which
VREF stays within 0.1% of its no-load value.

Run by signoff after each run of benches/load.sp (`post = "python3 -m tunref.loadpost"`), in the project's root,
with SIGNOFF_DIR the run's folder. The deck echoes two operating points of the frozen loop in both chopper states
into run.log: `op_*` at no load, and `lim_*` with each state's VREF held at 0.999 times the states' mean no-load
VREF, where lim_iload_stateN_ua is the current that holding takes, the load at the limit. The reference is proved
alive first (R8: both states' VREF within 3% of 1.25 V at no load); a dead run, a missing or unreadable value, a
holding that missed its target, or a load that is not positive prints FAILED, no figure, and exits 1.
"""

import os
import sys

from tunref.measure import ALIVE_TOL, VREF_NOM, BenchFailure

BAND = 1e-3            # VREF within 0.1% of its no-load value (R18)
KEYS = ("op_vref_state1_v", "op_vref_state2_v", "op_vg_state1_v", "op_vg_state2_v", "op_ibp_state1_v",
        "op_target_v", "lim_iload_state1_ua", "lim_iload_state2_ua", "lim_vref_state1_v", "lim_vref_state2_v",
        "lim_vg_state1_v", "lim_vg_state2_v", "lim_ibp_state1_v")


def read_values(path):
    """The `name = value` lines that the deck echoes, op_* and lim_*."""
    if not os.path.exists(path):
        raise BenchFailure("no run.log in the run's folder")
    vals = {}
    with open(path) as f:
        for line in f:
            parts = line.split("=")
            name = parts[0].strip()
            if len(parts) == 2 and (name.startswith("op_") or name.startswith("lim_")):
                try:
                    vals[name] = float(parts[1])
                except ValueError:
                    raise BenchFailure("unreadable value in run.log: %s" % line.strip())
    missing = [k for k in KEYS if k not in vals]
    if missing:
        raise BenchFailure("the deck did not echo %s" % " ".join(missing))
    return vals


def load(vals):
    for s in ("1", "2"):
        v = vals["op_vref_state%s_v" % s]
        if not abs(v - VREF_NOM) <= ALIVE_TOL * VREF_NOM:
            raise BenchFailure("reference dead at no load: VREF of state %s %.4f V, outside 1.25 V +-3%%" % (s, v))
    v0 = 0.5 * (vals["op_vref_state1_v"] + vals["op_vref_state2_v"])
    target = vals["op_target_v"]
    if abs(target - (1 - BAND) * v0) > 1e-5:
        raise BenchFailure("target %.6f V is not 0.999 times the no-load VREF %.6f V" % (target, v0))
    for s in ("1", "2"):
        if abs(vals["lim_vref_state%s_v" % s] - target) > 1e-5:
            raise BenchFailure("state %s: VREF held at %.6f V, not at the target %.6f V"
                               % (s, vals["lim_vref_state%s_v" % s], target))
        if not vals["lim_iload_state%s_ua" % s] > 0:
            raise BenchFailure("state %s: holding VREF 0.1%% low takes %.4f uA: not a load"
                               % (s, vals["lim_iload_state%s_ua" % s]))
    i1, i2 = vals["lim_iload_state1_ua"], vals["lim_iload_state2_ua"]
    vg0 = 0.5 * (vals["op_vg_state1_v"] + vals["op_vg_state2_v"])
    vgl = 0.5 * (vals["lim_vg_state1_v"] + vals["lim_vg_state2_v"])
    print("load: no-load VREF %.6f V (states %.6f, %.6f); held at %.6f V the states take %.4f and %.4f uA"
          % (v0, vals["op_vref_state1_v"], vals["op_vref_state2_v"], target, i1, i2))
    print("load_vref_noload_v = %.6f" % v0)
    print("load_limit_state1_ua = %.4f" % i1)
    print("load_limit_state2_ua = %.4f" % i2)
    # node voltages at the limit: the follower's gate (the OTA's output through the notch), the follower's
    # source-gate voltage, and the current source's gate (IBP) and headroom
    print("load_vg_noload_v = %.4f" % vg0)
    print("load_vg_at_limit_v = %.4f" % vgl)
    print("load_vsg_follower_noload_v = %.4f" % (v0 - vg0))
    print("load_vsg_follower_at_limit_v = %.4f" % (target - vgl))
    print("load_ibp_noload_v = %.4f" % vals["op_ibp_state1_v"])
    print("load_ibp_at_limit_v = %.4f" % vals["lim_ibp_state1_v"])
    print("max_load_ua = %.3f" % min(i1, i2))


def main(argv=None):
    try:
        load(read_values(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")))
    except BenchFailure as e:
        print("FAILED: %s" % e)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
