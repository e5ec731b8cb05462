"""Own check standing in for the project goal that `signoff run` cannot bind (design review R10).

The goal: with a 3-sigma (10 mV) offset put inside the choppers, chopping removes it to the offset row's own
bound, 60 uV, at every corner, so that a stuck chopper shows even where a nominal corner has no mismatch. The
ripple bench prints that residual as `residual_3sigma_uv` in each run, but `signoff run` keeps only the rows'
figures (spec.ROW), so its [[goal]] on the figure ends in error; signoff/pending lists it under a 'tool:' reason.

This check reads the figure from the post log of each corner's ripple run in the sign-off folder that
`signoff run` left, and fails when a corner's log is missing, when the figure is missing or not a number, or
when it exceeds the bound. Run as `python3 -m tunref.goalcheck [BUILD_DIR]` after `signoff run`.
"""

import math
import re
import sys
import tomllib
from pathlib import Path

FIGURE = "residual_3sigma_uv"
BOUND_UV = 60.0              # the offset row's own bound (specification, offset row)
BENCH = "ripple"
LIMITS = "signoff/tunref.limits.toml"
BUILD = "build/signoff/tunref"


class GoalError(Exception):
    """The check cannot pass: a log or figure is missing, unreadable or over the bound."""


def corners(limits_path):
    with open(limits_path, "rb") as f:
        names = [c["name"] for c in tomllib.load(f).get("corner", [])]
    if not names:
        raise GoalError("no corner in %s" % limits_path)
    return names


def read_figure(log_path):
    """The last value printed as `residual_3sigma_uv = X` in one post log."""
    path = Path(log_path)
    if not path.is_file():
        raise GoalError("no post log %s: the ripple bench did not run there" % path)
    found = re.findall(r"(?m)^\s*%s\s*=\s*(\S+)\s*$" % FIGURE, path.read_text(errors="replace"))
    if not found:
        raise GoalError("%s prints no %s" % (path, FIGURE))
    try:
        value = float(found[-1])
    except ValueError:
        raise GoalError("%s: %s is not a number: %r" % (path, FIGURE, found[-1]))
    if not math.isfinite(value):
        raise GoalError("%s: %s is %s" % (path, FIGURE, value))
    return value


def check(build_dir, corner_names, bound_uv=BOUND_UV):
    """{corner: value}; raises GoalError on the first corner that fails."""
    values = {}
    for name in corner_names:
        value = read_figure(Path(build_dir) / "spec" / BENCH / name / "post.log")
        if not value <= bound_uv:
            raise GoalError("%s at %s: %.3f uV, over the bound of %g uV" % (FIGURE, name, value, bound_uv))
        values[name] = value
    return values


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    build_dir = argv[0] if argv else BUILD
    try:
        values = check(build_dir, corners(LIMITS))
    except (GoalError, OSError, tomllib.TOMLDecodeError) as e:
        print("goalcheck FAILED: %s" % e)
        return 1
    print("goalcheck: %s (ripple bench, stand-in for the goal that signoff run cannot bind): %s; bound %g uV"
          % (FIGURE, ", ".join("%.3f uV at %s" % (values[c], c) for c in values), BOUND_UV))
    return 0


if __name__ == "__main__":
    sys.exit(main())
